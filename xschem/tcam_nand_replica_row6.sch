v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam.sheets.row; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_starter.sym} 100 0 0 0 {name=xsa}
C {tcam_nand_replica.sym} 620 0 0 0 {name=xa0}
C {tcam_nand_replica.sym} 1220 0 0 0 {name=xa1}
C {tcam_nand_replica.sym} 1820 0 0 0 {name=xa2}
C {tcam_repeater.sym} 2340 0 0 0 {name=xra}
C {tcam_nand_replica.sym} 2860 0 0 0 {name=xa3}
C {tcam_nand_replica.sym} 3460 0 0 0 {name=xa4}
C {tcam_nand_replica.sym} 4060 0 0 0 {name=xa5}
C {tcam_partial_match.sym} 4580 0 0 0 {name=xpm}
C {tcam_main_match.sym} 5020 0 0 0 {name=xmm}
C {tcam_nand_replica.sym} 5540 0 0 1 {name=xb5}
C {tcam_nand_replica.sym} 6140 0 0 1 {name=xb4}
C {tcam_nand_replica.sym} 6740 0 0 1 {name=xb3}
C {tcam_repeater.sym} 7260 0 0 1 {name=xrb}
C {tcam_nand_replica.sym} 7780 0 0 1 {name=xb2}
C {tcam_nand_replica.sym} 8380 0 0 1 {name=xb1}
C {tcam_nand_replica.sym} 8980 0 0 1 {name=xb0}
C {tcam_starter.sym} 9500 0 0 1 {name=xsb}
N 200 0 230 0 {lab=ML0A0}
N 230 0 230 40 {lab=ML0A0}
N 230 40 440 40 {lab=ML0A0}
C {devices/lab_wire.sym} 230 0 0 0 {name=l1 lab=ML0A0}
N 200 20 260 20 {lab=ML1A0}
N 260 20 260 80 {lab=ML1A0}
N 260 80 440 80 {lab=ML1A0}
C {devices/lab_wire.sym} 260 20 0 0 {name=l2 lab=ML1A0}
N 800 40 1040 40 {lab=ML0A1}
C {devices/lab_wire.sym} 830 40 0 0 {name=l3 lab=ML0A1}
N 800 80 1040 80 {lab=ML1A1}
C {devices/lab_wire.sym} 860 80 0 0 {name=l4 lab=ML1A1}
N 1400 40 1640 40 {lab=ML0A2}
C {devices/lab_wire.sym} 1430 40 0 0 {name=l5 lab=ML0A2}
N 1400 80 1640 80 {lab=ML1A2}
C {devices/lab_wire.sym} 1460 80 0 0 {name=l6 lab=ML1A2}
N 2000 40 2030 40 {lab=ML0A3}
N 2030 40 2030 0 {lab=ML0A3}
N 2030 0 2240 0 {lab=ML0A3}
C {devices/lab_wire.sym} 2030 40 0 0 {name=l7 lab=ML0A3}
N 2000 80 2060 80 {lab=ML1A3}
N 2060 80 2060 20 {lab=ML1A3}
N 2060 20 2240 20 {lab=ML1A3}
C {devices/lab_wire.sym} 2060 80 0 0 {name=l8 lab=ML1A3}
N 2440 0 2470 0 {lab=ML0AR}
N 2470 0 2470 40 {lab=ML0AR}
N 2470 40 2680 40 {lab=ML0AR}
C {devices/lab_wire.sym} 2470 0 0 0 {name=l9 lab=ML0AR}
N 2440 20 2500 20 {lab=ML1AR}
N 2500 20 2500 80 {lab=ML1AR}
N 2500 80 2680 80 {lab=ML1AR}
C {devices/lab_wire.sym} 2500 20 0 0 {name=l10 lab=ML1AR}
N 3040 40 3280 40 {lab=ML0A4}
C {devices/lab_wire.sym} 3070 40 0 0 {name=l11 lab=ML0A4}
N 3040 80 3280 80 {lab=ML1A4}
C {devices/lab_wire.sym} 3100 80 0 0 {name=l12 lab=ML1A4}
N 3640 40 3880 40 {lab=ML0A5}
C {devices/lab_wire.sym} 3670 40 0 0 {name=l13 lab=ML0A5}
N 3640 80 3880 80 {lab=ML1A5}
C {devices/lab_wire.sym} 3700 80 0 0 {name=l14 lab=ML1A5}
N 4240 40 4270 40 {lab=ML0A6}
N 4270 40 4270 0 {lab=ML0A6}
N 4270 0 4480 0 {lab=ML0A6}
C {devices/lab_wire.sym} 4270 40 0 0 {name=l15 lab=ML0A6}
N 4240 80 4300 80 {lab=ML1A6}
N 4300 80 4300 20 {lab=ML1A6}
N 4300 20 4480 20 {lab=ML1A6}
C {devices/lab_wire.sym} 4300 80 0 0 {name=l16 lab=ML1A6}
N 5120 -20 5150 -20 {lab=ML0B6}
N 5150 -20 5150 40 {lab=ML0B6}
N 5150 40 5360 40 {lab=ML0B6}
C {devices/lab_wire.sym} 5150 -20 0 0 {name=l17 lab=ML0B6}
N 5120 0 5180 0 {lab=ML1B6}
N 5180 0 5180 80 {lab=ML1B6}
N 5180 80 5360 80 {lab=ML1B6}
C {devices/lab_wire.sym} 5180 0 0 0 {name=l18 lab=ML1B6}
N 5720 40 5960 40 {lab=ML0B5}
C {devices/lab_wire.sym} 5750 40 0 0 {name=l19 lab=ML0B5}
N 5720 80 5960 80 {lab=ML1B5}
C {devices/lab_wire.sym} 5780 80 0 0 {name=l20 lab=ML1B5}
N 6320 40 6560 40 {lab=ML0B4}
C {devices/lab_wire.sym} 6350 40 0 0 {name=l21 lab=ML0B4}
N 6320 80 6560 80 {lab=ML1B4}
C {devices/lab_wire.sym} 6380 80 0 0 {name=l22 lab=ML1B4}
N 6920 40 6950 40 {lab=ML0BR}
N 6950 40 6950 0 {lab=ML0BR}
N 6950 0 7160 0 {lab=ML0BR}
C {devices/lab_wire.sym} 6950 40 0 0 {name=l23 lab=ML0BR}
N 6920 80 6980 80 {lab=ML1BR}
N 6980 80 6980 20 {lab=ML1BR}
N 6980 20 7160 20 {lab=ML1BR}
C {devices/lab_wire.sym} 6980 80 0 0 {name=l24 lab=ML1BR}
N 7360 0 7390 0 {lab=ML0B3}
N 7390 0 7390 40 {lab=ML0B3}
N 7390 40 7600 40 {lab=ML0B3}
C {devices/lab_wire.sym} 7390 0 0 0 {name=l25 lab=ML0B3}
N 7360 20 7420 20 {lab=ML1B3}
N 7420 20 7420 80 {lab=ML1B3}
N 7420 80 7600 80 {lab=ML1B3}
C {devices/lab_wire.sym} 7420 20 0 0 {name=l26 lab=ML1B3}
N 7960 40 8200 40 {lab=ML0B2}
C {devices/lab_wire.sym} 7990 40 0 0 {name=l27 lab=ML0B2}
N 7960 80 8200 80 {lab=ML1B2}
C {devices/lab_wire.sym} 8020 80 0 0 {name=l28 lab=ML1B2}
N 8560 40 8800 40 {lab=ML0B1}
C {devices/lab_wire.sym} 8590 40 0 0 {name=l29 lab=ML0B1}
N 8560 80 8800 80 {lab=ML1B1}
C {devices/lab_wire.sym} 8620 80 0 0 {name=l30 lab=ML1B1}
N 9160 40 9190 40 {lab=ML0B0}
N 9190 40 9190 0 {lab=ML0B0}
N 9190 0 9400 0 {lab=ML0B0}
C {devices/lab_wire.sym} 9190 40 0 0 {name=l31 lab=ML0B0}
N 9160 80 9220 80 {lab=ML1B0}
N 9220 80 9220 20 {lab=ML1B0}
N 9220 20 9400 20 {lab=ML1B0}
C {devices/lab_wire.sym} 9220 80 0 0 {name=l32 lab=ML1B0}
N 4680 -20 4690 -20 {lab=ML0B6}
N 4690 -20 4690 -290 {lab=ML0B6}
N 4690 -290 5150 -290 {lab=ML0B6}
N 5150 -290 5150 -20 {lab=ML0B6}
N 4680 0 4700 0 {lab=ML1B6}
N 4700 0 4700 -320 {lab=ML1B6}
N 4700 -320 5180 -320 {lab=ML1B6}
N 5180 -320 5180 0 {lab=ML1B6}
C {devices/lab_pin.sym} 0 0 0 0 {name=l33 lab=EVAL}
C {devices/lab_pin.sym} 0 20 0 0 {name=l34 lab=PCHB}
C {devices/lab_pin.sym} 100 60 3 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 120 60 3 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l37 lab=WL0}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l38 lab=WL1}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l39 lab=PCHB}
C {devices/lab_pin.sym} 580 140 3 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 660 140 3 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 520 -140 1 0 {name=l42 lab=SL_B0}
C {devices/lab_pin.sym} 560 -140 1 0 {name=l43 lab=SLB_B0}
C {devices/lab_pin.sym} 600 -140 1 0 {name=l44 lab=BLV_B0}
C {devices/lab_pin.sym} 640 -140 1 0 {name=l45 lab=BLVB_B0}
C {devices/lab_pin.sym} 680 -140 1 0 {name=l46 lab=BLM_B0}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l47 lab=BLMB_B0}
C {devices/lab_pin.sym} 1040 -80 0 0 {name=l48 lab=WL0}
C {devices/lab_pin.sym} 1040 -60 0 0 {name=l49 lab=WL1}
C {devices/lab_pin.sym} 1040 -20 0 0 {name=l50 lab=PCHB}
C {devices/lab_pin.sym} 1180 140 3 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1260 140 3 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1120 -140 1 0 {name=l53 lab=SL_B1}
C {devices/lab_pin.sym} 1160 -140 1 0 {name=l54 lab=SLB_B1}
C {devices/lab_pin.sym} 1200 -140 1 0 {name=l55 lab=BLV_B1}
C {devices/lab_pin.sym} 1240 -140 1 0 {name=l56 lab=BLVB_B1}
C {devices/lab_pin.sym} 1280 -140 1 0 {name=l57 lab=BLM_B1}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=l58 lab=BLMB_B1}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l59 lab=WL0}
C {devices/lab_pin.sym} 1640 -60 0 0 {name=l60 lab=WL1}
C {devices/lab_pin.sym} 1640 -20 0 0 {name=l61 lab=PCHB}
C {devices/lab_pin.sym} 1780 140 3 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1860 140 3 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1720 -140 1 0 {name=l64 lab=SL_B2}
C {devices/lab_pin.sym} 1760 -140 1 0 {name=l65 lab=SLB_B2}
C {devices/lab_pin.sym} 1800 -140 1 0 {name=l66 lab=BLV_B2}
C {devices/lab_pin.sym} 1840 -140 1 0 {name=l67 lab=BLVB_B2}
C {devices/lab_pin.sym} 1880 -140 1 0 {name=l68 lab=BLM_B2}
C {devices/lab_pin.sym} 1920 -140 0 1 {name=l69 lab=BLMB_B2}
C {devices/lab_pin.sym} 2240 -20 0 0 {name=l70 lab=PCHB}
C {devices/lab_pin.sym} 2340 80 3 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2360 80 3 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 2680 -80 0 0 {name=l73 lab=WL0}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l74 lab=WL1}
C {devices/lab_pin.sym} 2680 -20 0 0 {name=l75 lab=PCHB}
C {devices/lab_pin.sym} 2820 140 3 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 2900 140 3 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2760 -140 1 0 {name=l78 lab=SL_B3}
C {devices/lab_pin.sym} 2800 -140 1 0 {name=l79 lab=SLB_B3}
C {devices/lab_pin.sym} 2840 -140 1 0 {name=l80 lab=BLV_B3}
C {devices/lab_pin.sym} 2880 -140 1 0 {name=l81 lab=BLVB_B3}
C {devices/lab_pin.sym} 2920 -140 1 0 {name=l82 lab=BLM_B3}
C {devices/lab_pin.sym} 2960 -140 0 1 {name=l83 lab=BLMB_B3}
C {devices/lab_pin.sym} 3280 -80 0 0 {name=l84 lab=WL0}
C {devices/lab_pin.sym} 3280 -60 0 0 {name=l85 lab=WL1}
C {devices/lab_pin.sym} 3280 -20 0 0 {name=l86 lab=PCHB}
C {devices/lab_pin.sym} 3420 140 3 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 3500 140 3 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 3360 -140 1 0 {name=l89 lab=SL_B4}
C {devices/lab_pin.sym} 3400 -140 1 0 {name=l90 lab=SLB_B4}
C {devices/lab_pin.sym} 3440 -140 1 0 {name=l91 lab=BLV_B4}
C {devices/lab_pin.sym} 3480 -140 1 0 {name=l92 lab=BLVB_B4}
C {devices/lab_pin.sym} 3520 -140 1 0 {name=l93 lab=BLM_B4}
C {devices/lab_pin.sym} 3560 -140 0 1 {name=l94 lab=BLMB_B4}
C {devices/lab_pin.sym} 3880 -80 0 0 {name=l95 lab=WL0}
C {devices/lab_pin.sym} 3880 -60 0 0 {name=l96 lab=WL1}
C {devices/lab_pin.sym} 3880 -20 0 0 {name=l97 lab=PCHB}
C {devices/lab_pin.sym} 4020 140 3 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 4100 140 3 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 3960 -140 1 0 {name=l100 lab=SL_B5}
C {devices/lab_pin.sym} 4000 -140 1 0 {name=l101 lab=SLB_B5}
C {devices/lab_pin.sym} 4040 -140 1 0 {name=l102 lab=BLV_B5}
C {devices/lab_pin.sym} 4080 -140 1 0 {name=l103 lab=BLVB_B5}
C {devices/lab_pin.sym} 4120 -140 1 0 {name=l104 lab=BLM_B5}
C {devices/lab_pin.sym} 4160 -140 0 1 {name=l105 lab=BLMB_B5}
C {devices/lab_pin.sym} 4480 -20 0 0 {name=l106 lab=PCHB}
C {devices/lab_pin.sym} 4680 20 0 1 {name=l107 lab=P0}
C {devices/lab_pin.sym} 4680 40 0 1 {name=l108 lab=P1}
C {devices/lab_pin.sym} 4580 80 3 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 4600 80 3 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 4920 -20 0 0 {name=l111 lab=P0}
C {devices/lab_pin.sym} 4920 0 0 0 {name=l112 lab=P1}
C {devices/lab_pin.sym} 4920 20 0 0 {name=l113 lab=STB2}
C {devices/lab_pin.sym} 4920 40 0 0 {name=l114 lab=CLR}
C {devices/lab_pin.sym} 5120 20 0 1 {name=l115 lab=MLOUT0}
C {devices/lab_pin.sym} 5120 40 0 1 {name=l116 lab=MLOUT1}
C {devices/lab_pin.sym} 5020 80 3 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 5040 80 3 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 5720 -80 0 1 {name=l119 lab=WL0}
C {devices/lab_pin.sym} 5720 -60 0 1 {name=l120 lab=WL1}
C {devices/lab_pin.sym} 5720 -20 0 1 {name=l121 lab=PCHB}
C {devices/lab_pin.sym} 5580 140 3 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 5500 140 3 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 5640 -140 1 0 {name=l124 lab=SL_B11}
C {devices/lab_pin.sym} 5600 -140 1 0 {name=l125 lab=SLB_B11}
C {devices/lab_pin.sym} 5560 -140 1 0 {name=l126 lab=BLV_B11}
C {devices/lab_pin.sym} 5520 -140 1 0 {name=l127 lab=BLVB_B11}
C {devices/lab_pin.sym} 5480 -140 1 0 {name=l128 lab=BLM_B11}
C {devices/lab_pin.sym} 5440 -140 0 0 {name=l129 lab=BLMB_B11}
C {devices/lab_pin.sym} 6320 -80 0 1 {name=l130 lab=WL0}
C {devices/lab_pin.sym} 6320 -60 0 1 {name=l131 lab=WL1}
C {devices/lab_pin.sym} 6320 -20 0 1 {name=l132 lab=PCHB}
C {devices/lab_pin.sym} 6180 140 3 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 6100 140 3 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 6240 -140 1 0 {name=l135 lab=SL_B10}
C {devices/lab_pin.sym} 6200 -140 1 0 {name=l136 lab=SLB_B10}
C {devices/lab_pin.sym} 6160 -140 1 0 {name=l137 lab=BLV_B10}
C {devices/lab_pin.sym} 6120 -140 1 0 {name=l138 lab=BLVB_B10}
C {devices/lab_pin.sym} 6080 -140 1 0 {name=l139 lab=BLM_B10}
C {devices/lab_pin.sym} 6040 -140 0 0 {name=l140 lab=BLMB_B10}
C {devices/lab_pin.sym} 6920 -80 0 1 {name=l141 lab=WL0}
C {devices/lab_pin.sym} 6920 -60 0 1 {name=l142 lab=WL1}
C {devices/lab_pin.sym} 6920 -20 0 1 {name=l143 lab=PCHB}
C {devices/lab_pin.sym} 6780 140 3 0 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 6700 140 3 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 6840 -140 1 0 {name=l146 lab=SL_B9}
C {devices/lab_pin.sym} 6800 -140 1 0 {name=l147 lab=SLB_B9}
C {devices/lab_pin.sym} 6760 -140 1 0 {name=l148 lab=BLV_B9}
C {devices/lab_pin.sym} 6720 -140 1 0 {name=l149 lab=BLVB_B9}
C {devices/lab_pin.sym} 6680 -140 1 0 {name=l150 lab=BLM_B9}
C {devices/lab_pin.sym} 6640 -140 0 0 {name=l151 lab=BLMB_B9}
C {devices/lab_pin.sym} 7360 -20 0 1 {name=l152 lab=PCHB}
C {devices/lab_pin.sym} 7260 80 3 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 7240 80 3 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 7960 -80 0 1 {name=l155 lab=WL0}
C {devices/lab_pin.sym} 7960 -60 0 1 {name=l156 lab=WL1}
C {devices/lab_pin.sym} 7960 -20 0 1 {name=l157 lab=PCHB}
C {devices/lab_pin.sym} 7820 140 3 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 7740 140 3 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 7880 -140 1 0 {name=l160 lab=SL_B8}
C {devices/lab_pin.sym} 7840 -140 1 0 {name=l161 lab=SLB_B8}
C {devices/lab_pin.sym} 7800 -140 1 0 {name=l162 lab=BLV_B8}
C {devices/lab_pin.sym} 7760 -140 1 0 {name=l163 lab=BLVB_B8}
C {devices/lab_pin.sym} 7720 -140 1 0 {name=l164 lab=BLM_B8}
C {devices/lab_pin.sym} 7680 -140 0 0 {name=l165 lab=BLMB_B8}
C {devices/lab_pin.sym} 8560 -80 0 1 {name=l166 lab=WL0}
C {devices/lab_pin.sym} 8560 -60 0 1 {name=l167 lab=WL1}
C {devices/lab_pin.sym} 8560 -20 0 1 {name=l168 lab=PCHB}
C {devices/lab_pin.sym} 8420 140 3 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 8340 140 3 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 8480 -140 1 0 {name=l171 lab=SL_B7}
C {devices/lab_pin.sym} 8440 -140 1 0 {name=l172 lab=SLB_B7}
C {devices/lab_pin.sym} 8400 -140 1 0 {name=l173 lab=BLV_B7}
C {devices/lab_pin.sym} 8360 -140 1 0 {name=l174 lab=BLVB_B7}
C {devices/lab_pin.sym} 8320 -140 1 0 {name=l175 lab=BLM_B7}
C {devices/lab_pin.sym} 8280 -140 0 0 {name=l176 lab=BLMB_B7}
C {devices/lab_pin.sym} 9160 -80 0 1 {name=l177 lab=WL0}
C {devices/lab_pin.sym} 9160 -60 0 1 {name=l178 lab=WL1}
C {devices/lab_pin.sym} 9160 -20 0 1 {name=l179 lab=PCHB}
C {devices/lab_pin.sym} 9020 140 3 0 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 8940 140 3 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 9080 -140 1 0 {name=l182 lab=SL_B6}
C {devices/lab_pin.sym} 9040 -140 1 0 {name=l183 lab=SLB_B6}
C {devices/lab_pin.sym} 9000 -140 1 0 {name=l184 lab=BLV_B6}
C {devices/lab_pin.sym} 8960 -140 1 0 {name=l185 lab=BLVB_B6}
C {devices/lab_pin.sym} 8920 -140 1 0 {name=l186 lab=BLM_B6}
C {devices/lab_pin.sym} 8880 -140 0 0 {name=l187 lab=BLMB_B6}
C {devices/lab_pin.sym} 9600 0 0 1 {name=l188 lab=EVAL}
C {devices/lab_pin.sym} 9600 20 0 1 {name=l189 lab=PCHB}
C {devices/lab_pin.sym} 9500 60 3 0 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 9480 60 3 0 {name=l191 lab=VSS}
C {devices/iopin.sym} -1800 -165 0 0 {name=p192 lab=VDD}
N -1800 -165 -1760 -165 {lab=VDD}
C {devices/lab_pin.sym} -1760 -165 0 1 {name=l193 lab=VDD}
C {devices/iopin.sym} -1800 -135 0 0 {name=p194 lab=VSS}
N -1800 -135 -1760 -135 {lab=VSS}
C {devices/lab_pin.sym} -1760 -135 0 1 {name=l195 lab=VSS}
C {devices/ipin.sym} -1800 -105 0 0 {name=p196 lab=WL0}
N -1800 -105 -1760 -105 {lab=WL0}
C {devices/lab_pin.sym} -1760 -105 0 1 {name=l197 lab=WL0}
C {devices/ipin.sym} -1800 -75 0 0 {name=p198 lab=WL1}
N -1800 -75 -1760 -75 {lab=WL1}
C {devices/lab_pin.sym} -1760 -75 0 1 {name=l199 lab=WL1}
C {devices/ipin.sym} -1800 -45 0 0 {name=p200 lab=PCHB}
N -1800 -45 -1760 -45 {lab=PCHB}
C {devices/lab_pin.sym} -1760 -45 0 1 {name=l201 lab=PCHB}
C {devices/ipin.sym} -1800 -15 0 0 {name=p202 lab=EVAL}
N -1800 -15 -1760 -15 {lab=EVAL}
C {devices/lab_pin.sym} -1760 -15 0 1 {name=l203 lab=EVAL}
C {devices/ipin.sym} -1800 15 0 0 {name=p204 lab=STB2}
N -1800 15 -1760 15 {lab=STB2}
C {devices/lab_pin.sym} -1760 15 0 1 {name=l205 lab=STB2}
C {devices/ipin.sym} -1800 45 0 0 {name=p206 lab=CLR}
N -1800 45 -1760 45 {lab=CLR}
C {devices/lab_pin.sym} -1760 45 0 1 {name=l207 lab=CLR}
C {devices/opin.sym} -1800 75 0 0 {name=p208 lab=MLOUT0}
N -1800 75 -1760 75 {lab=MLOUT0}
C {devices/lab_pin.sym} -1760 75 0 1 {name=l209 lab=MLOUT0}
C {devices/opin.sym} -1800 105 0 0 {name=p210 lab=MLOUT1}
N -1800 105 -1760 105 {lab=MLOUT1}
C {devices/lab_pin.sym} -1760 105 0 1 {name=l211 lab=MLOUT1}
C {devices/opin.sym} -1800 135 0 0 {name=p212 lab=P0}
N -1800 135 -1760 135 {lab=P0}
C {devices/lab_pin.sym} -1760 135 0 1 {name=l213 lab=P0}
C {devices/opin.sym} -1800 165 0 0 {name=p214 lab=P1}
N -1800 165 -1760 165 {lab=P1}
C {devices/lab_pin.sym} -1760 165 0 1 {name=l215 lab=P1}
C {devices/ipin.sym} -1600 -165 0 0 {name=p216 lab=SL_B0}
N -1600 -165 -1560 -165 {lab=SL_B0}
C {devices/lab_pin.sym} -1560 -165 0 1 {name=l217 lab=SL_B0}
C {devices/ipin.sym} -1600 -135 0 0 {name=p218 lab=SLB_B0}
N -1600 -135 -1560 -135 {lab=SLB_B0}
C {devices/lab_pin.sym} -1560 -135 0 1 {name=l219 lab=SLB_B0}
C {devices/iopin.sym} -1600 -105 0 0 {name=p220 lab=BLV_B0}
N -1600 -105 -1560 -105 {lab=BLV_B0}
C {devices/lab_pin.sym} -1560 -105 0 1 {name=l221 lab=BLV_B0}
C {devices/iopin.sym} -1600 -75 0 0 {name=p222 lab=BLVB_B0}
N -1600 -75 -1560 -75 {lab=BLVB_B0}
C {devices/lab_pin.sym} -1560 -75 0 1 {name=l223 lab=BLVB_B0}
C {devices/iopin.sym} -1600 -45 0 0 {name=p224 lab=BLM_B0}
N -1600 -45 -1560 -45 {lab=BLM_B0}
C {devices/lab_pin.sym} -1560 -45 0 1 {name=l225 lab=BLM_B0}
C {devices/iopin.sym} -1600 -15 0 0 {name=p226 lab=BLMB_B0}
N -1600 -15 -1560 -15 {lab=BLMB_B0}
C {devices/lab_pin.sym} -1560 -15 0 1 {name=l227 lab=BLMB_B0}
C {devices/ipin.sym} -1600 15 0 0 {name=p228 lab=SL_B1}
N -1600 15 -1560 15 {lab=SL_B1}
C {devices/lab_pin.sym} -1560 15 0 1 {name=l229 lab=SL_B1}
C {devices/ipin.sym} -1600 45 0 0 {name=p230 lab=SLB_B1}
N -1600 45 -1560 45 {lab=SLB_B1}
C {devices/lab_pin.sym} -1560 45 0 1 {name=l231 lab=SLB_B1}
C {devices/iopin.sym} -1600 75 0 0 {name=p232 lab=BLV_B1}
N -1600 75 -1560 75 {lab=BLV_B1}
C {devices/lab_pin.sym} -1560 75 0 1 {name=l233 lab=BLV_B1}
C {devices/iopin.sym} -1600 105 0 0 {name=p234 lab=BLVB_B1}
N -1600 105 -1560 105 {lab=BLVB_B1}
C {devices/lab_pin.sym} -1560 105 0 1 {name=l235 lab=BLVB_B1}
C {devices/iopin.sym} -1600 135 0 0 {name=p236 lab=BLM_B1}
N -1600 135 -1560 135 {lab=BLM_B1}
C {devices/lab_pin.sym} -1560 135 0 1 {name=l237 lab=BLM_B1}
C {devices/iopin.sym} -1600 165 0 0 {name=p238 lab=BLMB_B1}
N -1600 165 -1560 165 {lab=BLMB_B1}
C {devices/lab_pin.sym} -1560 165 0 1 {name=l239 lab=BLMB_B1}
C {devices/ipin.sym} -1400 -165 0 0 {name=p240 lab=SL_B2}
N -1400 -165 -1360 -165 {lab=SL_B2}
C {devices/lab_pin.sym} -1360 -165 0 1 {name=l241 lab=SL_B2}
C {devices/ipin.sym} -1400 -135 0 0 {name=p242 lab=SLB_B2}
N -1400 -135 -1360 -135 {lab=SLB_B2}
C {devices/lab_pin.sym} -1360 -135 0 1 {name=l243 lab=SLB_B2}
C {devices/iopin.sym} -1400 -105 0 0 {name=p244 lab=BLV_B2}
N -1400 -105 -1360 -105 {lab=BLV_B2}
C {devices/lab_pin.sym} -1360 -105 0 1 {name=l245 lab=BLV_B2}
C {devices/iopin.sym} -1400 -75 0 0 {name=p246 lab=BLVB_B2}
N -1400 -75 -1360 -75 {lab=BLVB_B2}
C {devices/lab_pin.sym} -1360 -75 0 1 {name=l247 lab=BLVB_B2}
C {devices/iopin.sym} -1400 -45 0 0 {name=p248 lab=BLM_B2}
N -1400 -45 -1360 -45 {lab=BLM_B2}
C {devices/lab_pin.sym} -1360 -45 0 1 {name=l249 lab=BLM_B2}
C {devices/iopin.sym} -1400 -15 0 0 {name=p250 lab=BLMB_B2}
N -1400 -15 -1360 -15 {lab=BLMB_B2}
C {devices/lab_pin.sym} -1360 -15 0 1 {name=l251 lab=BLMB_B2}
C {devices/ipin.sym} -1400 15 0 0 {name=p252 lab=SL_B3}
N -1400 15 -1360 15 {lab=SL_B3}
C {devices/lab_pin.sym} -1360 15 0 1 {name=l253 lab=SL_B3}
C {devices/ipin.sym} -1400 45 0 0 {name=p254 lab=SLB_B3}
N -1400 45 -1360 45 {lab=SLB_B3}
C {devices/lab_pin.sym} -1360 45 0 1 {name=l255 lab=SLB_B3}
C {devices/iopin.sym} -1400 75 0 0 {name=p256 lab=BLV_B3}
N -1400 75 -1360 75 {lab=BLV_B3}
C {devices/lab_pin.sym} -1360 75 0 1 {name=l257 lab=BLV_B3}
C {devices/iopin.sym} -1400 105 0 0 {name=p258 lab=BLVB_B3}
N -1400 105 -1360 105 {lab=BLVB_B3}
C {devices/lab_pin.sym} -1360 105 0 1 {name=l259 lab=BLVB_B3}
C {devices/iopin.sym} -1400 135 0 0 {name=p260 lab=BLM_B3}
N -1400 135 -1360 135 {lab=BLM_B3}
C {devices/lab_pin.sym} -1360 135 0 1 {name=l261 lab=BLM_B3}
C {devices/iopin.sym} -1400 165 0 0 {name=p262 lab=BLMB_B3}
N -1400 165 -1360 165 {lab=BLMB_B3}
C {devices/lab_pin.sym} -1360 165 0 1 {name=l263 lab=BLMB_B3}
C {devices/ipin.sym} -1200 -165 0 0 {name=p264 lab=SL_B4}
N -1200 -165 -1160 -165 {lab=SL_B4}
C {devices/lab_pin.sym} -1160 -165 0 1 {name=l265 lab=SL_B4}
C {devices/ipin.sym} -1200 -135 0 0 {name=p266 lab=SLB_B4}
N -1200 -135 -1160 -135 {lab=SLB_B4}
C {devices/lab_pin.sym} -1160 -135 0 1 {name=l267 lab=SLB_B4}
C {devices/iopin.sym} -1200 -105 0 0 {name=p268 lab=BLV_B4}
N -1200 -105 -1160 -105 {lab=BLV_B4}
C {devices/lab_pin.sym} -1160 -105 0 1 {name=l269 lab=BLV_B4}
C {devices/iopin.sym} -1200 -75 0 0 {name=p270 lab=BLVB_B4}
N -1200 -75 -1160 -75 {lab=BLVB_B4}
C {devices/lab_pin.sym} -1160 -75 0 1 {name=l271 lab=BLVB_B4}
C {devices/iopin.sym} -1200 -45 0 0 {name=p272 lab=BLM_B4}
N -1200 -45 -1160 -45 {lab=BLM_B4}
C {devices/lab_pin.sym} -1160 -45 0 1 {name=l273 lab=BLM_B4}
C {devices/iopin.sym} -1200 -15 0 0 {name=p274 lab=BLMB_B4}
N -1200 -15 -1160 -15 {lab=BLMB_B4}
C {devices/lab_pin.sym} -1160 -15 0 1 {name=l275 lab=BLMB_B4}
C {devices/ipin.sym} -1200 15 0 0 {name=p276 lab=SL_B5}
N -1200 15 -1160 15 {lab=SL_B5}
C {devices/lab_pin.sym} -1160 15 0 1 {name=l277 lab=SL_B5}
C {devices/ipin.sym} -1200 45 0 0 {name=p278 lab=SLB_B5}
N -1200 45 -1160 45 {lab=SLB_B5}
C {devices/lab_pin.sym} -1160 45 0 1 {name=l279 lab=SLB_B5}
C {devices/iopin.sym} -1200 75 0 0 {name=p280 lab=BLV_B5}
N -1200 75 -1160 75 {lab=BLV_B5}
C {devices/lab_pin.sym} -1160 75 0 1 {name=l281 lab=BLV_B5}
C {devices/iopin.sym} -1200 105 0 0 {name=p282 lab=BLVB_B5}
N -1200 105 -1160 105 {lab=BLVB_B5}
C {devices/lab_pin.sym} -1160 105 0 1 {name=l283 lab=BLVB_B5}
C {devices/iopin.sym} -1200 135 0 0 {name=p284 lab=BLM_B5}
N -1200 135 -1160 135 {lab=BLM_B5}
C {devices/lab_pin.sym} -1160 135 0 1 {name=l285 lab=BLM_B5}
C {devices/iopin.sym} -1200 165 0 0 {name=p286 lab=BLMB_B5}
N -1200 165 -1160 165 {lab=BLMB_B5}
C {devices/lab_pin.sym} -1160 165 0 1 {name=l287 lab=BLMB_B5}
C {devices/ipin.sym} -1000 -165 0 0 {name=p288 lab=SL_B6}
N -1000 -165 -960 -165 {lab=SL_B6}
C {devices/lab_pin.sym} -960 -165 0 1 {name=l289 lab=SL_B6}
C {devices/ipin.sym} -1000 -135 0 0 {name=p290 lab=SLB_B6}
N -1000 -135 -960 -135 {lab=SLB_B6}
C {devices/lab_pin.sym} -960 -135 0 1 {name=l291 lab=SLB_B6}
C {devices/iopin.sym} -1000 -105 0 0 {name=p292 lab=BLV_B6}
N -1000 -105 -960 -105 {lab=BLV_B6}
C {devices/lab_pin.sym} -960 -105 0 1 {name=l293 lab=BLV_B6}
C {devices/iopin.sym} -1000 -75 0 0 {name=p294 lab=BLVB_B6}
N -1000 -75 -960 -75 {lab=BLVB_B6}
C {devices/lab_pin.sym} -960 -75 0 1 {name=l295 lab=BLVB_B6}
C {devices/iopin.sym} -1000 -45 0 0 {name=p296 lab=BLM_B6}
N -1000 -45 -960 -45 {lab=BLM_B6}
C {devices/lab_pin.sym} -960 -45 0 1 {name=l297 lab=BLM_B6}
C {devices/iopin.sym} -1000 -15 0 0 {name=p298 lab=BLMB_B6}
N -1000 -15 -960 -15 {lab=BLMB_B6}
C {devices/lab_pin.sym} -960 -15 0 1 {name=l299 lab=BLMB_B6}
C {devices/ipin.sym} -1000 15 0 0 {name=p300 lab=SL_B7}
N -1000 15 -960 15 {lab=SL_B7}
C {devices/lab_pin.sym} -960 15 0 1 {name=l301 lab=SL_B7}
C {devices/ipin.sym} -1000 45 0 0 {name=p302 lab=SLB_B7}
N -1000 45 -960 45 {lab=SLB_B7}
C {devices/lab_pin.sym} -960 45 0 1 {name=l303 lab=SLB_B7}
C {devices/iopin.sym} -1000 75 0 0 {name=p304 lab=BLV_B7}
N -1000 75 -960 75 {lab=BLV_B7}
C {devices/lab_pin.sym} -960 75 0 1 {name=l305 lab=BLV_B7}
C {devices/iopin.sym} -1000 105 0 0 {name=p306 lab=BLVB_B7}
N -1000 105 -960 105 {lab=BLVB_B7}
C {devices/lab_pin.sym} -960 105 0 1 {name=l307 lab=BLVB_B7}
C {devices/iopin.sym} -1000 135 0 0 {name=p308 lab=BLM_B7}
N -1000 135 -960 135 {lab=BLM_B7}
C {devices/lab_pin.sym} -960 135 0 1 {name=l309 lab=BLM_B7}
C {devices/iopin.sym} -1000 165 0 0 {name=p310 lab=BLMB_B7}
N -1000 165 -960 165 {lab=BLMB_B7}
C {devices/lab_pin.sym} -960 165 0 1 {name=l311 lab=BLMB_B7}
C {devices/ipin.sym} -800 -165 0 0 {name=p312 lab=SL_B8}
N -800 -165 -760 -165 {lab=SL_B8}
C {devices/lab_pin.sym} -760 -165 0 1 {name=l313 lab=SL_B8}
C {devices/ipin.sym} -800 -135 0 0 {name=p314 lab=SLB_B8}
N -800 -135 -760 -135 {lab=SLB_B8}
C {devices/lab_pin.sym} -760 -135 0 1 {name=l315 lab=SLB_B8}
C {devices/iopin.sym} -800 -105 0 0 {name=p316 lab=BLV_B8}
N -800 -105 -760 -105 {lab=BLV_B8}
C {devices/lab_pin.sym} -760 -105 0 1 {name=l317 lab=BLV_B8}
C {devices/iopin.sym} -800 -75 0 0 {name=p318 lab=BLVB_B8}
N -800 -75 -760 -75 {lab=BLVB_B8}
C {devices/lab_pin.sym} -760 -75 0 1 {name=l319 lab=BLVB_B8}
C {devices/iopin.sym} -800 -45 0 0 {name=p320 lab=BLM_B8}
N -800 -45 -760 -45 {lab=BLM_B8}
C {devices/lab_pin.sym} -760 -45 0 1 {name=l321 lab=BLM_B8}
C {devices/iopin.sym} -800 -15 0 0 {name=p322 lab=BLMB_B8}
N -800 -15 -760 -15 {lab=BLMB_B8}
C {devices/lab_pin.sym} -760 -15 0 1 {name=l323 lab=BLMB_B8}
C {devices/ipin.sym} -800 15 0 0 {name=p324 lab=SL_B9}
N -800 15 -760 15 {lab=SL_B9}
C {devices/lab_pin.sym} -760 15 0 1 {name=l325 lab=SL_B9}
C {devices/ipin.sym} -800 45 0 0 {name=p326 lab=SLB_B9}
N -800 45 -760 45 {lab=SLB_B9}
C {devices/lab_pin.sym} -760 45 0 1 {name=l327 lab=SLB_B9}
C {devices/iopin.sym} -800 75 0 0 {name=p328 lab=BLV_B9}
N -800 75 -760 75 {lab=BLV_B9}
C {devices/lab_pin.sym} -760 75 0 1 {name=l329 lab=BLV_B9}
C {devices/iopin.sym} -800 105 0 0 {name=p330 lab=BLVB_B9}
N -800 105 -760 105 {lab=BLVB_B9}
C {devices/lab_pin.sym} -760 105 0 1 {name=l331 lab=BLVB_B9}
C {devices/iopin.sym} -800 135 0 0 {name=p332 lab=BLM_B9}
N -800 135 -760 135 {lab=BLM_B9}
C {devices/lab_pin.sym} -760 135 0 1 {name=l333 lab=BLM_B9}
C {devices/iopin.sym} -800 165 0 0 {name=p334 lab=BLMB_B9}
N -800 165 -760 165 {lab=BLMB_B9}
C {devices/lab_pin.sym} -760 165 0 1 {name=l335 lab=BLMB_B9}
C {devices/ipin.sym} -600 -165 0 0 {name=p336 lab=SL_B10}
N -600 -165 -560 -165 {lab=SL_B10}
C {devices/lab_pin.sym} -560 -165 0 1 {name=l337 lab=SL_B10}
C {devices/ipin.sym} -600 -135 0 0 {name=p338 lab=SLB_B10}
N -600 -135 -560 -135 {lab=SLB_B10}
C {devices/lab_pin.sym} -560 -135 0 1 {name=l339 lab=SLB_B10}
C {devices/iopin.sym} -600 -105 0 0 {name=p340 lab=BLV_B10}
N -600 -105 -560 -105 {lab=BLV_B10}
C {devices/lab_pin.sym} -560 -105 0 1 {name=l341 lab=BLV_B10}
C {devices/iopin.sym} -600 -75 0 0 {name=p342 lab=BLVB_B10}
N -600 -75 -560 -75 {lab=BLVB_B10}
C {devices/lab_pin.sym} -560 -75 0 1 {name=l343 lab=BLVB_B10}
C {devices/iopin.sym} -600 -45 0 0 {name=p344 lab=BLM_B10}
N -600 -45 -560 -45 {lab=BLM_B10}
C {devices/lab_pin.sym} -560 -45 0 1 {name=l345 lab=BLM_B10}
C {devices/iopin.sym} -600 -15 0 0 {name=p346 lab=BLMB_B10}
N -600 -15 -560 -15 {lab=BLMB_B10}
C {devices/lab_pin.sym} -560 -15 0 1 {name=l347 lab=BLMB_B10}
C {devices/ipin.sym} -600 15 0 0 {name=p348 lab=SL_B11}
N -600 15 -560 15 {lab=SL_B11}
C {devices/lab_pin.sym} -560 15 0 1 {name=l349 lab=SL_B11}
C {devices/ipin.sym} -600 45 0 0 {name=p350 lab=SLB_B11}
N -600 45 -560 45 {lab=SLB_B11}
C {devices/lab_pin.sym} -560 45 0 1 {name=l351 lab=SLB_B11}
C {devices/iopin.sym} -600 75 0 0 {name=p352 lab=BLV_B11}
N -600 75 -560 75 {lab=BLV_B11}
C {devices/lab_pin.sym} -560 75 0 1 {name=l353 lab=BLV_B11}
C {devices/iopin.sym} -600 105 0 0 {name=p354 lab=BLVB_B11}
N -600 105 -560 105 {lab=BLVB_B11}
C {devices/lab_pin.sym} -560 105 0 1 {name=l355 lab=BLVB_B11}
C {devices/iopin.sym} -600 135 0 0 {name=p356 lab=BLM_B11}
N -600 135 -560 135 {lab=BLM_B11}
C {devices/lab_pin.sym} -560 135 0 1 {name=l357 lab=BLM_B11}
C {devices/iopin.sym} -600 165 0 0 {name=p358 lab=BLMB_B11}
N -600 165 -560 165 {lab=BLMB_B11}
C {devices/lab_pin.sym} -560 165 0 1 {name=l359 lab=BLMB_B11}
