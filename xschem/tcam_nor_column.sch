v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/column.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_bitline_nor.sym} 0 0 0 0 {name=xbitline}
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
C {devices/lab_pin.sym} -180 1520 0 0 {name=l15 lab=WL_R0}
C {devices/lab_pin.sym} -100 1460 0 0 {name=l16 lab=SL}
C {devices/lab_pin.sym} -60 1460 1 0 {name=l17 lab=SLB}
C {devices/lab_pin.sym} -20 1460 1 0 {name=l18 lab=BLX}
C {devices/lab_pin.sym} 20 1460 1 0 {name=l19 lab=BLXB}
C {devices/lab_pin.sym} 60 1460 1 0 {name=l20 lab=BLY}
C {devices/lab_pin.sym} 100 1460 0 1 {name=l21 lab=BLYB}
C {devices/lab_pin.sym} 180 1640 0 1 {name=l22 lab=ML_R0}
C {devices/lab_pin.sym} -40 1740 3 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 40 1740 3 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} -180 1120 0 0 {name=l25 lab=WL_R1}
C {devices/lab_pin.sym} -100 1060 0 0 {name=l26 lab=SL}
C {devices/lab_pin.sym} -60 1060 1 0 {name=l27 lab=SLB}
C {devices/lab_pin.sym} -20 1060 1 0 {name=l28 lab=BLX}
C {devices/lab_pin.sym} 20 1060 1 0 {name=l29 lab=BLXB}
C {devices/lab_pin.sym} 60 1060 1 0 {name=l30 lab=BLY}
C {devices/lab_pin.sym} 100 1060 0 1 {name=l31 lab=BLYB}
C {devices/lab_pin.sym} 180 1240 0 1 {name=l32 lab=ML_R1}
C {devices/lab_pin.sym} -40 1340 3 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 40 1340 3 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -180 800 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} -40 740 0 0 {name=l36 lab=SL}
C {devices/lab_pin.sym} -20 740 1 0 {name=l37 lab=SLB}
C {devices/lab_pin.sym} 0 740 1 0 {name=l38 lab=BLX}
C {devices/lab_pin.sym} 20 740 1 0 {name=l39 lab=BLXB}
C {devices/lab_pin.sym} 40 740 1 0 {name=l40 lab=BLY}
C {devices/lab_pin.sym} 60 740 0 1 {name=l41 lab=BLYB}
C {devices/lab_pin.sym} 180 800 0 1 {name=l42 lab=ML_R2}
C {devices/lab_pin.sym} 0 860 3 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 860 3 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} -180 320 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} -100 260 0 0 {name=l46 lab=SL}
C {devices/lab_pin.sym} -60 260 1 0 {name=l47 lab=SLB}
C {devices/lab_pin.sym} -20 260 1 0 {name=l48 lab=BLX}
C {devices/lab_pin.sym} 20 260 1 0 {name=l49 lab=BLXB}
C {devices/lab_pin.sym} 60 260 1 0 {name=l50 lab=BLY}
C {devices/lab_pin.sym} 100 260 0 1 {name=l51 lab=BLYB}
C {devices/lab_pin.sym} 180 440 0 1 {name=l52 lab=ML_R3}
C {devices/lab_pin.sym} -40 540 3 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 40 540 3 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} -1140 1980 0 0 {name=l55 lab=A0}
C {devices/lab_pin.sym} -1140 2000 0 0 {name=l56 lab=A1}
C {devices/lab_pin.sym} -1140 2020 0 0 {name=l57 lab=A2}
C {devices/lab_pin.sym} -1140 2040 0 0 {name=l58 lab=SEL}
C {devices/lab_pin.sym} -860 1940 0 1 {name=l59 lab=PHASE}
C {devices/lab_pin.sym} -860 1960 0 1 {name=l60 lab=ROW0}
C {devices/lab_pin.sym} -860 1980 0 1 {name=l61 lab=ROW1}
C {devices/lab_pin.sym} -860 2000 0 1 {name=l62 lab=ROW2}
C {devices/lab_pin.sym} -860 2020 0 1 {name=l63 lab=ROW3}
C {devices/lab_pin.sym} -860 2040 0 1 {name=l64 lab=COL0}
C {devices/lab_pin.sym} -860 2060 0 1 {name=l65 lab=COL1}
C {devices/lab_pin.sym} -1000 2120 3 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} -980 2120 3 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} -1140 740 1 0 {name=l68 lab=ROW0}
C {devices/lab_pin.sym} -1140 760 0 0 {name=l69 lab=ROW1}
C {devices/lab_pin.sym} -1140 780 0 0 {name=l70 lab=ROW2}
C {devices/lab_pin.sym} -1140 800 0 0 {name=l71 lab=ROW3}
C {devices/lab_pin.sym} -1140 820 0 0 {name=l72 lab=COL0}
C {devices/lab_pin.sym} -1140 840 0 0 {name=l73 lab=COL1}
C {devices/lab_pin.sym} -1140 860 0 0 {name=l74 lab=PHASE}
C {devices/lab_pin.sym} -860 800 0 1 {name=l75 lab=WL_R0}
C {devices/lab_pin.sym} -860 820 0 1 {name=l76 lab=WL_R1}
C {devices/lab_pin.sym} -1000 920 3 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} -980 920 3 0 {name=l78 lab=VSS}
C {devices/ipin.sym} -2400 -165 0 0 {name=p79 lab=A0}
N -2400 -165 -2360 -165 {lab=A0}
C {devices/lab_pin.sym} -2360 -165 0 1 {name=l80 lab=A0}
C {devices/ipin.sym} -2400 -135 0 0 {name=p81 lab=A1}
N -2400 -135 -2360 -135 {lab=A1}
C {devices/lab_pin.sym} -2360 -135 0 1 {name=l82 lab=A1}
C {devices/ipin.sym} -2400 -105 0 0 {name=p83 lab=A2}
N -2400 -105 -2360 -105 {lab=A2}
C {devices/lab_pin.sym} -2360 -105 0 1 {name=l84 lab=A2}
C {devices/ipin.sym} -2400 -75 0 0 {name=p85 lab=SEL}
N -2400 -75 -2360 -75 {lab=SEL}
C {devices/lab_pin.sym} -2360 -75 0 1 {name=l86 lab=SEL}
C {devices/ipin.sym} -2400 -45 0 0 {name=p87 lab=PHASE}
N -2400 -45 -2360 -45 {lab=PHASE}
C {devices/lab_pin.sym} -2360 -45 0 1 {name=l88 lab=PHASE}
C {devices/ipin.sym} -2400 -15 0 0 {name=p89 lab=WE}
N -2400 -15 -2360 -15 {lab=WE}
C {devices/lab_pin.sym} -2360 -15 0 1 {name=l90 lab=WE}
C {devices/ipin.sym} -2400 15 0 0 {name=p91 lab=BLPB}
N -2400 15 -2360 15 {lab=BLPB}
C {devices/lab_pin.sym} -2360 15 0 1 {name=l92 lab=BLPB}
C {devices/ipin.sym} -2400 45 0 0 {name=p93 lab=WDATA}
N -2400 45 -2360 45 {lab=WDATA}
C {devices/lab_pin.sym} -2360 45 0 1 {name=l94 lab=WDATA}
C {devices/ipin.sym} -2400 75 0 0 {name=p95 lab=WMASK}
N -2400 75 -2360 75 {lab=WMASK}
C {devices/lab_pin.sym} -2360 75 0 1 {name=l96 lab=WMASK}
C {devices/ipin.sym} -2400 105 0 0 {name=p97 lab=SAE}
N -2400 105 -2360 105 {lab=SAE}
C {devices/lab_pin.sym} -2360 105 0 1 {name=l98 lab=SAE}
C {devices/opin.sym} -2400 135 0 0 {name=p99 lab=RDATA}
N -2400 135 -2360 135 {lab=RDATA}
C {devices/lab_pin.sym} -2360 135 0 1 {name=l100 lab=RDATA}
C {devices/opin.sym} -2400 165 0 0 {name=p101 lab=RMASK}
N -2400 165 -2360 165 {lab=RMASK}
C {devices/lab_pin.sym} -2360 165 0 1 {name=l102 lab=RMASK}
C {devices/opin.sym} -2200 -165 0 0 {name=p103 lab=ERROR}
N -2200 -165 -2160 -165 {lab=ERROR}
C {devices/lab_pin.sym} -2160 -165 0 1 {name=l104 lab=ERROR}
C {devices/opin.sym} -2200 -135 0 0 {name=p105 lab=WL_R0}
N -2200 -135 -2160 -135 {lab=WL_R0}
C {devices/lab_pin.sym} -2160 -135 0 1 {name=l106 lab=WL_R0}
C {devices/opin.sym} -2200 -105 0 0 {name=p107 lab=WL_R1}
N -2200 -105 -2160 -105 {lab=WL_R1}
C {devices/lab_pin.sym} -2160 -105 0 1 {name=l108 lab=WL_R1}
C {devices/iopin.sym} -2200 -75 0 0 {name=p109 lab=SL}
N -2200 -75 -2160 -75 {lab=SL}
C {devices/lab_pin.sym} -2160 -75 0 1 {name=l110 lab=SL}
C {devices/iopin.sym} -2200 -45 0 0 {name=p111 lab=SLB}
N -2200 -45 -2160 -45 {lab=SLB}
C {devices/lab_pin.sym} -2160 -45 0 1 {name=l112 lab=SLB}
C {devices/iopin.sym} -2200 -15 0 0 {name=p113 lab=BLX}
N -2200 -15 -2160 -15 {lab=BLX}
C {devices/lab_pin.sym} -2160 -15 0 1 {name=l114 lab=BLX}
C {devices/iopin.sym} -2200 15 0 0 {name=p115 lab=BLXB}
N -2200 15 -2160 15 {lab=BLXB}
C {devices/lab_pin.sym} -2160 15 0 1 {name=l116 lab=BLXB}
C {devices/iopin.sym} -2200 45 0 0 {name=p117 lab=BLY}
N -2200 45 -2160 45 {lab=BLY}
C {devices/lab_pin.sym} -2160 45 0 1 {name=l118 lab=BLY}
C {devices/iopin.sym} -2200 75 0 0 {name=p119 lab=BLYB}
N -2200 75 -2160 75 {lab=BLYB}
C {devices/lab_pin.sym} -2160 75 0 1 {name=l120 lab=BLYB}
C {devices/iopin.sym} -2200 105 0 0 {name=p121 lab=ML_R0}
N -2200 105 -2160 105 {lab=ML_R0}
C {devices/lab_pin.sym} -2160 105 0 1 {name=l122 lab=ML_R0}
C {devices/iopin.sym} -2200 135 0 0 {name=p123 lab=ML_R1}
N -2200 135 -2160 135 {lab=ML_R1}
C {devices/lab_pin.sym} -2160 135 0 1 {name=l124 lab=ML_R1}
C {devices/iopin.sym} -2200 165 0 0 {name=p125 lab=ML_R2}
N -2200 165 -2160 165 {lab=ML_R2}
C {devices/lab_pin.sym} -2160 165 0 1 {name=l126 lab=ML_R2}
C {devices/iopin.sym} -2000 -165 0 0 {name=p127 lab=ML_R3}
N -2000 -165 -1960 -165 {lab=ML_R3}
C {devices/lab_pin.sym} -1960 -165 0 1 {name=l128 lab=ML_R3}
C {devices/iopin.sym} -2000 -135 0 0 {name=p129 lab=VDD}
N -2000 -135 -1960 -135 {lab=VDD}
C {devices/lab_pin.sym} -1960 -135 0 1 {name=l130 lab=VDD}
C {devices/iopin.sym} -2000 -105 0 0 {name=p131 lab=VSS}
N -2000 -105 -1960 -105 {lab=VSS}
C {devices/lab_pin.sym} -1960 -105 0 1 {name=l132 lab=VSS}
