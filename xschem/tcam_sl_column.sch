v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/sl_column.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_sl_driver.sym} 0 0 0 0 {name=xdriver}
C {tcam_nand_pair.sym} 0 -400 0 0 {name=xpair0}
C {tcam_nand_pair.sym} 0 -800 0 0 {name=xpair1}
C {tcam_nand_pair.sym} 0 -1200 0 0 {name=xpair2}
C {tcam_nand_pair.sym} 0 -1600 0 0 {name=xpair3}
C {tcam_nand_pair.sym} 0 -2000 0 0 {name=xpair4}
C {tcam_nand_pair.sym} 0 -2400 0 0 {name=xpair5}
C {tcam_nand_pair.sym} 0 -2800 0 0 {name=xpair6}
C {devices/lab_pin.sym} -140 0 0 0 {name=l1 lab=KEY}
C {devices/lab_pin.sym} -140 20 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 140 0 0 1 {name=l3 lab=SL}
C {devices/lab_pin.sym} 140 20 0 1 {name=l4 lab=SLB}
C {devices/lab_pin.sym} 0 60 3 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 60 3 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -100 -540 1 0 {name=l7 lab=SL}
C {devices/lab_pin.sym} -60 -540 1 0 {name=l8 lab=SLB}
C {devices/lab_pin.sym} -20 -540 1 0 {name=l9 lab=BLV}
C {devices/lab_pin.sym} 20 -540 1 0 {name=l10 lab=BLVB}
C {devices/lab_pin.sym} 60 -540 1 0 {name=l11 lab=BLM}
C {devices/lab_pin.sym} 100 -540 0 1 {name=l12 lab=BLMB}
C {devices/lab_pin.sym} -40 -260 3 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 40 -260 3 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l15 lab=WL0_R0}
C {devices/lab_pin.sym} -180 -460 0 0 {name=l16 lab=WL1_R0}
C {devices/lab_pin.sym} -180 -420 0 0 {name=l17 lab=PCHB_R0}
C {devices/lab_pin.sym} -180 -360 0 0 {name=l18 lab=ML0L_R0}
C {devices/lab_pin.sym} 180 -360 0 1 {name=l19 lab=ML0R_R0}
C {devices/lab_pin.sym} -180 -320 0 0 {name=l20 lab=ML1L_R0}
C {devices/lab_pin.sym} 180 -320 0 1 {name=l21 lab=ML1R_R0}
C {devices/lab_pin.sym} -100 -940 1 0 {name=l22 lab=SL}
C {devices/lab_pin.sym} -60 -940 1 0 {name=l23 lab=SLB}
C {devices/lab_pin.sym} -20 -940 1 0 {name=l24 lab=BLV}
C {devices/lab_pin.sym} 20 -940 1 0 {name=l25 lab=BLVB}
C {devices/lab_pin.sym} 60 -940 1 0 {name=l26 lab=BLM}
C {devices/lab_pin.sym} 100 -940 0 1 {name=l27 lab=BLMB}
C {devices/lab_pin.sym} -40 -660 3 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 40 -660 3 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} -180 -880 0 0 {name=l30 lab=WL0_R1}
C {devices/lab_pin.sym} -180 -860 0 0 {name=l31 lab=WL1_R1}
C {devices/lab_pin.sym} -180 -820 0 0 {name=l32 lab=PCHB_R1}
C {devices/lab_pin.sym} -180 -760 0 0 {name=l33 lab=ML0L_R1}
C {devices/lab_pin.sym} 180 -760 0 1 {name=l34 lab=ML0R_R1}
C {devices/lab_pin.sym} -180 -720 0 0 {name=l35 lab=ML1L_R1}
C {devices/lab_pin.sym} 180 -720 0 1 {name=l36 lab=ML1R_R1}
C {devices/lab_pin.sym} -100 -1340 1 0 {name=l37 lab=SL}
C {devices/lab_pin.sym} -60 -1340 1 0 {name=l38 lab=SLB}
C {devices/lab_pin.sym} -20 -1340 1 0 {name=l39 lab=BLV}
C {devices/lab_pin.sym} 20 -1340 1 0 {name=l40 lab=BLVB}
C {devices/lab_pin.sym} 60 -1340 1 0 {name=l41 lab=BLM}
C {devices/lab_pin.sym} 100 -1340 0 1 {name=l42 lab=BLMB}
C {devices/lab_pin.sym} -40 -1060 3 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 40 -1060 3 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} -180 -1280 0 0 {name=l45 lab=WL0_R2}
C {devices/lab_pin.sym} -180 -1260 0 0 {name=l46 lab=WL1_R2}
C {devices/lab_pin.sym} -180 -1220 0 0 {name=l47 lab=PCHB_R2}
C {devices/lab_pin.sym} -180 -1160 0 0 {name=l48 lab=ML0L_R2}
C {devices/lab_pin.sym} 180 -1160 0 1 {name=l49 lab=ML0R_R2}
C {devices/lab_pin.sym} -180 -1120 0 0 {name=l50 lab=ML1L_R2}
C {devices/lab_pin.sym} 180 -1120 0 1 {name=l51 lab=ML1R_R2}
C {devices/lab_pin.sym} -100 -1740 1 0 {name=l52 lab=SL}
C {devices/lab_pin.sym} -60 -1740 1 0 {name=l53 lab=SLB}
C {devices/lab_pin.sym} -20 -1740 1 0 {name=l54 lab=BLV}
C {devices/lab_pin.sym} 20 -1740 1 0 {name=l55 lab=BLVB}
C {devices/lab_pin.sym} 60 -1740 1 0 {name=l56 lab=BLM}
C {devices/lab_pin.sym} 100 -1740 0 1 {name=l57 lab=BLMB}
C {devices/lab_pin.sym} -40 -1460 3 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 40 -1460 3 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} -180 -1680 0 0 {name=l60 lab=WL0_R3}
C {devices/lab_pin.sym} -180 -1660 0 0 {name=l61 lab=WL1_R3}
C {devices/lab_pin.sym} -180 -1620 0 0 {name=l62 lab=PCHB_R3}
C {devices/lab_pin.sym} -180 -1560 0 0 {name=l63 lab=ML0L_R3}
C {devices/lab_pin.sym} 180 -1560 0 1 {name=l64 lab=ML0R_R3}
C {devices/lab_pin.sym} -180 -1520 0 0 {name=l65 lab=ML1L_R3}
C {devices/lab_pin.sym} 180 -1520 0 1 {name=l66 lab=ML1R_R3}
C {devices/lab_pin.sym} -100 -2140 1 0 {name=l67 lab=SL}
C {devices/lab_pin.sym} -60 -2140 1 0 {name=l68 lab=SLB}
C {devices/lab_pin.sym} -20 -2140 1 0 {name=l69 lab=BLV}
C {devices/lab_pin.sym} 20 -2140 1 0 {name=l70 lab=BLVB}
C {devices/lab_pin.sym} 60 -2140 1 0 {name=l71 lab=BLM}
C {devices/lab_pin.sym} 100 -2140 0 1 {name=l72 lab=BLMB}
C {devices/lab_pin.sym} -40 -1860 3 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 40 -1860 3 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -180 -2080 0 0 {name=l75 lab=WL0_R4}
C {devices/lab_pin.sym} -180 -2060 0 0 {name=l76 lab=WL1_R4}
C {devices/lab_pin.sym} -180 -2020 0 0 {name=l77 lab=PCHB_R4}
C {devices/lab_pin.sym} -180 -1960 0 0 {name=l78 lab=ML0L_R4}
C {devices/lab_pin.sym} 180 -1960 0 1 {name=l79 lab=ML0R_R4}
C {devices/lab_pin.sym} -180 -1920 0 0 {name=l80 lab=ML1L_R4}
C {devices/lab_pin.sym} 180 -1920 0 1 {name=l81 lab=ML1R_R4}
C {devices/lab_pin.sym} -100 -2540 1 0 {name=l82 lab=SL}
C {devices/lab_pin.sym} -60 -2540 1 0 {name=l83 lab=SLB}
C {devices/lab_pin.sym} -20 -2540 1 0 {name=l84 lab=BLV}
C {devices/lab_pin.sym} 20 -2540 1 0 {name=l85 lab=BLVB}
C {devices/lab_pin.sym} 60 -2540 1 0 {name=l86 lab=BLM}
C {devices/lab_pin.sym} 100 -2540 0 1 {name=l87 lab=BLMB}
C {devices/lab_pin.sym} -40 -2260 3 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 40 -2260 3 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} -180 -2480 0 0 {name=l90 lab=WL0_R5}
C {devices/lab_pin.sym} -180 -2460 0 0 {name=l91 lab=WL1_R5}
C {devices/lab_pin.sym} -180 -2420 0 0 {name=l92 lab=PCHB_R5}
C {devices/lab_pin.sym} -180 -2360 0 0 {name=l93 lab=ML0L_R5}
C {devices/lab_pin.sym} 180 -2360 0 1 {name=l94 lab=ML0R_R5}
C {devices/lab_pin.sym} -180 -2320 0 0 {name=l95 lab=ML1L_R5}
C {devices/lab_pin.sym} 180 -2320 0 1 {name=l96 lab=ML1R_R5}
C {devices/lab_pin.sym} -100 -2940 1 0 {name=l97 lab=SL}
C {devices/lab_pin.sym} -60 -2940 1 0 {name=l98 lab=SLB}
C {devices/lab_pin.sym} -20 -2940 1 0 {name=l99 lab=BLV}
C {devices/lab_pin.sym} 20 -2940 1 0 {name=l100 lab=BLVB}
C {devices/lab_pin.sym} 60 -2940 1 0 {name=l101 lab=BLM}
C {devices/lab_pin.sym} 100 -2940 0 1 {name=l102 lab=BLMB}
C {devices/lab_pin.sym} -40 -2660 3 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 40 -2660 3 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} -180 -2880 0 0 {name=l105 lab=WL0_R6}
C {devices/lab_pin.sym} -180 -2860 0 0 {name=l106 lab=WL1_R6}
C {devices/lab_pin.sym} -180 -2820 0 0 {name=l107 lab=PCHB_R6}
C {devices/lab_pin.sym} -180 -2760 0 0 {name=l108 lab=ML0L_R6}
C {devices/lab_pin.sym} 180 -2760 0 1 {name=l109 lab=ML0R_R6}
C {devices/lab_pin.sym} -180 -2720 0 0 {name=l110 lab=ML1L_R6}
C {devices/lab_pin.sym} 180 -2720 0 1 {name=l111 lab=ML1R_R6}
C {devices/ipin.sym} -1400 -165 0 0 {name=p112 lab=KEY}
N -1400 -165 -1360 -165 {lab=KEY}
C {devices/lab_pin.sym} -1360 -165 0 1 {name=l113 lab=KEY}
C {devices/ipin.sym} -1400 -135 0 0 {name=p114 lab=EN}
N -1400 -135 -1360 -135 {lab=EN}
C {devices/lab_pin.sym} -1360 -135 0 1 {name=l115 lab=EN}
C {devices/opin.sym} -1400 -105 0 0 {name=p116 lab=SL}
N -1400 -105 -1360 -105 {lab=SL}
C {devices/lab_pin.sym} -1360 -105 0 1 {name=l117 lab=SL}
C {devices/opin.sym} -1400 -75 0 0 {name=p118 lab=SLB}
N -1400 -75 -1360 -75 {lab=SLB}
C {devices/lab_pin.sym} -1360 -75 0 1 {name=l119 lab=SLB}
C {devices/iopin.sym} -1400 -45 0 0 {name=p120 lab=BLV}
N -1400 -45 -1360 -45 {lab=BLV}
C {devices/lab_pin.sym} -1360 -45 0 1 {name=l121 lab=BLV}
C {devices/iopin.sym} -1400 -15 0 0 {name=p122 lab=BLVB}
N -1400 -15 -1360 -15 {lab=BLVB}
C {devices/lab_pin.sym} -1360 -15 0 1 {name=l123 lab=BLVB}
C {devices/iopin.sym} -1400 15 0 0 {name=p124 lab=BLM}
N -1400 15 -1360 15 {lab=BLM}
C {devices/lab_pin.sym} -1360 15 0 1 {name=l125 lab=BLM}
C {devices/iopin.sym} -1400 45 0 0 {name=p126 lab=BLMB}
N -1400 45 -1360 45 {lab=BLMB}
C {devices/lab_pin.sym} -1360 45 0 1 {name=l127 lab=BLMB}
C {devices/ipin.sym} -1400 75 0 0 {name=p128 lab=WL0_R0}
N -1400 75 -1360 75 {lab=WL0_R0}
C {devices/lab_pin.sym} -1360 75 0 1 {name=l129 lab=WL0_R0}
C {devices/ipin.sym} -1400 105 0 0 {name=p130 lab=WL1_R0}
N -1400 105 -1360 105 {lab=WL1_R0}
C {devices/lab_pin.sym} -1360 105 0 1 {name=l131 lab=WL1_R0}
C {devices/ipin.sym} -1400 135 0 0 {name=p132 lab=PCHB_R0}
N -1400 135 -1360 135 {lab=PCHB_R0}
C {devices/lab_pin.sym} -1360 135 0 1 {name=l133 lab=PCHB_R0}
C {devices/iopin.sym} -1400 165 0 0 {name=p134 lab=ML0L_R0}
N -1400 165 -1360 165 {lab=ML0L_R0}
C {devices/lab_pin.sym} -1360 165 0 1 {name=l135 lab=ML0L_R0}
C {devices/iopin.sym} -1200 -165 0 0 {name=p136 lab=ML0R_R0}
N -1200 -165 -1160 -165 {lab=ML0R_R0}
C {devices/lab_pin.sym} -1160 -165 0 1 {name=l137 lab=ML0R_R0}
C {devices/iopin.sym} -1200 -135 0 0 {name=p138 lab=ML1L_R0}
N -1200 -135 -1160 -135 {lab=ML1L_R0}
C {devices/lab_pin.sym} -1160 -135 0 1 {name=l139 lab=ML1L_R0}
C {devices/iopin.sym} -1200 -105 0 0 {name=p140 lab=ML1R_R0}
N -1200 -105 -1160 -105 {lab=ML1R_R0}
C {devices/lab_pin.sym} -1160 -105 0 1 {name=l141 lab=ML1R_R0}
C {devices/ipin.sym} -1200 -75 0 0 {name=p142 lab=WL0_R1}
N -1200 -75 -1160 -75 {lab=WL0_R1}
C {devices/lab_pin.sym} -1160 -75 0 1 {name=l143 lab=WL0_R1}
C {devices/ipin.sym} -1200 -45 0 0 {name=p144 lab=WL1_R1}
N -1200 -45 -1160 -45 {lab=WL1_R1}
C {devices/lab_pin.sym} -1160 -45 0 1 {name=l145 lab=WL1_R1}
C {devices/ipin.sym} -1200 -15 0 0 {name=p146 lab=PCHB_R1}
N -1200 -15 -1160 -15 {lab=PCHB_R1}
C {devices/lab_pin.sym} -1160 -15 0 1 {name=l147 lab=PCHB_R1}
C {devices/iopin.sym} -1200 15 0 0 {name=p148 lab=ML0L_R1}
N -1200 15 -1160 15 {lab=ML0L_R1}
C {devices/lab_pin.sym} -1160 15 0 1 {name=l149 lab=ML0L_R1}
C {devices/iopin.sym} -1200 45 0 0 {name=p150 lab=ML0R_R1}
N -1200 45 -1160 45 {lab=ML0R_R1}
C {devices/lab_pin.sym} -1160 45 0 1 {name=l151 lab=ML0R_R1}
C {devices/iopin.sym} -1200 75 0 0 {name=p152 lab=ML1L_R1}
N -1200 75 -1160 75 {lab=ML1L_R1}
C {devices/lab_pin.sym} -1160 75 0 1 {name=l153 lab=ML1L_R1}
C {devices/iopin.sym} -1200 105 0 0 {name=p154 lab=ML1R_R1}
N -1200 105 -1160 105 {lab=ML1R_R1}
C {devices/lab_pin.sym} -1160 105 0 1 {name=l155 lab=ML1R_R1}
C {devices/ipin.sym} -1200 135 0 0 {name=p156 lab=WL0_R2}
N -1200 135 -1160 135 {lab=WL0_R2}
C {devices/lab_pin.sym} -1160 135 0 1 {name=l157 lab=WL0_R2}
C {devices/ipin.sym} -1200 165 0 0 {name=p158 lab=WL1_R2}
N -1200 165 -1160 165 {lab=WL1_R2}
C {devices/lab_pin.sym} -1160 165 0 1 {name=l159 lab=WL1_R2}
C {devices/ipin.sym} -1000 -165 0 0 {name=p160 lab=PCHB_R2}
N -1000 -165 -960 -165 {lab=PCHB_R2}
C {devices/lab_pin.sym} -960 -165 0 1 {name=l161 lab=PCHB_R2}
C {devices/iopin.sym} -1000 -135 0 0 {name=p162 lab=ML0L_R2}
N -1000 -135 -960 -135 {lab=ML0L_R2}
C {devices/lab_pin.sym} -960 -135 0 1 {name=l163 lab=ML0L_R2}
C {devices/iopin.sym} -1000 -105 0 0 {name=p164 lab=ML0R_R2}
N -1000 -105 -960 -105 {lab=ML0R_R2}
C {devices/lab_pin.sym} -960 -105 0 1 {name=l165 lab=ML0R_R2}
C {devices/iopin.sym} -1000 -75 0 0 {name=p166 lab=ML1L_R2}
N -1000 -75 -960 -75 {lab=ML1L_R2}
C {devices/lab_pin.sym} -960 -75 0 1 {name=l167 lab=ML1L_R2}
C {devices/iopin.sym} -1000 -45 0 0 {name=p168 lab=ML1R_R2}
N -1000 -45 -960 -45 {lab=ML1R_R2}
C {devices/lab_pin.sym} -960 -45 0 1 {name=l169 lab=ML1R_R2}
C {devices/ipin.sym} -1000 -15 0 0 {name=p170 lab=WL0_R3}
N -1000 -15 -960 -15 {lab=WL0_R3}
C {devices/lab_pin.sym} -960 -15 0 1 {name=l171 lab=WL0_R3}
C {devices/ipin.sym} -1000 15 0 0 {name=p172 lab=WL1_R3}
N -1000 15 -960 15 {lab=WL1_R3}
C {devices/lab_pin.sym} -960 15 0 1 {name=l173 lab=WL1_R3}
C {devices/ipin.sym} -1000 45 0 0 {name=p174 lab=PCHB_R3}
N -1000 45 -960 45 {lab=PCHB_R3}
C {devices/lab_pin.sym} -960 45 0 1 {name=l175 lab=PCHB_R3}
C {devices/iopin.sym} -1000 75 0 0 {name=p176 lab=ML0L_R3}
N -1000 75 -960 75 {lab=ML0L_R3}
C {devices/lab_pin.sym} -960 75 0 1 {name=l177 lab=ML0L_R3}
C {devices/iopin.sym} -1000 105 0 0 {name=p178 lab=ML0R_R3}
N -1000 105 -960 105 {lab=ML0R_R3}
C {devices/lab_pin.sym} -960 105 0 1 {name=l179 lab=ML0R_R3}
C {devices/iopin.sym} -1000 135 0 0 {name=p180 lab=ML1L_R3}
N -1000 135 -960 135 {lab=ML1L_R3}
C {devices/lab_pin.sym} -960 135 0 1 {name=l181 lab=ML1L_R3}
C {devices/iopin.sym} -1000 165 0 0 {name=p182 lab=ML1R_R3}
N -1000 165 -960 165 {lab=ML1R_R3}
C {devices/lab_pin.sym} -960 165 0 1 {name=l183 lab=ML1R_R3}
C {devices/ipin.sym} -800 -165 0 0 {name=p184 lab=WL0_R4}
N -800 -165 -760 -165 {lab=WL0_R4}
C {devices/lab_pin.sym} -760 -165 0 1 {name=l185 lab=WL0_R4}
C {devices/ipin.sym} -800 -135 0 0 {name=p186 lab=WL1_R4}
N -800 -135 -760 -135 {lab=WL1_R4}
C {devices/lab_pin.sym} -760 -135 0 1 {name=l187 lab=WL1_R4}
C {devices/ipin.sym} -800 -105 0 0 {name=p188 lab=PCHB_R4}
N -800 -105 -760 -105 {lab=PCHB_R4}
C {devices/lab_pin.sym} -760 -105 0 1 {name=l189 lab=PCHB_R4}
C {devices/iopin.sym} -800 -75 0 0 {name=p190 lab=ML0L_R4}
N -800 -75 -760 -75 {lab=ML0L_R4}
C {devices/lab_pin.sym} -760 -75 0 1 {name=l191 lab=ML0L_R4}
C {devices/iopin.sym} -800 -45 0 0 {name=p192 lab=ML0R_R4}
N -800 -45 -760 -45 {lab=ML0R_R4}
C {devices/lab_pin.sym} -760 -45 0 1 {name=l193 lab=ML0R_R4}
C {devices/iopin.sym} -800 -15 0 0 {name=p194 lab=ML1L_R4}
N -800 -15 -760 -15 {lab=ML1L_R4}
C {devices/lab_pin.sym} -760 -15 0 1 {name=l195 lab=ML1L_R4}
C {devices/iopin.sym} -800 15 0 0 {name=p196 lab=ML1R_R4}
N -800 15 -760 15 {lab=ML1R_R4}
C {devices/lab_pin.sym} -760 15 0 1 {name=l197 lab=ML1R_R4}
C {devices/ipin.sym} -800 45 0 0 {name=p198 lab=WL0_R5}
N -800 45 -760 45 {lab=WL0_R5}
C {devices/lab_pin.sym} -760 45 0 1 {name=l199 lab=WL0_R5}
C {devices/ipin.sym} -800 75 0 0 {name=p200 lab=WL1_R5}
N -800 75 -760 75 {lab=WL1_R5}
C {devices/lab_pin.sym} -760 75 0 1 {name=l201 lab=WL1_R5}
C {devices/ipin.sym} -800 105 0 0 {name=p202 lab=PCHB_R5}
N -800 105 -760 105 {lab=PCHB_R5}
C {devices/lab_pin.sym} -760 105 0 1 {name=l203 lab=PCHB_R5}
C {devices/iopin.sym} -800 135 0 0 {name=p204 lab=ML0L_R5}
N -800 135 -760 135 {lab=ML0L_R5}
C {devices/lab_pin.sym} -760 135 0 1 {name=l205 lab=ML0L_R5}
C {devices/iopin.sym} -800 165 0 0 {name=p206 lab=ML0R_R5}
N -800 165 -760 165 {lab=ML0R_R5}
C {devices/lab_pin.sym} -760 165 0 1 {name=l207 lab=ML0R_R5}
C {devices/iopin.sym} -600 -165 0 0 {name=p208 lab=ML1L_R5}
N -600 -165 -560 -165 {lab=ML1L_R5}
C {devices/lab_pin.sym} -560 -165 0 1 {name=l209 lab=ML1L_R5}
C {devices/iopin.sym} -600 -135 0 0 {name=p210 lab=ML1R_R5}
N -600 -135 -560 -135 {lab=ML1R_R5}
C {devices/lab_pin.sym} -560 -135 0 1 {name=l211 lab=ML1R_R5}
C {devices/ipin.sym} -600 -105 0 0 {name=p212 lab=WL0_R6}
N -600 -105 -560 -105 {lab=WL0_R6}
C {devices/lab_pin.sym} -560 -105 0 1 {name=l213 lab=WL0_R6}
C {devices/ipin.sym} -600 -75 0 0 {name=p214 lab=WL1_R6}
N -600 -75 -560 -75 {lab=WL1_R6}
C {devices/lab_pin.sym} -560 -75 0 1 {name=l215 lab=WL1_R6}
C {devices/ipin.sym} -600 -45 0 0 {name=p216 lab=PCHB_R6}
N -600 -45 -560 -45 {lab=PCHB_R6}
C {devices/lab_pin.sym} -560 -45 0 1 {name=l217 lab=PCHB_R6}
C {devices/iopin.sym} -600 -15 0 0 {name=p218 lab=ML0L_R6}
N -600 -15 -560 -15 {lab=ML0L_R6}
C {devices/lab_pin.sym} -560 -15 0 1 {name=l219 lab=ML0L_R6}
C {devices/iopin.sym} -600 15 0 0 {name=p220 lab=ML0R_R6}
N -600 15 -560 15 {lab=ML0R_R6}
C {devices/lab_pin.sym} -560 15 0 1 {name=l221 lab=ML0R_R6}
C {devices/iopin.sym} -600 45 0 0 {name=p222 lab=ML1L_R6}
N -600 45 -560 45 {lab=ML1L_R6}
C {devices/lab_pin.sym} -560 45 0 1 {name=l223 lab=ML1L_R6}
C {devices/iopin.sym} -600 75 0 0 {name=p224 lab=ML1R_R6}
N -600 75 -560 75 {lab=ML1R_R6}
C {devices/lab_pin.sym} -560 75 0 1 {name=l225 lab=ML1R_R6}
C {devices/iopin.sym} -600 105 0 0 {name=p226 lab=VDD}
N -600 105 -560 105 {lab=VDD}
C {devices/lab_pin.sym} -560 105 0 1 {name=l227 lab=VDD}
C {devices/iopin.sym} -600 135 0 0 {name=p228 lab=VSS}
N -600 135 -560 135 {lab=VSS}
C {devices/lab_pin.sym} -560 135 0 1 {name=l229 lab=VSS}
