v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/column.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_bitline_nand.sym} 0 0 0 0 {name=xbitline}
C {tcam_bitline_replica_nand.sym} 600 0 0 0 {name=xreplica_column}
C {tcam_nand_pair.sym} 0 2400 0 0 {name=xrow0}
C {tcam_nand_pair.sym} 0 2000 0 0 {name=xrow1}
C {tcam_nand_pair.sym} 0 1600 0 0 {name=xrow2}
C {tcam_nand_pair.sym} 0 1200 0 0 {name=xrow3}
C {tcam_nand_replica.sym} 0 800 0 0 {name=xreplica}
C {tcam_nand_pair.sym} 0 400 0 0 {name=xdummy}
C {tcam_wl_driver_x4.sym} -1000 2400 0 0 {name=xdrivers}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l1 lab=BLPB}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l2 lab=WE}
C {devices/lab_pin.sym} -140 0 0 0 {name=l3 lab=WDATA}
C {devices/lab_pin.sym} -140 20 0 0 {name=l4 lab=WMASK}
C {devices/lab_pin.sym} -140 40 0 0 {name=l5 lab=SAE}
C {devices/lab_pin.sym} 140 0 0 1 {name=l6 lab=RDATA}
C {devices/lab_pin.sym} 140 20 0 1 {name=l7 lab=RMASK}
C {devices/lab_pin.sym} -20 -100 1 0 {name=l8 lab=BLV}
C {devices/lab_pin.sym} 0 -100 1 0 {name=l9 lab=BLVB}
C {devices/lab_pin.sym} 20 -100 1 0 {name=l10 lab=BLM}
C {devices/lab_pin.sym} 40 -100 1 0 {name=l11 lab=BLMB}
C {devices/lab_pin.sym} 0 100 3 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 20 100 3 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 460 -20 0 0 {name=l14 lab=RD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l15 lab=PHASE}
C {devices/lab_pin.sym} 460 20 0 0 {name=l16 lab=BLPB}
C {devices/lab_pin.sym} 460 40 0 0 {name=l17 lab=WE}
C {devices/lab_pin.sym} 740 0 0 1 {name=l18 lab=SAE}
C {devices/lab_pin.sym} 600 80 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 620 80 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -180 2320 0 0 {name=l21 lab=WL0_R0}
C {devices/lab_pin.sym} -180 2340 0 0 {name=l22 lab=WL1_R0}
C {devices/lab_pin.sym} -180 2380 0 0 {name=l23 lab=PCHB_R0}
C {devices/lab_pin.sym} -100 2260 1 0 {name=l24 lab=SL}
C {devices/lab_pin.sym} -60 2260 1 0 {name=l25 lab=SLB}
C {devices/lab_pin.sym} -20 2260 1 0 {name=l26 lab=BLV}
C {devices/lab_pin.sym} 20 2260 1 0 {name=l27 lab=BLVB}
C {devices/lab_pin.sym} 60 2260 1 0 {name=l28 lab=BLM}
C {devices/lab_pin.sym} 100 2260 0 1 {name=l29 lab=BLMB}
C {devices/lab_pin.sym} -180 2440 0 0 {name=l30 lab=ML0L_R0}
C {devices/lab_pin.sym} 180 2440 0 1 {name=l31 lab=ML0R_R0}
C {devices/lab_pin.sym} -180 2480 0 0 {name=l32 lab=ML1L_R0}
C {devices/lab_pin.sym} 180 2480 0 1 {name=l33 lab=ML1R_R0}
C {devices/lab_pin.sym} -40 2540 3 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 40 2540 3 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} -180 1920 0 0 {name=l36 lab=WL0_R1}
C {devices/lab_pin.sym} -180 1940 0 0 {name=l37 lab=WL1_R1}
C {devices/lab_pin.sym} -180 1980 0 0 {name=l38 lab=PCHB_R1}
C {devices/lab_pin.sym} -100 1860 1 0 {name=l39 lab=SL}
C {devices/lab_pin.sym} -60 1860 1 0 {name=l40 lab=SLB}
C {devices/lab_pin.sym} -20 1860 1 0 {name=l41 lab=BLV}
C {devices/lab_pin.sym} 20 1860 1 0 {name=l42 lab=BLVB}
C {devices/lab_pin.sym} 60 1860 1 0 {name=l43 lab=BLM}
C {devices/lab_pin.sym} 100 1860 0 1 {name=l44 lab=BLMB}
C {devices/lab_pin.sym} -180 2040 0 0 {name=l45 lab=ML0L_R1}
C {devices/lab_pin.sym} 180 2040 0 1 {name=l46 lab=ML0R_R1}
C {devices/lab_pin.sym} -180 2080 0 0 {name=l47 lab=ML1L_R1}
C {devices/lab_pin.sym} 180 2080 0 1 {name=l48 lab=ML1R_R1}
C {devices/lab_pin.sym} -40 2140 3 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 40 2140 3 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -180 1520 0 0 {name=l51 lab=WL0_R2}
C {devices/lab_pin.sym} -180 1540 0 0 {name=l52 lab=WL1_R2}
C {devices/lab_pin.sym} -180 1580 0 0 {name=l53 lab=PCHB_R2}
C {devices/lab_pin.sym} -100 1460 1 0 {name=l54 lab=SL}
C {devices/lab_pin.sym} -60 1460 1 0 {name=l55 lab=SLB}
C {devices/lab_pin.sym} -20 1460 1 0 {name=l56 lab=BLV}
C {devices/lab_pin.sym} 20 1460 1 0 {name=l57 lab=BLVB}
C {devices/lab_pin.sym} 60 1460 1 0 {name=l58 lab=BLM}
C {devices/lab_pin.sym} 100 1460 0 1 {name=l59 lab=BLMB}
C {devices/lab_pin.sym} -180 1640 0 0 {name=l60 lab=ML0L_R2}
C {devices/lab_pin.sym} 180 1640 0 1 {name=l61 lab=ML0R_R2}
C {devices/lab_pin.sym} -180 1680 0 0 {name=l62 lab=ML1L_R2}
C {devices/lab_pin.sym} 180 1680 0 1 {name=l63 lab=ML1R_R2}
C {devices/lab_pin.sym} -40 1740 3 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 40 1740 3 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} -180 1120 0 0 {name=l66 lab=WL0_R3}
C {devices/lab_pin.sym} -180 1140 0 0 {name=l67 lab=WL1_R3}
C {devices/lab_pin.sym} -180 1180 0 0 {name=l68 lab=PCHB_R3}
C {devices/lab_pin.sym} -100 1060 1 0 {name=l69 lab=SL}
C {devices/lab_pin.sym} -60 1060 1 0 {name=l70 lab=SLB}
C {devices/lab_pin.sym} -20 1060 1 0 {name=l71 lab=BLV}
C {devices/lab_pin.sym} 20 1060 1 0 {name=l72 lab=BLVB}
C {devices/lab_pin.sym} 60 1060 1 0 {name=l73 lab=BLM}
C {devices/lab_pin.sym} 100 1060 0 1 {name=l74 lab=BLMB}
C {devices/lab_pin.sym} -180 1240 0 0 {name=l75 lab=ML0L_R3}
C {devices/lab_pin.sym} 180 1240 0 1 {name=l76 lab=ML0R_R3}
C {devices/lab_pin.sym} -180 1280 0 0 {name=l77 lab=ML1L_R3}
C {devices/lab_pin.sym} 180 1280 0 1 {name=l78 lab=ML1R_R3}
C {devices/lab_pin.sym} -40 1340 3 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 40 1340 3 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} -180 720 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} -180 740 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} -180 780 0 0 {name=l83 lab=PCHB_R4}
C {devices/lab_pin.sym} -100 660 1 0 {name=l84 lab=SL}
C {devices/lab_pin.sym} -60 660 1 0 {name=l85 lab=SLB}
C {devices/lab_pin.sym} -20 660 1 0 {name=l86 lab=BLV}
C {devices/lab_pin.sym} 20 660 1 0 {name=l87 lab=BLVB}
C {devices/lab_pin.sym} 60 660 1 0 {name=l88 lab=BLM}
C {devices/lab_pin.sym} 100 660 0 1 {name=l89 lab=BLMB}
C {devices/lab_pin.sym} -180 840 0 0 {name=l90 lab=ML0L_R4}
C {devices/lab_pin.sym} 180 840 0 1 {name=l91 lab=ML0R_R4}
C {devices/lab_pin.sym} -180 880 0 0 {name=l92 lab=ML1L_R4}
C {devices/lab_pin.sym} 180 880 0 1 {name=l93 lab=ML1R_R4}
C {devices/lab_pin.sym} -40 940 3 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 40 940 3 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} -180 320 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} -180 340 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} -180 380 0 0 {name=l98 lab=PCHB_R5}
C {devices/lab_pin.sym} -100 260 1 0 {name=l99 lab=SL}
C {devices/lab_pin.sym} -60 260 1 0 {name=l100 lab=SLB}
C {devices/lab_pin.sym} -20 260 1 0 {name=l101 lab=BLV}
C {devices/lab_pin.sym} 20 260 1 0 {name=l102 lab=BLVB}
C {devices/lab_pin.sym} 60 260 1 0 {name=l103 lab=BLM}
C {devices/lab_pin.sym} 100 260 0 1 {name=l104 lab=BLMB}
C {devices/lab_pin.sym} -180 440 0 0 {name=l105 lab=ML0L_R5}
C {devices/lab_pin.sym} 180 440 0 1 {name=l106 lab=ML0R_R5}
C {devices/lab_pin.sym} -180 480 0 0 {name=l107 lab=ML1L_R5}
C {devices/lab_pin.sym} 180 480 0 1 {name=l108 lab=ML1R_R5}
C {devices/lab_pin.sym} -40 540 3 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 40 540 3 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} -1140 2360 0 0 {name=l111 lab=A0}
C {devices/lab_pin.sym} -1140 2380 0 0 {name=l112 lab=A1}
C {devices/lab_pin.sym} -1140 2400 0 0 {name=l113 lab=A2}
C {devices/lab_pin.sym} -1140 2420 0 0 {name=l114 lab=SEL}
C {devices/lab_pin.sym} -1140 2440 0 0 {name=l115 lab=PHASE}
C {devices/lab_pin.sym} -860 2340 0 1 {name=l116 lab=WL0_R0}
C {devices/lab_pin.sym} -860 2360 0 1 {name=l117 lab=WL1_R0}
C {devices/lab_pin.sym} -860 2380 0 1 {name=l118 lab=WL0_R1}
C {devices/lab_pin.sym} -860 2400 0 1 {name=l119 lab=WL1_R1}
C {devices/lab_pin.sym} -860 2420 0 1 {name=l120 lab=WL0_R2}
C {devices/lab_pin.sym} -860 2440 0 1 {name=l121 lab=WL1_R2}
C {devices/lab_pin.sym} -860 2460 0 1 {name=l122 lab=WL0_R3}
C {devices/lab_pin.sym} -860 2480 0 1 {name=l123 lab=WL1_R3}
C {devices/lab_pin.sym} -1000 2520 3 0 {name=l124 lab=VDD}
C {devices/lab_pin.sym} -980 2520 3 0 {name=l125 lab=VSS}
C {devices/ipin.sym} -2800 -165 0 0 {name=p126 lab=A0}
N -2800 -165 -2760 -165 {lab=A0}
C {devices/lab_pin.sym} -2760 -165 0 1 {name=l127 lab=A0}
C {devices/ipin.sym} -2800 -135 0 0 {name=p128 lab=A1}
N -2800 -135 -2760 -135 {lab=A1}
C {devices/lab_pin.sym} -2760 -135 0 1 {name=l129 lab=A1}
C {devices/ipin.sym} -2800 -105 0 0 {name=p130 lab=A2}
N -2800 -105 -2760 -105 {lab=A2}
C {devices/lab_pin.sym} -2760 -105 0 1 {name=l131 lab=A2}
C {devices/ipin.sym} -2800 -75 0 0 {name=p132 lab=SEL}
N -2800 -75 -2760 -75 {lab=SEL}
C {devices/lab_pin.sym} -2760 -75 0 1 {name=l133 lab=SEL}
C {devices/ipin.sym} -2800 -45 0 0 {name=p134 lab=PHASE}
N -2800 -45 -2760 -45 {lab=PHASE}
C {devices/lab_pin.sym} -2760 -45 0 1 {name=l135 lab=PHASE}
C {devices/ipin.sym} -2800 -15 0 0 {name=p136 lab=RD}
N -2800 -15 -2760 -15 {lab=RD}
C {devices/lab_pin.sym} -2760 -15 0 1 {name=l137 lab=RD}
C {devices/ipin.sym} -2800 15 0 0 {name=p138 lab=WE}
N -2800 15 -2760 15 {lab=WE}
C {devices/lab_pin.sym} -2760 15 0 1 {name=l139 lab=WE}
C {devices/ipin.sym} -2800 45 0 0 {name=p140 lab=BLPB}
N -2800 45 -2760 45 {lab=BLPB}
C {devices/lab_pin.sym} -2760 45 0 1 {name=l141 lab=BLPB}
C {devices/ipin.sym} -2800 75 0 0 {name=p142 lab=WDATA}
N -2800 75 -2760 75 {lab=WDATA}
C {devices/lab_pin.sym} -2760 75 0 1 {name=l143 lab=WDATA}
C {devices/ipin.sym} -2800 105 0 0 {name=p144 lab=WMASK}
N -2800 105 -2760 105 {lab=WMASK}
C {devices/lab_pin.sym} -2760 105 0 1 {name=l145 lab=WMASK}
C {devices/opin.sym} -2800 135 0 0 {name=p146 lab=SAE}
N -2800 135 -2760 135 {lab=SAE}
C {devices/lab_pin.sym} -2760 135 0 1 {name=l147 lab=SAE}
C {devices/opin.sym} -2800 165 0 0 {name=p148 lab=RDATA}
N -2800 165 -2760 165 {lab=RDATA}
C {devices/lab_pin.sym} -2760 165 0 1 {name=l149 lab=RDATA}
C {devices/opin.sym} -2600 -165 0 0 {name=p150 lab=RMASK}
N -2600 -165 -2560 -165 {lab=RMASK}
C {devices/lab_pin.sym} -2560 -165 0 1 {name=l151 lab=RMASK}
C {devices/opin.sym} -2600 -135 0 0 {name=p152 lab=WL0_R0}
N -2600 -135 -2560 -135 {lab=WL0_R0}
C {devices/lab_pin.sym} -2560 -135 0 1 {name=l153 lab=WL0_R0}
C {devices/opin.sym} -2600 -105 0 0 {name=p154 lab=WL1_R0}
N -2600 -105 -2560 -105 {lab=WL1_R0}
C {devices/lab_pin.sym} -2560 -105 0 1 {name=l155 lab=WL1_R0}
C {devices/opin.sym} -2600 -75 0 0 {name=p156 lab=WL0_R1}
N -2600 -75 -2560 -75 {lab=WL0_R1}
C {devices/lab_pin.sym} -2560 -75 0 1 {name=l157 lab=WL0_R1}
C {devices/opin.sym} -2600 -45 0 0 {name=p158 lab=WL1_R1}
N -2600 -45 -2560 -45 {lab=WL1_R1}
C {devices/lab_pin.sym} -2560 -45 0 1 {name=l159 lab=WL1_R1}
C {devices/opin.sym} -2600 -15 0 0 {name=p160 lab=WL0_R2}
N -2600 -15 -2560 -15 {lab=WL0_R2}
C {devices/lab_pin.sym} -2560 -15 0 1 {name=l161 lab=WL0_R2}
C {devices/opin.sym} -2600 15 0 0 {name=p162 lab=WL1_R2}
N -2600 15 -2560 15 {lab=WL1_R2}
C {devices/lab_pin.sym} -2560 15 0 1 {name=l163 lab=WL1_R2}
C {devices/opin.sym} -2600 45 0 0 {name=p164 lab=WL0_R3}
N -2600 45 -2560 45 {lab=WL0_R3}
C {devices/lab_pin.sym} -2560 45 0 1 {name=l165 lab=WL0_R3}
C {devices/opin.sym} -2600 75 0 0 {name=p166 lab=WL1_R3}
N -2600 75 -2560 75 {lab=WL1_R3}
C {devices/lab_pin.sym} -2560 75 0 1 {name=l167 lab=WL1_R3}
C {devices/iopin.sym} -2600 105 0 0 {name=p168 lab=SL}
N -2600 105 -2560 105 {lab=SL}
C {devices/lab_pin.sym} -2560 105 0 1 {name=l169 lab=SL}
C {devices/iopin.sym} -2600 135 0 0 {name=p170 lab=SLB}
N -2600 135 -2560 135 {lab=SLB}
C {devices/lab_pin.sym} -2560 135 0 1 {name=l171 lab=SLB}
C {devices/iopin.sym} -2600 165 0 0 {name=p172 lab=BLV}
N -2600 165 -2560 165 {lab=BLV}
C {devices/lab_pin.sym} -2560 165 0 1 {name=l173 lab=BLV}
C {devices/iopin.sym} -2400 -165 0 0 {name=p174 lab=BLVB}
N -2400 -165 -2360 -165 {lab=BLVB}
C {devices/lab_pin.sym} -2360 -165 0 1 {name=l175 lab=BLVB}
C {devices/iopin.sym} -2400 -135 0 0 {name=p176 lab=BLM}
N -2400 -135 -2360 -135 {lab=BLM}
C {devices/lab_pin.sym} -2360 -135 0 1 {name=l177 lab=BLM}
C {devices/iopin.sym} -2400 -105 0 0 {name=p178 lab=BLMB}
N -2400 -105 -2360 -105 {lab=BLMB}
C {devices/lab_pin.sym} -2360 -105 0 1 {name=l179 lab=BLMB}
C {devices/ipin.sym} -2400 -75 0 0 {name=p180 lab=PCHB_R0}
N -2400 -75 -2360 -75 {lab=PCHB_R0}
C {devices/lab_pin.sym} -2360 -75 0 1 {name=l181 lab=PCHB_R0}
C {devices/iopin.sym} -2400 -45 0 0 {name=p182 lab=ML0L_R0}
N -2400 -45 -2360 -45 {lab=ML0L_R0}
C {devices/lab_pin.sym} -2360 -45 0 1 {name=l183 lab=ML0L_R0}
C {devices/iopin.sym} -2400 -15 0 0 {name=p184 lab=ML0R_R0}
N -2400 -15 -2360 -15 {lab=ML0R_R0}
C {devices/lab_pin.sym} -2360 -15 0 1 {name=l185 lab=ML0R_R0}
C {devices/iopin.sym} -2400 15 0 0 {name=p186 lab=ML1L_R0}
N -2400 15 -2360 15 {lab=ML1L_R0}
C {devices/lab_pin.sym} -2360 15 0 1 {name=l187 lab=ML1L_R0}
C {devices/iopin.sym} -2400 45 0 0 {name=p188 lab=ML1R_R0}
N -2400 45 -2360 45 {lab=ML1R_R0}
C {devices/lab_pin.sym} -2360 45 0 1 {name=l189 lab=ML1R_R0}
C {devices/ipin.sym} -2400 75 0 0 {name=p190 lab=PCHB_R1}
N -2400 75 -2360 75 {lab=PCHB_R1}
C {devices/lab_pin.sym} -2360 75 0 1 {name=l191 lab=PCHB_R1}
C {devices/iopin.sym} -2400 105 0 0 {name=p192 lab=ML0L_R1}
N -2400 105 -2360 105 {lab=ML0L_R1}
C {devices/lab_pin.sym} -2360 105 0 1 {name=l193 lab=ML0L_R1}
C {devices/iopin.sym} -2400 135 0 0 {name=p194 lab=ML0R_R1}
N -2400 135 -2360 135 {lab=ML0R_R1}
C {devices/lab_pin.sym} -2360 135 0 1 {name=l195 lab=ML0R_R1}
C {devices/iopin.sym} -2400 165 0 0 {name=p196 lab=ML1L_R1}
N -2400 165 -2360 165 {lab=ML1L_R1}
C {devices/lab_pin.sym} -2360 165 0 1 {name=l197 lab=ML1L_R1}
C {devices/iopin.sym} -2200 -165 0 0 {name=p198 lab=ML1R_R1}
N -2200 -165 -2160 -165 {lab=ML1R_R1}
C {devices/lab_pin.sym} -2160 -165 0 1 {name=l199 lab=ML1R_R1}
C {devices/ipin.sym} -2200 -135 0 0 {name=p200 lab=PCHB_R2}
N -2200 -135 -2160 -135 {lab=PCHB_R2}
C {devices/lab_pin.sym} -2160 -135 0 1 {name=l201 lab=PCHB_R2}
C {devices/iopin.sym} -2200 -105 0 0 {name=p202 lab=ML0L_R2}
N -2200 -105 -2160 -105 {lab=ML0L_R2}
C {devices/lab_pin.sym} -2160 -105 0 1 {name=l203 lab=ML0L_R2}
C {devices/iopin.sym} -2200 -75 0 0 {name=p204 lab=ML0R_R2}
N -2200 -75 -2160 -75 {lab=ML0R_R2}
C {devices/lab_pin.sym} -2160 -75 0 1 {name=l205 lab=ML0R_R2}
C {devices/iopin.sym} -2200 -45 0 0 {name=p206 lab=ML1L_R2}
N -2200 -45 -2160 -45 {lab=ML1L_R2}
C {devices/lab_pin.sym} -2160 -45 0 1 {name=l207 lab=ML1L_R2}
C {devices/iopin.sym} -2200 -15 0 0 {name=p208 lab=ML1R_R2}
N -2200 -15 -2160 -15 {lab=ML1R_R2}
C {devices/lab_pin.sym} -2160 -15 0 1 {name=l209 lab=ML1R_R2}
C {devices/ipin.sym} -2200 15 0 0 {name=p210 lab=PCHB_R3}
N -2200 15 -2160 15 {lab=PCHB_R3}
C {devices/lab_pin.sym} -2160 15 0 1 {name=l211 lab=PCHB_R3}
C {devices/iopin.sym} -2200 45 0 0 {name=p212 lab=ML0L_R3}
N -2200 45 -2160 45 {lab=ML0L_R3}
C {devices/lab_pin.sym} -2160 45 0 1 {name=l213 lab=ML0L_R3}
C {devices/iopin.sym} -2200 75 0 0 {name=p214 lab=ML0R_R3}
N -2200 75 -2160 75 {lab=ML0R_R3}
C {devices/lab_pin.sym} -2160 75 0 1 {name=l215 lab=ML0R_R3}
C {devices/iopin.sym} -2200 105 0 0 {name=p216 lab=ML1L_R3}
N -2200 105 -2160 105 {lab=ML1L_R3}
C {devices/lab_pin.sym} -2160 105 0 1 {name=l217 lab=ML1L_R3}
C {devices/iopin.sym} -2200 135 0 0 {name=p218 lab=ML1R_R3}
N -2200 135 -2160 135 {lab=ML1R_R3}
C {devices/lab_pin.sym} -2160 135 0 1 {name=l219 lab=ML1R_R3}
C {devices/ipin.sym} -2200 165 0 0 {name=p220 lab=PCHB_R4}
N -2200 165 -2160 165 {lab=PCHB_R4}
C {devices/lab_pin.sym} -2160 165 0 1 {name=l221 lab=PCHB_R4}
C {devices/iopin.sym} -2000 -165 0 0 {name=p222 lab=ML0L_R4}
N -2000 -165 -1960 -165 {lab=ML0L_R4}
C {devices/lab_pin.sym} -1960 -165 0 1 {name=l223 lab=ML0L_R4}
C {devices/iopin.sym} -2000 -135 0 0 {name=p224 lab=ML0R_R4}
N -2000 -135 -1960 -135 {lab=ML0R_R4}
C {devices/lab_pin.sym} -1960 -135 0 1 {name=l225 lab=ML0R_R4}
C {devices/iopin.sym} -2000 -105 0 0 {name=p226 lab=ML1L_R4}
N -2000 -105 -1960 -105 {lab=ML1L_R4}
C {devices/lab_pin.sym} -1960 -105 0 1 {name=l227 lab=ML1L_R4}
C {devices/iopin.sym} -2000 -75 0 0 {name=p228 lab=ML1R_R4}
N -2000 -75 -1960 -75 {lab=ML1R_R4}
C {devices/lab_pin.sym} -1960 -75 0 1 {name=l229 lab=ML1R_R4}
C {devices/ipin.sym} -2000 -45 0 0 {name=p230 lab=PCHB_R5}
N -2000 -45 -1960 -45 {lab=PCHB_R5}
C {devices/lab_pin.sym} -1960 -45 0 1 {name=l231 lab=PCHB_R5}
C {devices/iopin.sym} -2000 -15 0 0 {name=p232 lab=ML0L_R5}
N -2000 -15 -1960 -15 {lab=ML0L_R5}
C {devices/lab_pin.sym} -1960 -15 0 1 {name=l233 lab=ML0L_R5}
C {devices/iopin.sym} -2000 15 0 0 {name=p234 lab=ML0R_R5}
N -2000 15 -1960 15 {lab=ML0R_R5}
C {devices/lab_pin.sym} -1960 15 0 1 {name=l235 lab=ML0R_R5}
C {devices/iopin.sym} -2000 45 0 0 {name=p236 lab=ML1L_R5}
N -2000 45 -1960 45 {lab=ML1L_R5}
C {devices/lab_pin.sym} -1960 45 0 1 {name=l237 lab=ML1L_R5}
C {devices/iopin.sym} -2000 75 0 0 {name=p238 lab=ML1R_R5}
N -2000 75 -1960 75 {lab=ML1R_R5}
C {devices/lab_pin.sym} -1960 75 0 1 {name=l239 lab=ML1R_R5}
C {devices/iopin.sym} -2000 105 0 0 {name=p240 lab=VDD}
N -2000 105 -1960 105 {lab=VDD}
C {devices/lab_pin.sym} -1960 105 0 1 {name=l241 lab=VDD}
C {devices/iopin.sym} -2000 135 0 0 {name=p242 lab=VSS}
N -2000 135 -1960 135 {lab=VSS}
C {devices/lab_pin.sym} -1960 135 0 1 {name=l243 lab=VSS}
