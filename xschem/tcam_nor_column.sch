v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/column.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_bitline_nor.sym} 0 0 0 0 {name=xbitline}
C {tcam_bitline_replica_nor.sym} 600 0 0 0 {name=xreplica_column}
C {tcam_nor_cell.sym} 0 1600 0 0 {name=xrow0}
C {tcam_nor_cell.sym} 0 1200 0 0 {name=xrow1}
C {tcam_nor_replica.sym} 0 800 0 0 {name=xreplica}
C {tcam_nor_cell.sym} 0 400 0 0 {name=xdummy}
C {tcam_row_decoder.sym} -1000 2000 0 0 {name=xdecoder}
C {tcam_wl_driver_nor_r0.sym} -1000 800 0 0 {name=xdriver0}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l1 lab=BLPB}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l2 lab=WE}
C {devices/lab_pin.sym} -140 0 0 0 {name=l3 lab=WDATA}
C {devices/lab_pin.sym} -140 20 0 0 {name=l4 lab=WMASK}
C {devices/lab_pin.sym} -140 40 0 0 {name=l5 lab=SAE}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l6 lab=RDATA}
C {devices/lab_pin.sym} 140 0 0 1 {name=l7 lab=RMASK}
C {devices/lab_pin.sym} 140 20 0 1 {name=l8 lab=ERROR}
C {devices/lab_pin.sym} -20 -100 1 0 {name=l9 lab=BLX}
C {devices/lab_pin.sym} 0 -100 1 0 {name=l10 lab=BLXB}
C {devices/lab_pin.sym} 20 -100 1 0 {name=l11 lab=BLY}
C {devices/lab_pin.sym} 40 -100 1 0 {name=l12 lab=BLYB}
C {devices/lab_pin.sym} 0 100 3 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 100 3 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 460 -20 0 0 {name=l15 lab=RD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l16 lab=PHASE}
C {devices/lab_pin.sym} 460 20 0 0 {name=l17 lab=BLPB}
C {devices/lab_pin.sym} 460 40 0 0 {name=l18 lab=WE}
C {devices/lab_pin.sym} 740 0 0 1 {name=l19 lab=SAE}
C {devices/lab_pin.sym} 600 80 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 620 80 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -180 1520 0 0 {name=l22 lab=WL_R0}
C {devices/lab_pin.sym} -100 1460 0 0 {name=l23 lab=SL}
C {devices/lab_pin.sym} -60 1460 1 0 {name=l24 lab=SLB}
C {devices/lab_pin.sym} -20 1460 1 0 {name=l25 lab=BLX}
C {devices/lab_pin.sym} 20 1460 1 0 {name=l26 lab=BLXB}
C {devices/lab_pin.sym} 60 1460 1 0 {name=l27 lab=BLY}
C {devices/lab_pin.sym} 100 1460 0 1 {name=l28 lab=BLYB}
C {devices/lab_pin.sym} 180 1640 0 1 {name=l29 lab=ML_R0}
C {devices/lab_pin.sym} -40 1740 3 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 40 1740 3 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -180 1120 0 0 {name=l32 lab=WL_R1}
C {devices/lab_pin.sym} -100 1060 0 0 {name=l33 lab=SL}
C {devices/lab_pin.sym} -60 1060 1 0 {name=l34 lab=SLB}
C {devices/lab_pin.sym} -20 1060 1 0 {name=l35 lab=BLX}
C {devices/lab_pin.sym} 20 1060 1 0 {name=l36 lab=BLXB}
C {devices/lab_pin.sym} 60 1060 1 0 {name=l37 lab=BLY}
C {devices/lab_pin.sym} 100 1060 0 1 {name=l38 lab=BLYB}
C {devices/lab_pin.sym} 180 1240 0 1 {name=l39 lab=ML_R1}
C {devices/lab_pin.sym} -40 1340 3 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 40 1340 3 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -180 800 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -40 740 0 0 {name=l43 lab=SL}
C {devices/lab_pin.sym} -20 740 1 0 {name=l44 lab=SLB}
C {devices/lab_pin.sym} 0 740 1 0 {name=l45 lab=BLX}
C {devices/lab_pin.sym} 20 740 1 0 {name=l46 lab=BLXB}
C {devices/lab_pin.sym} 40 740 1 0 {name=l47 lab=BLY}
C {devices/lab_pin.sym} 60 740 0 1 {name=l48 lab=BLYB}
C {devices/lab_pin.sym} 180 800 0 1 {name=l49 lab=ML_R2}
C {devices/lab_pin.sym} 0 860 3 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 20 860 3 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} -180 320 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} -100 260 0 0 {name=l53 lab=SL}
C {devices/lab_pin.sym} -60 260 1 0 {name=l54 lab=SLB}
C {devices/lab_pin.sym} -20 260 1 0 {name=l55 lab=BLX}
C {devices/lab_pin.sym} 20 260 1 0 {name=l56 lab=BLXB}
C {devices/lab_pin.sym} 60 260 1 0 {name=l57 lab=BLY}
C {devices/lab_pin.sym} 100 260 0 1 {name=l58 lab=BLYB}
C {devices/lab_pin.sym} 180 440 0 1 {name=l59 lab=ML_R3}
C {devices/lab_pin.sym} -40 540 3 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 40 540 3 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} -1140 1980 0 0 {name=l62 lab=A0}
C {devices/lab_pin.sym} -1140 2000 0 0 {name=l63 lab=A1}
C {devices/lab_pin.sym} -1140 2020 0 0 {name=l64 lab=A2}
C {devices/lab_pin.sym} -1140 2040 0 0 {name=l65 lab=SEL}
C {devices/lab_pin.sym} -860 1940 0 1 {name=l66 lab=PHASE}
C {devices/lab_pin.sym} -860 1960 0 1 {name=l67 lab=ROW0}
C {devices/lab_pin.sym} -860 1980 0 1 {name=l68 lab=ROW1}
C {devices/lab_pin.sym} -860 2000 0 1 {name=l69 lab=ROW2}
C {devices/lab_pin.sym} -860 2020 0 1 {name=l70 lab=ROW3}
C {devices/lab_pin.sym} -860 2040 0 1 {name=l71 lab=COL0}
C {devices/lab_pin.sym} -860 2060 0 1 {name=l72 lab=COL1}
C {devices/lab_pin.sym} -1000 2120 3 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -980 2120 3 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -1140 740 1 0 {name=l75 lab=ROW0}
C {devices/lab_pin.sym} -1140 760 0 0 {name=l76 lab=ROW1}
C {devices/lab_pin.sym} -1140 780 0 0 {name=l77 lab=ROW2}
C {devices/lab_pin.sym} -1140 800 0 0 {name=l78 lab=ROW3}
C {devices/lab_pin.sym} -1140 820 0 0 {name=l79 lab=COL0}
C {devices/lab_pin.sym} -1140 840 0 0 {name=l80 lab=COL1}
C {devices/lab_pin.sym} -1140 860 0 0 {name=l81 lab=PHASE}
C {devices/lab_pin.sym} -860 800 0 1 {name=l82 lab=WL_R0}
C {devices/lab_pin.sym} -860 820 0 1 {name=l83 lab=WL_R1}
C {devices/lab_pin.sym} -1000 920 3 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} -980 920 3 0 {name=l85 lab=VSS}
C {devices/ipin.sym} -2400 -165 0 0 {name=p86 lab=A0}
N -2400 -165 -2360 -165 {lab=A0}
C {devices/lab_pin.sym} -2360 -165 0 1 {name=l87 lab=A0}
C {devices/ipin.sym} -2400 -135 0 0 {name=p88 lab=A1}
N -2400 -135 -2360 -135 {lab=A1}
C {devices/lab_pin.sym} -2360 -135 0 1 {name=l89 lab=A1}
C {devices/ipin.sym} -2400 -105 0 0 {name=p90 lab=A2}
N -2400 -105 -2360 -105 {lab=A2}
C {devices/lab_pin.sym} -2360 -105 0 1 {name=l91 lab=A2}
C {devices/ipin.sym} -2400 -75 0 0 {name=p92 lab=SEL}
N -2400 -75 -2360 -75 {lab=SEL}
C {devices/lab_pin.sym} -2360 -75 0 1 {name=l93 lab=SEL}
C {devices/ipin.sym} -2400 -45 0 0 {name=p94 lab=PHASE}
N -2400 -45 -2360 -45 {lab=PHASE}
C {devices/lab_pin.sym} -2360 -45 0 1 {name=l95 lab=PHASE}
C {devices/ipin.sym} -2400 -15 0 0 {name=p96 lab=RD}
N -2400 -15 -2360 -15 {lab=RD}
C {devices/lab_pin.sym} -2360 -15 0 1 {name=l97 lab=RD}
C {devices/ipin.sym} -2400 15 0 0 {name=p98 lab=WE}
N -2400 15 -2360 15 {lab=WE}
C {devices/lab_pin.sym} -2360 15 0 1 {name=l99 lab=WE}
C {devices/ipin.sym} -2400 45 0 0 {name=p100 lab=BLPB}
N -2400 45 -2360 45 {lab=BLPB}
C {devices/lab_pin.sym} -2360 45 0 1 {name=l101 lab=BLPB}
C {devices/ipin.sym} -2400 75 0 0 {name=p102 lab=WDATA}
N -2400 75 -2360 75 {lab=WDATA}
C {devices/lab_pin.sym} -2360 75 0 1 {name=l103 lab=WDATA}
C {devices/ipin.sym} -2400 105 0 0 {name=p104 lab=WMASK}
N -2400 105 -2360 105 {lab=WMASK}
C {devices/lab_pin.sym} -2360 105 0 1 {name=l105 lab=WMASK}
C {devices/opin.sym} -2400 135 0 0 {name=p106 lab=SAE}
N -2400 135 -2360 135 {lab=SAE}
C {devices/lab_pin.sym} -2360 135 0 1 {name=l107 lab=SAE}
C {devices/opin.sym} -2400 165 0 0 {name=p108 lab=RDATA}
N -2400 165 -2360 165 {lab=RDATA}
C {devices/lab_pin.sym} -2360 165 0 1 {name=l109 lab=RDATA}
C {devices/opin.sym} -2200 -165 0 0 {name=p110 lab=RMASK}
N -2200 -165 -2160 -165 {lab=RMASK}
C {devices/lab_pin.sym} -2160 -165 0 1 {name=l111 lab=RMASK}
C {devices/opin.sym} -2200 -135 0 0 {name=p112 lab=ERROR}
N -2200 -135 -2160 -135 {lab=ERROR}
C {devices/lab_pin.sym} -2160 -135 0 1 {name=l113 lab=ERROR}
C {devices/opin.sym} -2200 -105 0 0 {name=p114 lab=WL_R0}
N -2200 -105 -2160 -105 {lab=WL_R0}
C {devices/lab_pin.sym} -2160 -105 0 1 {name=l115 lab=WL_R0}
C {devices/opin.sym} -2200 -75 0 0 {name=p116 lab=WL_R1}
N -2200 -75 -2160 -75 {lab=WL_R1}
C {devices/lab_pin.sym} -2160 -75 0 1 {name=l117 lab=WL_R1}
C {devices/iopin.sym} -2200 -45 0 0 {name=p118 lab=SL}
N -2200 -45 -2160 -45 {lab=SL}
C {devices/lab_pin.sym} -2160 -45 0 1 {name=l119 lab=SL}
C {devices/iopin.sym} -2200 -15 0 0 {name=p120 lab=SLB}
N -2200 -15 -2160 -15 {lab=SLB}
C {devices/lab_pin.sym} -2160 -15 0 1 {name=l121 lab=SLB}
C {devices/iopin.sym} -2200 15 0 0 {name=p122 lab=BLX}
N -2200 15 -2160 15 {lab=BLX}
C {devices/lab_pin.sym} -2160 15 0 1 {name=l123 lab=BLX}
C {devices/iopin.sym} -2200 45 0 0 {name=p124 lab=BLXB}
N -2200 45 -2160 45 {lab=BLXB}
C {devices/lab_pin.sym} -2160 45 0 1 {name=l125 lab=BLXB}
C {devices/iopin.sym} -2200 75 0 0 {name=p126 lab=BLY}
N -2200 75 -2160 75 {lab=BLY}
C {devices/lab_pin.sym} -2160 75 0 1 {name=l127 lab=BLY}
C {devices/iopin.sym} -2200 105 0 0 {name=p128 lab=BLYB}
N -2200 105 -2160 105 {lab=BLYB}
C {devices/lab_pin.sym} -2160 105 0 1 {name=l129 lab=BLYB}
C {devices/iopin.sym} -2200 135 0 0 {name=p130 lab=ML_R0}
N -2200 135 -2160 135 {lab=ML_R0}
C {devices/lab_pin.sym} -2160 135 0 1 {name=l131 lab=ML_R0}
C {devices/iopin.sym} -2200 165 0 0 {name=p132 lab=ML_R1}
N -2200 165 -2160 165 {lab=ML_R1}
C {devices/lab_pin.sym} -2160 165 0 1 {name=l133 lab=ML_R1}
C {devices/iopin.sym} -2000 -165 0 0 {name=p134 lab=ML_R2}
N -2000 -165 -1960 -165 {lab=ML_R2}
C {devices/lab_pin.sym} -1960 -165 0 1 {name=l135 lab=ML_R2}
C {devices/iopin.sym} -2000 -135 0 0 {name=p136 lab=ML_R3}
N -2000 -135 -1960 -135 {lab=ML_R3}
C {devices/lab_pin.sym} -1960 -135 0 1 {name=l137 lab=ML_R3}
C {devices/iopin.sym} -2000 -105 0 0 {name=p138 lab=VDD}
N -2000 -105 -1960 -105 {lab=VDD}
C {devices/lab_pin.sym} -1960 -105 0 1 {name=l139 lab=VDD}
C {devices/iopin.sym} -2000 -75 0 0 {name=p140 lab=VSS}
N -2000 -75 -1960 -75 {lab=VSS}
C {devices/lab_pin.sym} -1960 -75 0 1 {name=l141 lab=VSS}
