v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/nor_sense.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_nor_replica.sym} 180 0 0 0 {name=xreplica0}
C {tcam_nor_replica_idle.sym} 780 0 0 0 {name=xreplica1}
C {tcam_nor_replica_idle.sym} 1380 0 0 0 {name=xreplica2}
C {tcam_nor_replica_idle.sym} 1980 0 0 0 {name=xreplica3}
C {tcam_precharge_replica.sym} 2540 0 0 0 {name=xreplica_sense}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l1 lab=SL_B0}
C {devices/lab_pin.sym} 160 -60 1 0 {name=l2 lab=SLB_B0}
C {devices/lab_pin.sym} 180 -60 1 0 {name=l3 lab=BLX_B0}
C {devices/lab_pin.sym} 200 -60 1 0 {name=l4 lab=BLXB_B0}
C {devices/lab_pin.sym} 220 -60 1 0 {name=l5 lab=BLY_B0}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l6 lab=BLYB_B0}
C {devices/lab_pin.sym} 0 0 0 0 {name=l7 lab=WL_REPLICA}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=ML_REPLICA}
C {devices/lab_pin.sym} 180 60 3 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 200 60 3 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l11 lab=SL_B1}
C {devices/lab_pin.sym} 760 -60 1 0 {name=l12 lab=SLB_B1}
C {devices/lab_pin.sym} 780 -60 1 0 {name=l13 lab=BLX_B1}
C {devices/lab_pin.sym} 800 -60 1 0 {name=l14 lab=BLXB_B1}
C {devices/lab_pin.sym} 820 -60 1 0 {name=l15 lab=BLY_B1}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l16 lab=BLYB_B1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l17 lab=WL_REPLICA}
C {devices/lab_pin.sym} 960 0 0 1 {name=l18 lab=ML_REPLICA}
C {devices/lab_pin.sym} 780 60 3 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 800 60 3 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1340 -60 0 0 {name=l21 lab=SL_B2}
C {devices/lab_pin.sym} 1360 -60 1 0 {name=l22 lab=SLB_B2}
C {devices/lab_pin.sym} 1380 -60 1 0 {name=l23 lab=BLX_B2}
C {devices/lab_pin.sym} 1400 -60 1 0 {name=l24 lab=BLXB_B2}
C {devices/lab_pin.sym} 1420 -60 1 0 {name=l25 lab=BLY_B2}
C {devices/lab_pin.sym} 1440 -60 0 1 {name=l26 lab=BLYB_B2}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l27 lab=WL_REPLICA}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l28 lab=ML_REPLICA}
C {devices/lab_pin.sym} 1380 60 3 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1400 60 3 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1940 -60 0 0 {name=l31 lab=SL_B3}
C {devices/lab_pin.sym} 1960 -60 1 0 {name=l32 lab=SLB_B3}
C {devices/lab_pin.sym} 1980 -60 1 0 {name=l33 lab=BLX_B3}
C {devices/lab_pin.sym} 2000 -60 1 0 {name=l34 lab=BLXB_B3}
C {devices/lab_pin.sym} 2020 -60 1 0 {name=l35 lab=BLY_B3}
C {devices/lab_pin.sym} 2040 -60 0 1 {name=l36 lab=BLYB_B3}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l37 lab=WL_REPLICA}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l38 lab=ML_REPLICA}
C {devices/lab_pin.sym} 1980 60 3 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2000 60 3 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l41 lab=PREB}
C {devices/lab_pin.sym} 2400 20 0 0 {name=l42 lab=ML_REPLICA}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l43 lab=MLS_REPLICA}
C {devices/lab_pin.sym} 2540 60 3 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 2560 60 0 1 {name=l45 lab=VSS}
C {tcam_nor_cell.sym} 180 500 0 0 {name=xw0}
C {tcam_nor_cell.sym} 780 500 0 0 {name=xw1}
C {tcam_nor_cell.sym} 1380 500 0 0 {name=xw2}
C {tcam_nor_cell.sym} 1980 500 0 0 {name=xw3}
C {tcam_precharge.sym} 2540 500 0 0 {name=xsense}
C {devices/lab_pin.sym} 80 360 0 0 {name=l46 lab=SL_B0}
C {devices/lab_pin.sym} 120 360 1 0 {name=l47 lab=SLB_B0}
C {devices/lab_pin.sym} 160 360 1 0 {name=l48 lab=BLX_B0}
C {devices/lab_pin.sym} 200 360 1 0 {name=l49 lab=BLXB_B0}
C {devices/lab_pin.sym} 240 360 1 0 {name=l50 lab=BLY_B0}
C {devices/lab_pin.sym} 280 360 0 1 {name=l51 lab=BLYB_B0}
C {devices/lab_pin.sym} 0 420 0 0 {name=l52 lab=WL}
C {devices/lab_pin.sym} 360 540 0 1 {name=l53 lab=ML}
C {devices/lab_pin.sym} 140 640 3 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 220 640 3 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 680 360 0 0 {name=l56 lab=SL_B1}
C {devices/lab_pin.sym} 720 360 1 0 {name=l57 lab=SLB_B1}
C {devices/lab_pin.sym} 760 360 1 0 {name=l58 lab=BLX_B1}
C {devices/lab_pin.sym} 800 360 1 0 {name=l59 lab=BLXB_B1}
C {devices/lab_pin.sym} 840 360 1 0 {name=l60 lab=BLY_B1}
C {devices/lab_pin.sym} 880 360 0 1 {name=l61 lab=BLYB_B1}
C {devices/lab_pin.sym} 600 420 0 0 {name=l62 lab=WL}
C {devices/lab_pin.sym} 960 540 0 1 {name=l63 lab=ML}
C {devices/lab_pin.sym} 740 640 3 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 820 640 3 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l66 lab=SL_B2}
C {devices/lab_pin.sym} 1320 360 1 0 {name=l67 lab=SLB_B2}
C {devices/lab_pin.sym} 1360 360 1 0 {name=l68 lab=BLX_B2}
C {devices/lab_pin.sym} 1400 360 1 0 {name=l69 lab=BLXB_B2}
C {devices/lab_pin.sym} 1440 360 1 0 {name=l70 lab=BLY_B2}
C {devices/lab_pin.sym} 1480 360 0 1 {name=l71 lab=BLYB_B2}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l72 lab=WL}
C {devices/lab_pin.sym} 1560 540 0 1 {name=l73 lab=ML}
C {devices/lab_pin.sym} 1340 640 3 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1420 640 3 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1880 360 0 0 {name=l76 lab=SL_B3}
C {devices/lab_pin.sym} 1920 360 1 0 {name=l77 lab=SLB_B3}
C {devices/lab_pin.sym} 1960 360 1 0 {name=l78 lab=BLX_B3}
C {devices/lab_pin.sym} 2000 360 1 0 {name=l79 lab=BLXB_B3}
C {devices/lab_pin.sym} 2040 360 1 0 {name=l80 lab=BLY_B3}
C {devices/lab_pin.sym} 2080 360 0 1 {name=l81 lab=BLYB_B3}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l82 lab=WL}
C {devices/lab_pin.sym} 2160 540 0 1 {name=l83 lab=ML}
C {devices/lab_pin.sym} 1940 640 3 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 2020 640 3 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 2400 500 0 0 {name=l86 lab=PREB}
C {devices/lab_pin.sym} 2400 520 0 0 {name=l87 lab=ML}
C {devices/lab_pin.sym} 2680 500 0 1 {name=l88 lab=MLS}
C {devices/lab_pin.sym} 2540 560 3 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2560 560 0 1 {name=l90 lab=VSS}
T {replica row} -200 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1000 -165 0 0 {name=p91 lab=VDD}
N -1000 -165 -960 -165 {lab=VDD}
C {devices/lab_pin.sym} -960 -165 0 1 {name=l92 lab=VDD}
C {devices/iopin.sym} -1000 -135 0 0 {name=p93 lab=VSS}
N -1000 -135 -960 -135 {lab=VSS}
C {devices/lab_pin.sym} -960 -135 0 1 {name=l94 lab=VSS}
C {devices/ipin.sym} -1000 -105 0 0 {name=p95 lab=PREB}
N -1000 -105 -960 -105 {lab=PREB}
C {devices/lab_pin.sym} -960 -105 0 1 {name=l96 lab=PREB}
C {devices/ipin.sym} -1000 -75 0 0 {name=p97 lab=WL}
N -1000 -75 -960 -75 {lab=WL}
C {devices/lab_pin.sym} -960 -75 0 1 {name=l98 lab=WL}
C {devices/iopin.sym} -1000 -45 0 0 {name=p99 lab=ML}
N -1000 -45 -960 -45 {lab=ML}
C {devices/lab_pin.sym} -960 -45 0 1 {name=l100 lab=ML}
C {devices/opin.sym} -1000 -15 0 0 {name=p101 lab=MLS}
N -1000 -15 -960 -15 {lab=MLS}
C {devices/lab_pin.sym} -960 -15 0 1 {name=l102 lab=MLS}
C {devices/ipin.sym} -1000 15 0 0 {name=p103 lab=WL_REPLICA}
N -1000 15 -960 15 {lab=WL_REPLICA}
C {devices/lab_pin.sym} -960 15 0 1 {name=l104 lab=WL_REPLICA}
C {devices/iopin.sym} -1000 45 0 0 {name=p105 lab=ML_REPLICA}
N -1000 45 -960 45 {lab=ML_REPLICA}
C {devices/lab_pin.sym} -960 45 0 1 {name=l106 lab=ML_REPLICA}
C {devices/opin.sym} -1000 75 0 0 {name=p107 lab=MLS_REPLICA}
N -1000 75 -960 75 {lab=MLS_REPLICA}
C {devices/lab_pin.sym} -960 75 0 1 {name=l108 lab=MLS_REPLICA}
C {devices/ipin.sym} -1000 105 0 0 {name=p109 lab=SL_B0}
N -1000 105 -960 105 {lab=SL_B0}
C {devices/lab_pin.sym} -960 105 0 1 {name=l110 lab=SL_B0}
C {devices/ipin.sym} -1000 135 0 0 {name=p111 lab=SLB_B0}
N -1000 135 -960 135 {lab=SLB_B0}
C {devices/lab_pin.sym} -960 135 0 1 {name=l112 lab=SLB_B0}
C {devices/iopin.sym} -1000 165 0 0 {name=p113 lab=BLX_B0}
N -1000 165 -960 165 {lab=BLX_B0}
C {devices/lab_pin.sym} -960 165 0 1 {name=l114 lab=BLX_B0}
C {devices/iopin.sym} -800 -165 0 0 {name=p115 lab=BLXB_B0}
N -800 -165 -760 -165 {lab=BLXB_B0}
C {devices/lab_pin.sym} -760 -165 0 1 {name=l116 lab=BLXB_B0}
C {devices/iopin.sym} -800 -135 0 0 {name=p117 lab=BLY_B0}
N -800 -135 -760 -135 {lab=BLY_B0}
C {devices/lab_pin.sym} -760 -135 0 1 {name=l118 lab=BLY_B0}
C {devices/iopin.sym} -800 -105 0 0 {name=p119 lab=BLYB_B0}
N -800 -105 -760 -105 {lab=BLYB_B0}
C {devices/lab_pin.sym} -760 -105 0 1 {name=l120 lab=BLYB_B0}
C {devices/ipin.sym} -800 -75 0 0 {name=p121 lab=SL_B1}
N -800 -75 -760 -75 {lab=SL_B1}
C {devices/lab_pin.sym} -760 -75 0 1 {name=l122 lab=SL_B1}
C {devices/ipin.sym} -800 -45 0 0 {name=p123 lab=SLB_B1}
N -800 -45 -760 -45 {lab=SLB_B1}
C {devices/lab_pin.sym} -760 -45 0 1 {name=l124 lab=SLB_B1}
C {devices/iopin.sym} -800 -15 0 0 {name=p125 lab=BLX_B1}
N -800 -15 -760 -15 {lab=BLX_B1}
C {devices/lab_pin.sym} -760 -15 0 1 {name=l126 lab=BLX_B1}
C {devices/iopin.sym} -800 15 0 0 {name=p127 lab=BLXB_B1}
N -800 15 -760 15 {lab=BLXB_B1}
C {devices/lab_pin.sym} -760 15 0 1 {name=l128 lab=BLXB_B1}
C {devices/iopin.sym} -800 45 0 0 {name=p129 lab=BLY_B1}
N -800 45 -760 45 {lab=BLY_B1}
C {devices/lab_pin.sym} -760 45 0 1 {name=l130 lab=BLY_B1}
C {devices/iopin.sym} -800 75 0 0 {name=p131 lab=BLYB_B1}
N -800 75 -760 75 {lab=BLYB_B1}
C {devices/lab_pin.sym} -760 75 0 1 {name=l132 lab=BLYB_B1}
C {devices/ipin.sym} -800 105 0 0 {name=p133 lab=SL_B2}
N -800 105 -760 105 {lab=SL_B2}
C {devices/lab_pin.sym} -760 105 0 1 {name=l134 lab=SL_B2}
C {devices/ipin.sym} -800 135 0 0 {name=p135 lab=SLB_B2}
N -800 135 -760 135 {lab=SLB_B2}
C {devices/lab_pin.sym} -760 135 0 1 {name=l136 lab=SLB_B2}
C {devices/iopin.sym} -800 165 0 0 {name=p137 lab=BLX_B2}
N -800 165 -760 165 {lab=BLX_B2}
C {devices/lab_pin.sym} -760 165 0 1 {name=l138 lab=BLX_B2}
C {devices/iopin.sym} -600 -165 0 0 {name=p139 lab=BLXB_B2}
N -600 -165 -560 -165 {lab=BLXB_B2}
C {devices/lab_pin.sym} -560 -165 0 1 {name=l140 lab=BLXB_B2}
C {devices/iopin.sym} -600 -135 0 0 {name=p141 lab=BLY_B2}
N -600 -135 -560 -135 {lab=BLY_B2}
C {devices/lab_pin.sym} -560 -135 0 1 {name=l142 lab=BLY_B2}
C {devices/iopin.sym} -600 -105 0 0 {name=p143 lab=BLYB_B2}
N -600 -105 -560 -105 {lab=BLYB_B2}
C {devices/lab_pin.sym} -560 -105 0 1 {name=l144 lab=BLYB_B2}
C {devices/ipin.sym} -600 -75 0 0 {name=p145 lab=SL_B3}
N -600 -75 -560 -75 {lab=SL_B3}
C {devices/lab_pin.sym} -560 -75 0 1 {name=l146 lab=SL_B3}
C {devices/ipin.sym} -600 -45 0 0 {name=p147 lab=SLB_B3}
N -600 -45 -560 -45 {lab=SLB_B3}
C {devices/lab_pin.sym} -560 -45 0 1 {name=l148 lab=SLB_B3}
C {devices/iopin.sym} -600 -15 0 0 {name=p149 lab=BLX_B3}
N -600 -15 -560 -15 {lab=BLX_B3}
C {devices/lab_pin.sym} -560 -15 0 1 {name=l150 lab=BLX_B3}
C {devices/iopin.sym} -600 15 0 0 {name=p151 lab=BLXB_B3}
N -600 15 -560 15 {lab=BLXB_B3}
C {devices/lab_pin.sym} -560 15 0 1 {name=l152 lab=BLXB_B3}
C {devices/iopin.sym} -600 45 0 0 {name=p153 lab=BLY_B3}
N -600 45 -560 45 {lab=BLY_B3}
C {devices/lab_pin.sym} -560 45 0 1 {name=l154 lab=BLY_B3}
C {devices/iopin.sym} -600 75 0 0 {name=p155 lab=BLYB_B3}
N -600 75 -560 75 {lab=BLYB_B3}
C {devices/lab_pin.sym} -560 75 0 1 {name=l156 lab=BLYB_B3}
