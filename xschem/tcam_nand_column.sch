v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/column.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_bitline_nand.sym} 0 0 0 0 {name=xbitline}
C {tcam_nand_pair.sym} 0 2400 0 0 {name=xrow0}
C {tcam_nand_pair.sym} 0 2000 0 0 {name=xrow1}
C {tcam_nand_pair.sym} 0 1600 0 0 {name=xrow2}
C {tcam_nand_pair.sym} 0 1200 0 0 {name=xrow3}
C {tcam_nand_replica.sym} 0 800 0 0 {name=xreplica}
C {tcam_nand_pair.sym} 0 400 0 0 {name=xdummy}
C {tcam_wl_driver.sym} -800 2400 0 0 {name=xdriver0}
C {tcam_wl_driver.sym} -800 2000 0 0 {name=xdriver1}
C {tcam_wl_driver.sym} -800 1600 0 0 {name=xdriver2}
C {tcam_wl_driver.sym} -800 1200 0 0 {name=xdriver3}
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
C {devices/lab_pin.sym} -100 2260 1 0 {name=l14 lab=SL}
C {devices/lab_pin.sym} -60 2260 1 0 {name=l15 lab=SLB}
C {devices/lab_pin.sym} -20 2260 1 0 {name=l16 lab=BLV}
C {devices/lab_pin.sym} 20 2260 1 0 {name=l17 lab=BLVB}
C {devices/lab_pin.sym} 60 2260 1 0 {name=l18 lab=BLM}
C {devices/lab_pin.sym} 100 2260 0 1 {name=l19 lab=BLMB}
C {devices/lab_pin.sym} -40 2540 3 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 40 2540 3 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -180 2380 0 0 {name=l22 lab=PCHB_R0}
C {devices/lab_pin.sym} -180 2440 0 0 {name=l23 lab=ML0L_R0}
C {devices/lab_pin.sym} 180 2440 0 1 {name=l24 lab=ML0R_R0}
C {devices/lab_pin.sym} -180 2480 0 0 {name=l25 lab=ML1L_R0}
C {devices/lab_pin.sym} 180 2480 0 1 {name=l26 lab=ML1R_R0}
C {devices/lab_pin.sym} -180 2320 0 0 {name=l27 lab=WL0_R0}
C {devices/lab_pin.sym} -180 2340 0 0 {name=l28 lab=WL1_R0}
C {devices/lab_pin.sym} -100 1860 1 0 {name=l29 lab=SL}
C {devices/lab_pin.sym} -60 1860 1 0 {name=l30 lab=SLB}
C {devices/lab_pin.sym} -20 1860 1 0 {name=l31 lab=BLV}
C {devices/lab_pin.sym} 20 1860 1 0 {name=l32 lab=BLVB}
C {devices/lab_pin.sym} 60 1860 1 0 {name=l33 lab=BLM}
C {devices/lab_pin.sym} 100 1860 0 1 {name=l34 lab=BLMB}
C {devices/lab_pin.sym} -40 2140 3 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 40 2140 3 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} -180 1980 0 0 {name=l37 lab=PCHB_R1}
C {devices/lab_pin.sym} -180 2040 0 0 {name=l38 lab=ML0L_R1}
C {devices/lab_pin.sym} 180 2040 0 1 {name=l39 lab=ML0R_R1}
C {devices/lab_pin.sym} -180 2080 0 0 {name=l40 lab=ML1L_R1}
C {devices/lab_pin.sym} 180 2080 0 1 {name=l41 lab=ML1R_R1}
C {devices/lab_pin.sym} -180 1920 0 0 {name=l42 lab=WL0_R1}
C {devices/lab_pin.sym} -180 1940 0 0 {name=l43 lab=WL1_R1}
C {devices/lab_pin.sym} -100 1460 1 0 {name=l44 lab=SL}
C {devices/lab_pin.sym} -60 1460 1 0 {name=l45 lab=SLB}
C {devices/lab_pin.sym} -20 1460 1 0 {name=l46 lab=BLV}
C {devices/lab_pin.sym} 20 1460 1 0 {name=l47 lab=BLVB}
C {devices/lab_pin.sym} 60 1460 1 0 {name=l48 lab=BLM}
C {devices/lab_pin.sym} 100 1460 0 1 {name=l49 lab=BLMB}
C {devices/lab_pin.sym} -40 1740 3 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 40 1740 3 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} -180 1580 0 0 {name=l52 lab=PCHB_R2}
C {devices/lab_pin.sym} -180 1640 0 0 {name=l53 lab=ML0L_R2}
C {devices/lab_pin.sym} 180 1640 0 1 {name=l54 lab=ML0R_R2}
C {devices/lab_pin.sym} -180 1680 0 0 {name=l55 lab=ML1L_R2}
C {devices/lab_pin.sym} 180 1680 0 1 {name=l56 lab=ML1R_R2}
C {devices/lab_pin.sym} -180 1520 0 0 {name=l57 lab=WL0_R2}
C {devices/lab_pin.sym} -180 1540 0 0 {name=l58 lab=WL1_R2}
C {devices/lab_pin.sym} -100 1060 1 0 {name=l59 lab=SL}
C {devices/lab_pin.sym} -60 1060 1 0 {name=l60 lab=SLB}
C {devices/lab_pin.sym} -20 1060 1 0 {name=l61 lab=BLV}
C {devices/lab_pin.sym} 20 1060 1 0 {name=l62 lab=BLVB}
C {devices/lab_pin.sym} 60 1060 1 0 {name=l63 lab=BLM}
C {devices/lab_pin.sym} 100 1060 0 1 {name=l64 lab=BLMB}
C {devices/lab_pin.sym} -40 1340 3 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 40 1340 3 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} -180 1180 0 0 {name=l67 lab=PCHB_R3}
C {devices/lab_pin.sym} -180 1240 0 0 {name=l68 lab=ML0L_R3}
C {devices/lab_pin.sym} 180 1240 0 1 {name=l69 lab=ML0R_R3}
C {devices/lab_pin.sym} -180 1280 0 0 {name=l70 lab=ML1L_R3}
C {devices/lab_pin.sym} 180 1280 0 1 {name=l71 lab=ML1R_R3}
C {devices/lab_pin.sym} -180 1120 0 0 {name=l72 lab=WL0_R3}
C {devices/lab_pin.sym} -180 1140 0 0 {name=l73 lab=WL1_R3}
C {devices/lab_pin.sym} -100 660 1 0 {name=l74 lab=SL}
C {devices/lab_pin.sym} -60 660 1 0 {name=l75 lab=SLB}
C {devices/lab_pin.sym} -20 660 1 0 {name=l76 lab=BLV}
C {devices/lab_pin.sym} 20 660 1 0 {name=l77 lab=BLVB}
C {devices/lab_pin.sym} 60 660 1 0 {name=l78 lab=BLM}
C {devices/lab_pin.sym} 100 660 0 1 {name=l79 lab=BLMB}
C {devices/lab_pin.sym} -40 940 3 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 40 940 3 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} -180 780 0 0 {name=l82 lab=PCHB_R4}
C {devices/lab_pin.sym} -180 840 0 0 {name=l83 lab=ML0L_R4}
C {devices/lab_pin.sym} 180 840 0 1 {name=l84 lab=ML0R_R4}
C {devices/lab_pin.sym} -180 880 0 0 {name=l85 lab=ML1L_R4}
C {devices/lab_pin.sym} 180 880 0 1 {name=l86 lab=ML1R_R4}
C {devices/lab_pin.sym} -180 720 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} -180 740 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} -100 260 1 0 {name=l89 lab=SL}
C {devices/lab_pin.sym} -60 260 1 0 {name=l90 lab=SLB}
C {devices/lab_pin.sym} -20 260 1 0 {name=l91 lab=BLV}
C {devices/lab_pin.sym} 20 260 1 0 {name=l92 lab=BLVB}
C {devices/lab_pin.sym} 60 260 1 0 {name=l93 lab=BLM}
C {devices/lab_pin.sym} 100 260 0 1 {name=l94 lab=BLMB}
C {devices/lab_pin.sym} -40 540 3 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 40 540 3 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} -180 380 0 0 {name=l97 lab=PCHB_R5}
C {devices/lab_pin.sym} -180 440 0 0 {name=l98 lab=ML0L_R5}
C {devices/lab_pin.sym} 180 440 0 1 {name=l99 lab=ML0R_R5}
C {devices/lab_pin.sym} -180 480 0 0 {name=l100 lab=ML1L_R5}
C {devices/lab_pin.sym} 180 480 0 1 {name=l101 lab=ML1R_R5}
C {devices/lab_pin.sym} -180 320 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} -180 340 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} -940 2380 0 0 {name=l104 lab=ROW0}
C {devices/lab_pin.sym} -940 2400 0 0 {name=l105 lab=COL0}
C {devices/lab_pin.sym} -940 2420 0 0 {name=l106 lab=COL1}
C {devices/lab_pin.sym} -940 2440 0 0 {name=l107 lab=PHASE}
C {devices/lab_pin.sym} -660 2400 0 1 {name=l108 lab=WL0_R0}
C {devices/lab_pin.sym} -660 2420 0 1 {name=l109 lab=WL1_R0}
C {devices/lab_pin.sym} -800 2480 3 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} -780 2480 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} -940 1980 0 0 {name=l112 lab=ROW1}
C {devices/lab_pin.sym} -940 2000 0 0 {name=l113 lab=COL0}
C {devices/lab_pin.sym} -940 2020 0 0 {name=l114 lab=COL1}
C {devices/lab_pin.sym} -940 2040 0 0 {name=l115 lab=PHASE}
C {devices/lab_pin.sym} -660 2000 0 1 {name=l116 lab=WL0_R1}
C {devices/lab_pin.sym} -660 2020 0 1 {name=l117 lab=WL1_R1}
C {devices/lab_pin.sym} -800 2080 3 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} -780 2080 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} -940 1580 0 0 {name=l120 lab=ROW2}
C {devices/lab_pin.sym} -940 1600 0 0 {name=l121 lab=COL0}
C {devices/lab_pin.sym} -940 1620 0 0 {name=l122 lab=COL1}
C {devices/lab_pin.sym} -940 1640 0 0 {name=l123 lab=PHASE}
C {devices/lab_pin.sym} -660 1600 0 1 {name=l124 lab=WL0_R2}
C {devices/lab_pin.sym} -660 1620 0 1 {name=l125 lab=WL1_R2}
C {devices/lab_pin.sym} -800 1680 3 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} -780 1680 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} -940 1180 0 0 {name=l128 lab=ROW3}
C {devices/lab_pin.sym} -940 1200 0 0 {name=l129 lab=COL0}
C {devices/lab_pin.sym} -940 1220 0 0 {name=l130 lab=COL1}
C {devices/lab_pin.sym} -940 1240 0 0 {name=l131 lab=PHASE}
C {devices/lab_pin.sym} -660 1200 0 1 {name=l132 lab=WL0_R3}
C {devices/lab_pin.sym} -660 1220 0 1 {name=l133 lab=WL1_R3}
C {devices/lab_pin.sym} -800 1280 3 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} -780 1280 0 1 {name=l135 lab=VSS}
C {devices/ipin.sym} -2400 -165 0 0 {name=p136 lab=PHASE}
N -2400 -165 -2360 -165 {lab=PHASE}
C {devices/lab_pin.sym} -2360 -165 0 1 {name=l137 lab=PHASE}
C {devices/ipin.sym} -2400 -135 0 0 {name=p138 lab=COL0}
N -2400 -135 -2360 -135 {lab=COL0}
C {devices/lab_pin.sym} -2360 -135 0 1 {name=l139 lab=COL0}
C {devices/ipin.sym} -2400 -105 0 0 {name=p140 lab=COL1}
N -2400 -105 -2360 -105 {lab=COL1}
C {devices/lab_pin.sym} -2360 -105 0 1 {name=l141 lab=COL1}
C {devices/ipin.sym} -2400 -75 0 0 {name=p142 lab=ROW0}
N -2400 -75 -2360 -75 {lab=ROW0}
C {devices/lab_pin.sym} -2360 -75 0 1 {name=l143 lab=ROW0}
C {devices/ipin.sym} -2400 -45 0 0 {name=p144 lab=ROW1}
N -2400 -45 -2360 -45 {lab=ROW1}
C {devices/lab_pin.sym} -2360 -45 0 1 {name=l145 lab=ROW1}
C {devices/ipin.sym} -2400 -15 0 0 {name=p146 lab=ROW2}
N -2400 -15 -2360 -15 {lab=ROW2}
C {devices/lab_pin.sym} -2360 -15 0 1 {name=l147 lab=ROW2}
C {devices/ipin.sym} -2400 15 0 0 {name=p148 lab=ROW3}
N -2400 15 -2360 15 {lab=ROW3}
C {devices/lab_pin.sym} -2360 15 0 1 {name=l149 lab=ROW3}
C {devices/ipin.sym} -2400 45 0 0 {name=p150 lab=BLPB}
N -2400 45 -2360 45 {lab=BLPB}
C {devices/lab_pin.sym} -2360 45 0 1 {name=l151 lab=BLPB}
C {devices/ipin.sym} -2400 75 0 0 {name=p152 lab=WE}
N -2400 75 -2360 75 {lab=WE}
C {devices/lab_pin.sym} -2360 75 0 1 {name=l153 lab=WE}
C {devices/ipin.sym} -2400 105 0 0 {name=p154 lab=WDATA}
N -2400 105 -2360 105 {lab=WDATA}
C {devices/lab_pin.sym} -2360 105 0 1 {name=l155 lab=WDATA}
C {devices/ipin.sym} -2400 135 0 0 {name=p156 lab=WMASK}
N -2400 135 -2360 135 {lab=WMASK}
C {devices/lab_pin.sym} -2360 135 0 1 {name=l157 lab=WMASK}
C {devices/ipin.sym} -2400 165 0 0 {name=p158 lab=SAE}
N -2400 165 -2360 165 {lab=SAE}
C {devices/lab_pin.sym} -2360 165 0 1 {name=l159 lab=SAE}
C {devices/opin.sym} -2200 -165 0 0 {name=p160 lab=RDATA}
N -2200 -165 -2160 -165 {lab=RDATA}
C {devices/lab_pin.sym} -2160 -165 0 1 {name=l161 lab=RDATA}
C {devices/opin.sym} -2200 -135 0 0 {name=p162 lab=RMASK}
N -2200 -135 -2160 -135 {lab=RMASK}
C {devices/lab_pin.sym} -2160 -135 0 1 {name=l163 lab=RMASK}
C {devices/opin.sym} -2200 -105 0 0 {name=p164 lab=WL0_R0}
N -2200 -105 -2160 -105 {lab=WL0_R0}
C {devices/lab_pin.sym} -2160 -105 0 1 {name=l165 lab=WL0_R0}
C {devices/opin.sym} -2200 -75 0 0 {name=p166 lab=WL1_R0}
N -2200 -75 -2160 -75 {lab=WL1_R0}
C {devices/lab_pin.sym} -2160 -75 0 1 {name=l167 lab=WL1_R0}
C {devices/opin.sym} -2200 -45 0 0 {name=p168 lab=WL0_R1}
N -2200 -45 -2160 -45 {lab=WL0_R1}
C {devices/lab_pin.sym} -2160 -45 0 1 {name=l169 lab=WL0_R1}
C {devices/opin.sym} -2200 -15 0 0 {name=p170 lab=WL1_R1}
N -2200 -15 -2160 -15 {lab=WL1_R1}
C {devices/lab_pin.sym} -2160 -15 0 1 {name=l171 lab=WL1_R1}
C {devices/opin.sym} -2200 15 0 0 {name=p172 lab=WL0_R2}
N -2200 15 -2160 15 {lab=WL0_R2}
C {devices/lab_pin.sym} -2160 15 0 1 {name=l173 lab=WL0_R2}
C {devices/opin.sym} -2200 45 0 0 {name=p174 lab=WL1_R2}
N -2200 45 -2160 45 {lab=WL1_R2}
C {devices/lab_pin.sym} -2160 45 0 1 {name=l175 lab=WL1_R2}
C {devices/opin.sym} -2200 75 0 0 {name=p176 lab=WL0_R3}
N -2200 75 -2160 75 {lab=WL0_R3}
C {devices/lab_pin.sym} -2160 75 0 1 {name=l177 lab=WL0_R3}
C {devices/opin.sym} -2200 105 0 0 {name=p178 lab=WL1_R3}
N -2200 105 -2160 105 {lab=WL1_R3}
C {devices/lab_pin.sym} -2160 105 0 1 {name=l179 lab=WL1_R3}
C {devices/iopin.sym} -2200 135 0 0 {name=p180 lab=SL}
N -2200 135 -2160 135 {lab=SL}
C {devices/lab_pin.sym} -2160 135 0 1 {name=l181 lab=SL}
C {devices/iopin.sym} -2200 165 0 0 {name=p182 lab=SLB}
N -2200 165 -2160 165 {lab=SLB}
C {devices/lab_pin.sym} -2160 165 0 1 {name=l183 lab=SLB}
C {devices/iopin.sym} -2000 -165 0 0 {name=p184 lab=BLV}
N -2000 -165 -1960 -165 {lab=BLV}
C {devices/lab_pin.sym} -1960 -165 0 1 {name=l185 lab=BLV}
C {devices/iopin.sym} -2000 -135 0 0 {name=p186 lab=BLVB}
N -2000 -135 -1960 -135 {lab=BLVB}
C {devices/lab_pin.sym} -1960 -135 0 1 {name=l187 lab=BLVB}
C {devices/iopin.sym} -2000 -105 0 0 {name=p188 lab=BLM}
N -2000 -105 -1960 -105 {lab=BLM}
C {devices/lab_pin.sym} -1960 -105 0 1 {name=l189 lab=BLM}
C {devices/iopin.sym} -2000 -75 0 0 {name=p190 lab=BLMB}
N -2000 -75 -1960 -75 {lab=BLMB}
C {devices/lab_pin.sym} -1960 -75 0 1 {name=l191 lab=BLMB}
C {devices/ipin.sym} -2000 -45 0 0 {name=p192 lab=PCHB_R0}
N -2000 -45 -1960 -45 {lab=PCHB_R0}
C {devices/lab_pin.sym} -1960 -45 0 1 {name=l193 lab=PCHB_R0}
C {devices/iopin.sym} -2000 -15 0 0 {name=p194 lab=ML0L_R0}
N -2000 -15 -1960 -15 {lab=ML0L_R0}
C {devices/lab_pin.sym} -1960 -15 0 1 {name=l195 lab=ML0L_R0}
C {devices/iopin.sym} -2000 15 0 0 {name=p196 lab=ML0R_R0}
N -2000 15 -1960 15 {lab=ML0R_R0}
C {devices/lab_pin.sym} -1960 15 0 1 {name=l197 lab=ML0R_R0}
C {devices/iopin.sym} -2000 45 0 0 {name=p198 lab=ML1L_R0}
N -2000 45 -1960 45 {lab=ML1L_R0}
C {devices/lab_pin.sym} -1960 45 0 1 {name=l199 lab=ML1L_R0}
C {devices/iopin.sym} -2000 75 0 0 {name=p200 lab=ML1R_R0}
N -2000 75 -1960 75 {lab=ML1R_R0}
C {devices/lab_pin.sym} -1960 75 0 1 {name=l201 lab=ML1R_R0}
C {devices/ipin.sym} -2000 105 0 0 {name=p202 lab=PCHB_R1}
N -2000 105 -1960 105 {lab=PCHB_R1}
C {devices/lab_pin.sym} -1960 105 0 1 {name=l203 lab=PCHB_R1}
C {devices/iopin.sym} -2000 135 0 0 {name=p204 lab=ML0L_R1}
N -2000 135 -1960 135 {lab=ML0L_R1}
C {devices/lab_pin.sym} -1960 135 0 1 {name=l205 lab=ML0L_R1}
C {devices/iopin.sym} -2000 165 0 0 {name=p206 lab=ML0R_R1}
N -2000 165 -1960 165 {lab=ML0R_R1}
C {devices/lab_pin.sym} -1960 165 0 1 {name=l207 lab=ML0R_R1}
C {devices/iopin.sym} -1800 -165 0 0 {name=p208 lab=ML1L_R1}
N -1800 -165 -1760 -165 {lab=ML1L_R1}
C {devices/lab_pin.sym} -1760 -165 0 1 {name=l209 lab=ML1L_R1}
C {devices/iopin.sym} -1800 -135 0 0 {name=p210 lab=ML1R_R1}
N -1800 -135 -1760 -135 {lab=ML1R_R1}
C {devices/lab_pin.sym} -1760 -135 0 1 {name=l211 lab=ML1R_R1}
C {devices/ipin.sym} -1800 -105 0 0 {name=p212 lab=PCHB_R2}
N -1800 -105 -1760 -105 {lab=PCHB_R2}
C {devices/lab_pin.sym} -1760 -105 0 1 {name=l213 lab=PCHB_R2}
C {devices/iopin.sym} -1800 -75 0 0 {name=p214 lab=ML0L_R2}
N -1800 -75 -1760 -75 {lab=ML0L_R2}
C {devices/lab_pin.sym} -1760 -75 0 1 {name=l215 lab=ML0L_R2}
C {devices/iopin.sym} -1800 -45 0 0 {name=p216 lab=ML0R_R2}
N -1800 -45 -1760 -45 {lab=ML0R_R2}
C {devices/lab_pin.sym} -1760 -45 0 1 {name=l217 lab=ML0R_R2}
C {devices/iopin.sym} -1800 -15 0 0 {name=p218 lab=ML1L_R2}
N -1800 -15 -1760 -15 {lab=ML1L_R2}
C {devices/lab_pin.sym} -1760 -15 0 1 {name=l219 lab=ML1L_R2}
C {devices/iopin.sym} -1800 15 0 0 {name=p220 lab=ML1R_R2}
N -1800 15 -1760 15 {lab=ML1R_R2}
C {devices/lab_pin.sym} -1760 15 0 1 {name=l221 lab=ML1R_R2}
C {devices/ipin.sym} -1800 45 0 0 {name=p222 lab=PCHB_R3}
N -1800 45 -1760 45 {lab=PCHB_R3}
C {devices/lab_pin.sym} -1760 45 0 1 {name=l223 lab=PCHB_R3}
C {devices/iopin.sym} -1800 75 0 0 {name=p224 lab=ML0L_R3}
N -1800 75 -1760 75 {lab=ML0L_R3}
C {devices/lab_pin.sym} -1760 75 0 1 {name=l225 lab=ML0L_R3}
C {devices/iopin.sym} -1800 105 0 0 {name=p226 lab=ML0R_R3}
N -1800 105 -1760 105 {lab=ML0R_R3}
C {devices/lab_pin.sym} -1760 105 0 1 {name=l227 lab=ML0R_R3}
C {devices/iopin.sym} -1800 135 0 0 {name=p228 lab=ML1L_R3}
N -1800 135 -1760 135 {lab=ML1L_R3}
C {devices/lab_pin.sym} -1760 135 0 1 {name=l229 lab=ML1L_R3}
C {devices/iopin.sym} -1800 165 0 0 {name=p230 lab=ML1R_R3}
N -1800 165 -1760 165 {lab=ML1R_R3}
C {devices/lab_pin.sym} -1760 165 0 1 {name=l231 lab=ML1R_R3}
C {devices/ipin.sym} -1600 -165 0 0 {name=p232 lab=PCHB_R4}
N -1600 -165 -1560 -165 {lab=PCHB_R4}
C {devices/lab_pin.sym} -1560 -165 0 1 {name=l233 lab=PCHB_R4}
C {devices/iopin.sym} -1600 -135 0 0 {name=p234 lab=ML0L_R4}
N -1600 -135 -1560 -135 {lab=ML0L_R4}
C {devices/lab_pin.sym} -1560 -135 0 1 {name=l235 lab=ML0L_R4}
C {devices/iopin.sym} -1600 -105 0 0 {name=p236 lab=ML0R_R4}
N -1600 -105 -1560 -105 {lab=ML0R_R4}
C {devices/lab_pin.sym} -1560 -105 0 1 {name=l237 lab=ML0R_R4}
C {devices/iopin.sym} -1600 -75 0 0 {name=p238 lab=ML1L_R4}
N -1600 -75 -1560 -75 {lab=ML1L_R4}
C {devices/lab_pin.sym} -1560 -75 0 1 {name=l239 lab=ML1L_R4}
C {devices/iopin.sym} -1600 -45 0 0 {name=p240 lab=ML1R_R4}
N -1600 -45 -1560 -45 {lab=ML1R_R4}
C {devices/lab_pin.sym} -1560 -45 0 1 {name=l241 lab=ML1R_R4}
C {devices/ipin.sym} -1600 -15 0 0 {name=p242 lab=PCHB_R5}
N -1600 -15 -1560 -15 {lab=PCHB_R5}
C {devices/lab_pin.sym} -1560 -15 0 1 {name=l243 lab=PCHB_R5}
C {devices/iopin.sym} -1600 15 0 0 {name=p244 lab=ML0L_R5}
N -1600 15 -1560 15 {lab=ML0L_R5}
C {devices/lab_pin.sym} -1560 15 0 1 {name=l245 lab=ML0L_R5}
C {devices/iopin.sym} -1600 45 0 0 {name=p246 lab=ML0R_R5}
N -1600 45 -1560 45 {lab=ML0R_R5}
C {devices/lab_pin.sym} -1560 45 0 1 {name=l247 lab=ML0R_R5}
C {devices/iopin.sym} -1600 75 0 0 {name=p248 lab=ML1L_R5}
N -1600 75 -1560 75 {lab=ML1L_R5}
C {devices/lab_pin.sym} -1560 75 0 1 {name=l249 lab=ML1L_R5}
C {devices/iopin.sym} -1600 105 0 0 {name=p250 lab=ML1R_R5}
N -1600 105 -1560 105 {lab=ML1R_R5}
C {devices/lab_pin.sym} -1560 105 0 1 {name=l251 lab=ML1R_R5}
C {devices/iopin.sym} -1600 135 0 0 {name=p252 lab=VDD}
N -1600 135 -1560 135 {lab=VDD}
C {devices/lab_pin.sym} -1560 135 0 1 {name=l253 lab=VDD}
C {devices/iopin.sym} -1600 165 0 0 {name=p254 lab=VSS}
N -1600 165 -1560 165 {lab=VSS}
C {devices/lab_pin.sym} -1560 165 0 1 {name=l255 lab=VSS}
