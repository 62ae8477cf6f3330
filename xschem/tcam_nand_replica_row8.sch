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
C {tcam_nand_replica.sym} 2420 0 0 0 {name=xa3}
C {tcam_repeater.sym} 2940 0 0 0 {name=xra}
C {tcam_nand_replica.sym} 3460 0 0 0 {name=xa4}
C {tcam_nand_replica.sym} 4060 0 0 0 {name=xa5}
C {tcam_nand_replica.sym} 4660 0 0 0 {name=xa6}
C {tcam_nand_replica.sym} 5260 0 0 0 {name=xa7}
C {tcam_partial_match.sym} 5780 0 0 0 {name=xpm}
C {tcam_main_match.sym} 6220 0 0 0 {name=xmm}
C {tcam_nand_replica.sym} 6740 0 0 1 {name=xb7}
C {tcam_nand_replica.sym} 7340 0 0 1 {name=xb6}
C {tcam_nand_replica.sym} 7940 0 0 1 {name=xb5}
C {tcam_nand_replica.sym} 8540 0 0 1 {name=xb4}
C {tcam_repeater.sym} 9060 0 0 1 {name=xrb}
C {tcam_nand_replica.sym} 9580 0 0 1 {name=xb3}
C {tcam_nand_replica.sym} 10180 0 0 1 {name=xb2}
C {tcam_nand_replica.sym} 10780 0 0 1 {name=xb1}
C {tcam_nand_replica.sym} 11380 0 0 1 {name=xb0}
C {tcam_starter.sym} 11900 0 0 1 {name=xsb}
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
N 2000 40 2240 40 {lab=ML0A3}
C {devices/lab_wire.sym} 2030 40 0 0 {name=l7 lab=ML0A3}
N 2000 80 2240 80 {lab=ML1A3}
C {devices/lab_wire.sym} 2060 80 0 0 {name=l8 lab=ML1A3}
N 2600 40 2630 40 {lab=ML0A4}
N 2630 40 2630 0 {lab=ML0A4}
N 2630 0 2840 0 {lab=ML0A4}
C {devices/lab_wire.sym} 2630 40 0 0 {name=l9 lab=ML0A4}
N 2600 80 2660 80 {lab=ML1A4}
N 2660 80 2660 20 {lab=ML1A4}
N 2660 20 2840 20 {lab=ML1A4}
C {devices/lab_wire.sym} 2660 80 0 0 {name=l10 lab=ML1A4}
N 3040 0 3070 0 {lab=ML0AR}
N 3070 0 3070 40 {lab=ML0AR}
N 3070 40 3280 40 {lab=ML0AR}
C {devices/lab_wire.sym} 3070 0 0 0 {name=l11 lab=ML0AR}
N 3040 20 3100 20 {lab=ML1AR}
N 3100 20 3100 80 {lab=ML1AR}
N 3100 80 3280 80 {lab=ML1AR}
C {devices/lab_wire.sym} 3100 20 0 0 {name=l12 lab=ML1AR}
N 3640 40 3880 40 {lab=ML0A5}
C {devices/lab_wire.sym} 3670 40 0 0 {name=l13 lab=ML0A5}
N 3640 80 3880 80 {lab=ML1A5}
C {devices/lab_wire.sym} 3700 80 0 0 {name=l14 lab=ML1A5}
N 4240 40 4480 40 {lab=ML0A6}
C {devices/lab_wire.sym} 4270 40 0 0 {name=l15 lab=ML0A6}
N 4240 80 4480 80 {lab=ML1A6}
C {devices/lab_wire.sym} 4300 80 0 0 {name=l16 lab=ML1A6}
N 4840 40 5080 40 {lab=ML0A7}
C {devices/lab_wire.sym} 4870 40 0 0 {name=l17 lab=ML0A7}
N 4840 80 5080 80 {lab=ML1A7}
C {devices/lab_wire.sym} 4900 80 0 0 {name=l18 lab=ML1A7}
N 5440 40 5470 40 {lab=ML0A8}
N 5470 40 5470 0 {lab=ML0A8}
N 5470 0 5680 0 {lab=ML0A8}
C {devices/lab_wire.sym} 5470 40 0 0 {name=l19 lab=ML0A8}
N 5440 80 5500 80 {lab=ML1A8}
N 5500 80 5500 20 {lab=ML1A8}
N 5500 20 5680 20 {lab=ML1A8}
C {devices/lab_wire.sym} 5500 80 0 0 {name=l20 lab=ML1A8}
N 6320 -20 6350 -20 {lab=ML0B8}
N 6350 -20 6350 40 {lab=ML0B8}
N 6350 40 6560 40 {lab=ML0B8}
C {devices/lab_wire.sym} 6350 -20 0 0 {name=l21 lab=ML0B8}
N 6320 0 6380 0 {lab=ML1B8}
N 6380 0 6380 80 {lab=ML1B8}
N 6380 80 6560 80 {lab=ML1B8}
C {devices/lab_wire.sym} 6380 0 0 0 {name=l22 lab=ML1B8}
N 6920 40 7160 40 {lab=ML0B7}
C {devices/lab_wire.sym} 6950 40 0 0 {name=l23 lab=ML0B7}
N 6920 80 7160 80 {lab=ML1B7}
C {devices/lab_wire.sym} 6980 80 0 0 {name=l24 lab=ML1B7}
N 7520 40 7760 40 {lab=ML0B6}
C {devices/lab_wire.sym} 7550 40 0 0 {name=l25 lab=ML0B6}
N 7520 80 7760 80 {lab=ML1B6}
C {devices/lab_wire.sym} 7580 80 0 0 {name=l26 lab=ML1B6}
N 8120 40 8360 40 {lab=ML0B5}
C {devices/lab_wire.sym} 8150 40 0 0 {name=l27 lab=ML0B5}
N 8120 80 8360 80 {lab=ML1B5}
C {devices/lab_wire.sym} 8180 80 0 0 {name=l28 lab=ML1B5}
N 8720 40 8750 40 {lab=ML0BR}
N 8750 40 8750 0 {lab=ML0BR}
N 8750 0 8960 0 {lab=ML0BR}
C {devices/lab_wire.sym} 8750 40 0 0 {name=l29 lab=ML0BR}
N 8720 80 8780 80 {lab=ML1BR}
N 8780 80 8780 20 {lab=ML1BR}
N 8780 20 8960 20 {lab=ML1BR}
C {devices/lab_wire.sym} 8780 80 0 0 {name=l30 lab=ML1BR}
N 9160 0 9190 0 {lab=ML0B4}
N 9190 0 9190 40 {lab=ML0B4}
N 9190 40 9400 40 {lab=ML0B4}
C {devices/lab_wire.sym} 9190 0 0 0 {name=l31 lab=ML0B4}
N 9160 20 9220 20 {lab=ML1B4}
N 9220 20 9220 80 {lab=ML1B4}
N 9220 80 9400 80 {lab=ML1B4}
C {devices/lab_wire.sym} 9220 20 0 0 {name=l32 lab=ML1B4}
N 9760 40 10000 40 {lab=ML0B3}
C {devices/lab_wire.sym} 9790 40 0 0 {name=l33 lab=ML0B3}
N 9760 80 10000 80 {lab=ML1B3}
C {devices/lab_wire.sym} 9820 80 0 0 {name=l34 lab=ML1B3}
N 10360 40 10600 40 {lab=ML0B2}
C {devices/lab_wire.sym} 10390 40 0 0 {name=l35 lab=ML0B2}
N 10360 80 10600 80 {lab=ML1B2}
C {devices/lab_wire.sym} 10420 80 0 0 {name=l36 lab=ML1B2}
N 10960 40 11200 40 {lab=ML0B1}
C {devices/lab_wire.sym} 10990 40 0 0 {name=l37 lab=ML0B1}
N 10960 80 11200 80 {lab=ML1B1}
C {devices/lab_wire.sym} 11020 80 0 0 {name=l38 lab=ML1B1}
N 11560 40 11590 40 {lab=ML0B0}
N 11590 40 11590 0 {lab=ML0B0}
N 11590 0 11800 0 {lab=ML0B0}
C {devices/lab_wire.sym} 11590 40 0 0 {name=l39 lab=ML0B0}
N 11560 80 11620 80 {lab=ML1B0}
N 11620 80 11620 20 {lab=ML1B0}
N 11620 20 11800 20 {lab=ML1B0}
C {devices/lab_wire.sym} 11620 80 0 0 {name=l40 lab=ML1B0}
N 5880 -20 5890 -20 {lab=ML0B8}
N 5890 -20 5890 -290 {lab=ML0B8}
N 5890 -290 6350 -290 {lab=ML0B8}
N 6350 -290 6350 -20 {lab=ML0B8}
N 5880 0 5900 0 {lab=ML1B8}
N 5900 0 5900 -320 {lab=ML1B8}
N 5900 -320 6380 -320 {lab=ML1B8}
N 6380 -320 6380 0 {lab=ML1B8}
C {devices/lab_pin.sym} 0 0 0 0 {name=l41 lab=EVAL}
C {devices/lab_pin.sym} 0 20 0 0 {name=l42 lab=PCHB}
C {devices/lab_pin.sym} 100 60 3 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 120 60 3 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l45 lab=WL0}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l46 lab=WL1}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l47 lab=PCHB}
C {devices/lab_pin.sym} 580 140 3 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 660 140 3 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 520 -140 1 0 {name=l50 lab=SL_B0}
C {devices/lab_pin.sym} 560 -140 1 0 {name=l51 lab=SLB_B0}
C {devices/lab_pin.sym} 600 -140 1 0 {name=l52 lab=BLV_B0}
C {devices/lab_pin.sym} 640 -140 1 0 {name=l53 lab=BLVB_B0}
C {devices/lab_pin.sym} 680 -140 1 0 {name=l54 lab=BLM_B0}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l55 lab=BLMB_B0}
C {devices/lab_pin.sym} 1040 -80 0 0 {name=l56 lab=WL0}
C {devices/lab_pin.sym} 1040 -60 0 0 {name=l57 lab=WL1}
C {devices/lab_pin.sym} 1040 -20 0 0 {name=l58 lab=PCHB}
C {devices/lab_pin.sym} 1180 140 3 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1260 140 3 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1120 -140 1 0 {name=l61 lab=SL_B1}
C {devices/lab_pin.sym} 1160 -140 1 0 {name=l62 lab=SLB_B1}
C {devices/lab_pin.sym} 1200 -140 1 0 {name=l63 lab=BLV_B1}
C {devices/lab_pin.sym} 1240 -140 1 0 {name=l64 lab=BLVB_B1}
C {devices/lab_pin.sym} 1280 -140 1 0 {name=l65 lab=BLM_B1}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=l66 lab=BLMB_B1}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l67 lab=WL0}
C {devices/lab_pin.sym} 1640 -60 0 0 {name=l68 lab=WL1}
C {devices/lab_pin.sym} 1640 -20 0 0 {name=l69 lab=PCHB}
C {devices/lab_pin.sym} 1780 140 3 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1860 140 3 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1720 -140 1 0 {name=l72 lab=SL_B2}
C {devices/lab_pin.sym} 1760 -140 1 0 {name=l73 lab=SLB_B2}
C {devices/lab_pin.sym} 1800 -140 1 0 {name=l74 lab=BLV_B2}
C {devices/lab_pin.sym} 1840 -140 1 0 {name=l75 lab=BLVB_B2}
C {devices/lab_pin.sym} 1880 -140 1 0 {name=l76 lab=BLM_B2}
C {devices/lab_pin.sym} 1920 -140 0 1 {name=l77 lab=BLMB_B2}
C {devices/lab_pin.sym} 2240 -80 0 0 {name=l78 lab=WL0}
C {devices/lab_pin.sym} 2240 -60 0 0 {name=l79 lab=WL1}
C {devices/lab_pin.sym} 2240 -20 0 0 {name=l80 lab=PCHB}
C {devices/lab_pin.sym} 2380 140 3 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2460 140 3 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 2320 -140 1 0 {name=l83 lab=SL_B3}
C {devices/lab_pin.sym} 2360 -140 1 0 {name=l84 lab=SLB_B3}
C {devices/lab_pin.sym} 2400 -140 1 0 {name=l85 lab=BLV_B3}
C {devices/lab_pin.sym} 2440 -140 1 0 {name=l86 lab=BLVB_B3}
C {devices/lab_pin.sym} 2480 -140 1 0 {name=l87 lab=BLM_B3}
C {devices/lab_pin.sym} 2520 -140 0 1 {name=l88 lab=BLMB_B3}
C {devices/lab_pin.sym} 2840 -20 0 0 {name=l89 lab=PCHB}
C {devices/lab_pin.sym} 2940 80 3 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2960 80 3 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 3280 -80 0 0 {name=l92 lab=WL0}
C {devices/lab_pin.sym} 3280 -60 0 0 {name=l93 lab=WL1}
C {devices/lab_pin.sym} 3280 -20 0 0 {name=l94 lab=PCHB}
C {devices/lab_pin.sym} 3420 140 3 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 3500 140 3 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 3360 -140 1 0 {name=l97 lab=SL_B4}
C {devices/lab_pin.sym} 3400 -140 1 0 {name=l98 lab=SLB_B4}
C {devices/lab_pin.sym} 3440 -140 1 0 {name=l99 lab=BLV_B4}
C {devices/lab_pin.sym} 3480 -140 1 0 {name=l100 lab=BLVB_B4}
C {devices/lab_pin.sym} 3520 -140 1 0 {name=l101 lab=BLM_B4}
C {devices/lab_pin.sym} 3560 -140 0 1 {name=l102 lab=BLMB_B4}
C {devices/lab_pin.sym} 3880 -80 0 0 {name=l103 lab=WL0}
C {devices/lab_pin.sym} 3880 -60 0 0 {name=l104 lab=WL1}
C {devices/lab_pin.sym} 3880 -20 0 0 {name=l105 lab=PCHB}
C {devices/lab_pin.sym} 4020 140 3 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 4100 140 3 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 3960 -140 1 0 {name=l108 lab=SL_B5}
C {devices/lab_pin.sym} 4000 -140 1 0 {name=l109 lab=SLB_B5}
C {devices/lab_pin.sym} 4040 -140 1 0 {name=l110 lab=BLV_B5}
C {devices/lab_pin.sym} 4080 -140 1 0 {name=l111 lab=BLVB_B5}
C {devices/lab_pin.sym} 4120 -140 1 0 {name=l112 lab=BLM_B5}
C {devices/lab_pin.sym} 4160 -140 0 1 {name=l113 lab=BLMB_B5}
C {devices/lab_pin.sym} 4480 -80 0 0 {name=l114 lab=WL0}
C {devices/lab_pin.sym} 4480 -60 0 0 {name=l115 lab=WL1}
C {devices/lab_pin.sym} 4480 -20 0 0 {name=l116 lab=PCHB}
C {devices/lab_pin.sym} 4620 140 3 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 4700 140 3 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 4560 -140 1 0 {name=l119 lab=SL_B6}
C {devices/lab_pin.sym} 4600 -140 1 0 {name=l120 lab=SLB_B6}
C {devices/lab_pin.sym} 4640 -140 1 0 {name=l121 lab=BLV_B6}
C {devices/lab_pin.sym} 4680 -140 1 0 {name=l122 lab=BLVB_B6}
C {devices/lab_pin.sym} 4720 -140 1 0 {name=l123 lab=BLM_B6}
C {devices/lab_pin.sym} 4760 -140 0 1 {name=l124 lab=BLMB_B6}
C {devices/lab_pin.sym} 5080 -80 0 0 {name=l125 lab=WL0}
C {devices/lab_pin.sym} 5080 -60 0 0 {name=l126 lab=WL1}
C {devices/lab_pin.sym} 5080 -20 0 0 {name=l127 lab=PCHB}
C {devices/lab_pin.sym} 5220 140 3 0 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 5300 140 3 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 5160 -140 1 0 {name=l130 lab=SL_B7}
C {devices/lab_pin.sym} 5200 -140 1 0 {name=l131 lab=SLB_B7}
C {devices/lab_pin.sym} 5240 -140 1 0 {name=l132 lab=BLV_B7}
C {devices/lab_pin.sym} 5280 -140 1 0 {name=l133 lab=BLVB_B7}
C {devices/lab_pin.sym} 5320 -140 1 0 {name=l134 lab=BLM_B7}
C {devices/lab_pin.sym} 5360 -140 0 1 {name=l135 lab=BLMB_B7}
C {devices/lab_pin.sym} 5680 -20 0 0 {name=l136 lab=PCHB}
C {devices/lab_pin.sym} 5880 20 0 1 {name=l137 lab=P0}
C {devices/lab_pin.sym} 5880 40 0 1 {name=l138 lab=P1}
C {devices/lab_pin.sym} 5780 80 3 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 5800 80 3 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 6120 -20 0 0 {name=l141 lab=P0}
C {devices/lab_pin.sym} 6120 0 0 0 {name=l142 lab=P1}
C {devices/lab_pin.sym} 6120 20 0 0 {name=l143 lab=STB2}
C {devices/lab_pin.sym} 6120 40 0 0 {name=l144 lab=CLR}
C {devices/lab_pin.sym} 6320 20 0 1 {name=l145 lab=MLOUT0}
C {devices/lab_pin.sym} 6320 40 0 1 {name=l146 lab=MLOUT1}
C {devices/lab_pin.sym} 6220 80 3 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 6240 80 3 0 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 6920 -80 0 1 {name=l149 lab=WL0}
C {devices/lab_pin.sym} 6920 -60 0 1 {name=l150 lab=WL1}
C {devices/lab_pin.sym} 6920 -20 0 1 {name=l151 lab=PCHB}
C {devices/lab_pin.sym} 6780 140 3 0 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 6700 140 3 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 6840 -140 1 0 {name=l154 lab=SL_B15}
C {devices/lab_pin.sym} 6800 -140 1 0 {name=l155 lab=SLB_B15}
C {devices/lab_pin.sym} 6760 -140 1 0 {name=l156 lab=BLV_B15}
C {devices/lab_pin.sym} 6720 -140 1 0 {name=l157 lab=BLVB_B15}
C {devices/lab_pin.sym} 6680 -140 1 0 {name=l158 lab=BLM_B15}
C {devices/lab_pin.sym} 6640 -140 0 0 {name=l159 lab=BLMB_B15}
C {devices/lab_pin.sym} 7520 -80 0 1 {name=l160 lab=WL0}
C {devices/lab_pin.sym} 7520 -60 0 1 {name=l161 lab=WL1}
C {devices/lab_pin.sym} 7520 -20 0 1 {name=l162 lab=PCHB}
C {devices/lab_pin.sym} 7380 140 3 0 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 7300 140 3 0 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 7440 -140 1 0 {name=l165 lab=SL_B14}
C {devices/lab_pin.sym} 7400 -140 1 0 {name=l166 lab=SLB_B14}
C {devices/lab_pin.sym} 7360 -140 1 0 {name=l167 lab=BLV_B14}
C {devices/lab_pin.sym} 7320 -140 1 0 {name=l168 lab=BLVB_B14}
C {devices/lab_pin.sym} 7280 -140 1 0 {name=l169 lab=BLM_B14}
C {devices/lab_pin.sym} 7240 -140 0 0 {name=l170 lab=BLMB_B14}
C {devices/lab_pin.sym} 8120 -80 0 1 {name=l171 lab=WL0}
C {devices/lab_pin.sym} 8120 -60 0 1 {name=l172 lab=WL1}
C {devices/lab_pin.sym} 8120 -20 0 1 {name=l173 lab=PCHB}
C {devices/lab_pin.sym} 7980 140 3 0 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 7900 140 3 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 8040 -140 1 0 {name=l176 lab=SL_B13}
C {devices/lab_pin.sym} 8000 -140 1 0 {name=l177 lab=SLB_B13}
C {devices/lab_pin.sym} 7960 -140 1 0 {name=l178 lab=BLV_B13}
C {devices/lab_pin.sym} 7920 -140 1 0 {name=l179 lab=BLVB_B13}
C {devices/lab_pin.sym} 7880 -140 1 0 {name=l180 lab=BLM_B13}
C {devices/lab_pin.sym} 7840 -140 0 0 {name=l181 lab=BLMB_B13}
C {devices/lab_pin.sym} 8720 -80 0 1 {name=l182 lab=WL0}
C {devices/lab_pin.sym} 8720 -60 0 1 {name=l183 lab=WL1}
C {devices/lab_pin.sym} 8720 -20 0 1 {name=l184 lab=PCHB}
C {devices/lab_pin.sym} 8580 140 3 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 8500 140 3 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 8640 -140 1 0 {name=l187 lab=SL_B12}
C {devices/lab_pin.sym} 8600 -140 1 0 {name=l188 lab=SLB_B12}
C {devices/lab_pin.sym} 8560 -140 1 0 {name=l189 lab=BLV_B12}
C {devices/lab_pin.sym} 8520 -140 1 0 {name=l190 lab=BLVB_B12}
C {devices/lab_pin.sym} 8480 -140 1 0 {name=l191 lab=BLM_B12}
C {devices/lab_pin.sym} 8440 -140 0 0 {name=l192 lab=BLMB_B12}
C {devices/lab_pin.sym} 9160 -20 0 1 {name=l193 lab=PCHB}
C {devices/lab_pin.sym} 9060 80 3 0 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 9040 80 3 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 9760 -80 0 1 {name=l196 lab=WL0}
C {devices/lab_pin.sym} 9760 -60 0 1 {name=l197 lab=WL1}
C {devices/lab_pin.sym} 9760 -20 0 1 {name=l198 lab=PCHB}
C {devices/lab_pin.sym} 9620 140 3 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 9540 140 3 0 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 9680 -140 1 0 {name=l201 lab=SL_B11}
C {devices/lab_pin.sym} 9640 -140 1 0 {name=l202 lab=SLB_B11}
C {devices/lab_pin.sym} 9600 -140 1 0 {name=l203 lab=BLV_B11}
C {devices/lab_pin.sym} 9560 -140 1 0 {name=l204 lab=BLVB_B11}
C {devices/lab_pin.sym} 9520 -140 1 0 {name=l205 lab=BLM_B11}
C {devices/lab_pin.sym} 9480 -140 0 0 {name=l206 lab=BLMB_B11}
C {devices/lab_pin.sym} 10360 -80 0 1 {name=l207 lab=WL0}
C {devices/lab_pin.sym} 10360 -60 0 1 {name=l208 lab=WL1}
C {devices/lab_pin.sym} 10360 -20 0 1 {name=l209 lab=PCHB}
C {devices/lab_pin.sym} 10220 140 3 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 10140 140 3 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 10280 -140 1 0 {name=l212 lab=SL_B10}
C {devices/lab_pin.sym} 10240 -140 1 0 {name=l213 lab=SLB_B10}
C {devices/lab_pin.sym} 10200 -140 1 0 {name=l214 lab=BLV_B10}
C {devices/lab_pin.sym} 10160 -140 1 0 {name=l215 lab=BLVB_B10}
C {devices/lab_pin.sym} 10120 -140 1 0 {name=l216 lab=BLM_B10}
C {devices/lab_pin.sym} 10080 -140 0 0 {name=l217 lab=BLMB_B10}
C {devices/lab_pin.sym} 10960 -80 0 1 {name=l218 lab=WL0}
C {devices/lab_pin.sym} 10960 -60 0 1 {name=l219 lab=WL1}
C {devices/lab_pin.sym} 10960 -20 0 1 {name=l220 lab=PCHB}
C {devices/lab_pin.sym} 10820 140 3 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 10740 140 3 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 10880 -140 1 0 {name=l223 lab=SL_B9}
C {devices/lab_pin.sym} 10840 -140 1 0 {name=l224 lab=SLB_B9}
C {devices/lab_pin.sym} 10800 -140 1 0 {name=l225 lab=BLV_B9}
C {devices/lab_pin.sym} 10760 -140 1 0 {name=l226 lab=BLVB_B9}
C {devices/lab_pin.sym} 10720 -140 1 0 {name=l227 lab=BLM_B9}
C {devices/lab_pin.sym} 10680 -140 0 0 {name=l228 lab=BLMB_B9}
C {devices/lab_pin.sym} 11560 -80 0 1 {name=l229 lab=WL0}
C {devices/lab_pin.sym} 11560 -60 0 1 {name=l230 lab=WL1}
C {devices/lab_pin.sym} 11560 -20 0 1 {name=l231 lab=PCHB}
C {devices/lab_pin.sym} 11420 140 3 0 {name=l232 lab=VDD}
C {devices/lab_pin.sym} 11340 140 3 0 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 11480 -140 1 0 {name=l234 lab=SL_B8}
C {devices/lab_pin.sym} 11440 -140 1 0 {name=l235 lab=SLB_B8}
C {devices/lab_pin.sym} 11400 -140 1 0 {name=l236 lab=BLV_B8}
C {devices/lab_pin.sym} 11360 -140 1 0 {name=l237 lab=BLVB_B8}
C {devices/lab_pin.sym} 11320 -140 1 0 {name=l238 lab=BLM_B8}
C {devices/lab_pin.sym} 11280 -140 0 0 {name=l239 lab=BLMB_B8}
C {devices/lab_pin.sym} 12000 0 0 1 {name=l240 lab=EVAL}
C {devices/lab_pin.sym} 12000 20 0 1 {name=l241 lab=PCHB}
C {devices/lab_pin.sym} 11900 60 3 0 {name=l242 lab=VDD}
C {devices/lab_pin.sym} 11880 60 3 0 {name=l243 lab=VSS}
C {devices/iopin.sym} -2200 -165 0 0 {name=p244 lab=VDD}
N -2200 -165 -2160 -165 {lab=VDD}
C {devices/lab_pin.sym} -2160 -165 0 1 {name=l245 lab=VDD}
C {devices/iopin.sym} -2200 -135 0 0 {name=p246 lab=VSS}
N -2200 -135 -2160 -135 {lab=VSS}
C {devices/lab_pin.sym} -2160 -135 0 1 {name=l247 lab=VSS}
C {devices/ipin.sym} -2200 -105 0 0 {name=p248 lab=WL0}
N -2200 -105 -2160 -105 {lab=WL0}
C {devices/lab_pin.sym} -2160 -105 0 1 {name=l249 lab=WL0}
C {devices/ipin.sym} -2200 -75 0 0 {name=p250 lab=WL1}
N -2200 -75 -2160 -75 {lab=WL1}
C {devices/lab_pin.sym} -2160 -75 0 1 {name=l251 lab=WL1}
C {devices/ipin.sym} -2200 -45 0 0 {name=p252 lab=PCHB}
N -2200 -45 -2160 -45 {lab=PCHB}
C {devices/lab_pin.sym} -2160 -45 0 1 {name=l253 lab=PCHB}
C {devices/ipin.sym} -2200 -15 0 0 {name=p254 lab=EVAL}
N -2200 -15 -2160 -15 {lab=EVAL}
C {devices/lab_pin.sym} -2160 -15 0 1 {name=l255 lab=EVAL}
C {devices/ipin.sym} -2200 15 0 0 {name=p256 lab=STB2}
N -2200 15 -2160 15 {lab=STB2}
C {devices/lab_pin.sym} -2160 15 0 1 {name=l257 lab=STB2}
C {devices/ipin.sym} -2200 45 0 0 {name=p258 lab=CLR}
N -2200 45 -2160 45 {lab=CLR}
C {devices/lab_pin.sym} -2160 45 0 1 {name=l259 lab=CLR}
C {devices/opin.sym} -2200 75 0 0 {name=p260 lab=MLOUT0}
N -2200 75 -2160 75 {lab=MLOUT0}
C {devices/lab_pin.sym} -2160 75 0 1 {name=l261 lab=MLOUT0}
C {devices/opin.sym} -2200 105 0 0 {name=p262 lab=MLOUT1}
N -2200 105 -2160 105 {lab=MLOUT1}
C {devices/lab_pin.sym} -2160 105 0 1 {name=l263 lab=MLOUT1}
C {devices/opin.sym} -2200 135 0 0 {name=p264 lab=P0}
N -2200 135 -2160 135 {lab=P0}
C {devices/lab_pin.sym} -2160 135 0 1 {name=l265 lab=P0}
C {devices/opin.sym} -2200 165 0 0 {name=p266 lab=P1}
N -2200 165 -2160 165 {lab=P1}
C {devices/lab_pin.sym} -2160 165 0 1 {name=l267 lab=P1}
C {devices/ipin.sym} -2000 -165 0 0 {name=p268 lab=SL_B0}
N -2000 -165 -1960 -165 {lab=SL_B0}
C {devices/lab_pin.sym} -1960 -165 0 1 {name=l269 lab=SL_B0}
C {devices/ipin.sym} -2000 -135 0 0 {name=p270 lab=SLB_B0}
N -2000 -135 -1960 -135 {lab=SLB_B0}
C {devices/lab_pin.sym} -1960 -135 0 1 {name=l271 lab=SLB_B0}
C {devices/iopin.sym} -2000 -105 0 0 {name=p272 lab=BLV_B0}
N -2000 -105 -1960 -105 {lab=BLV_B0}
C {devices/lab_pin.sym} -1960 -105 0 1 {name=l273 lab=BLV_B0}
C {devices/iopin.sym} -2000 -75 0 0 {name=p274 lab=BLVB_B0}
N -2000 -75 -1960 -75 {lab=BLVB_B0}
C {devices/lab_pin.sym} -1960 -75 0 1 {name=l275 lab=BLVB_B0}
C {devices/iopin.sym} -2000 -45 0 0 {name=p276 lab=BLM_B0}
N -2000 -45 -1960 -45 {lab=BLM_B0}
C {devices/lab_pin.sym} -1960 -45 0 1 {name=l277 lab=BLM_B0}
C {devices/iopin.sym} -2000 -15 0 0 {name=p278 lab=BLMB_B0}
N -2000 -15 -1960 -15 {lab=BLMB_B0}
C {devices/lab_pin.sym} -1960 -15 0 1 {name=l279 lab=BLMB_B0}
C {devices/ipin.sym} -2000 15 0 0 {name=p280 lab=SL_B1}
N -2000 15 -1960 15 {lab=SL_B1}
C {devices/lab_pin.sym} -1960 15 0 1 {name=l281 lab=SL_B1}
C {devices/ipin.sym} -2000 45 0 0 {name=p282 lab=SLB_B1}
N -2000 45 -1960 45 {lab=SLB_B1}
C {devices/lab_pin.sym} -1960 45 0 1 {name=l283 lab=SLB_B1}
C {devices/iopin.sym} -2000 75 0 0 {name=p284 lab=BLV_B1}
N -2000 75 -1960 75 {lab=BLV_B1}
C {devices/lab_pin.sym} -1960 75 0 1 {name=l285 lab=BLV_B1}
C {devices/iopin.sym} -2000 105 0 0 {name=p286 lab=BLVB_B1}
N -2000 105 -1960 105 {lab=BLVB_B1}
C {devices/lab_pin.sym} -1960 105 0 1 {name=l287 lab=BLVB_B1}
C {devices/iopin.sym} -2000 135 0 0 {name=p288 lab=BLM_B1}
N -2000 135 -1960 135 {lab=BLM_B1}
C {devices/lab_pin.sym} -1960 135 0 1 {name=l289 lab=BLM_B1}
C {devices/iopin.sym} -2000 165 0 0 {name=p290 lab=BLMB_B1}
N -2000 165 -1960 165 {lab=BLMB_B1}
C {devices/lab_pin.sym} -1960 165 0 1 {name=l291 lab=BLMB_B1}
C {devices/ipin.sym} -1800 -165 0 0 {name=p292 lab=SL_B2}
N -1800 -165 -1760 -165 {lab=SL_B2}
C {devices/lab_pin.sym} -1760 -165 0 1 {name=l293 lab=SL_B2}
C {devices/ipin.sym} -1800 -135 0 0 {name=p294 lab=SLB_B2}
N -1800 -135 -1760 -135 {lab=SLB_B2}
C {devices/lab_pin.sym} -1760 -135 0 1 {name=l295 lab=SLB_B2}
C {devices/iopin.sym} -1800 -105 0 0 {name=p296 lab=BLV_B2}
N -1800 -105 -1760 -105 {lab=BLV_B2}
C {devices/lab_pin.sym} -1760 -105 0 1 {name=l297 lab=BLV_B2}
C {devices/iopin.sym} -1800 -75 0 0 {name=p298 lab=BLVB_B2}
N -1800 -75 -1760 -75 {lab=BLVB_B2}
C {devices/lab_pin.sym} -1760 -75 0 1 {name=l299 lab=BLVB_B2}
C {devices/iopin.sym} -1800 -45 0 0 {name=p300 lab=BLM_B2}
N -1800 -45 -1760 -45 {lab=BLM_B2}
C {devices/lab_pin.sym} -1760 -45 0 1 {name=l301 lab=BLM_B2}
C {devices/iopin.sym} -1800 -15 0 0 {name=p302 lab=BLMB_B2}
N -1800 -15 -1760 -15 {lab=BLMB_B2}
C {devices/lab_pin.sym} -1760 -15 0 1 {name=l303 lab=BLMB_B2}
C {devices/ipin.sym} -1800 15 0 0 {name=p304 lab=SL_B3}
N -1800 15 -1760 15 {lab=SL_B3}
C {devices/lab_pin.sym} -1760 15 0 1 {name=l305 lab=SL_B3}
C {devices/ipin.sym} -1800 45 0 0 {name=p306 lab=SLB_B3}
N -1800 45 -1760 45 {lab=SLB_B3}
C {devices/lab_pin.sym} -1760 45 0 1 {name=l307 lab=SLB_B3}
C {devices/iopin.sym} -1800 75 0 0 {name=p308 lab=BLV_B3}
N -1800 75 -1760 75 {lab=BLV_B3}
C {devices/lab_pin.sym} -1760 75 0 1 {name=l309 lab=BLV_B3}
C {devices/iopin.sym} -1800 105 0 0 {name=p310 lab=BLVB_B3}
N -1800 105 -1760 105 {lab=BLVB_B3}
C {devices/lab_pin.sym} -1760 105 0 1 {name=l311 lab=BLVB_B3}
C {devices/iopin.sym} -1800 135 0 0 {name=p312 lab=BLM_B3}
N -1800 135 -1760 135 {lab=BLM_B3}
C {devices/lab_pin.sym} -1760 135 0 1 {name=l313 lab=BLM_B3}
C {devices/iopin.sym} -1800 165 0 0 {name=p314 lab=BLMB_B3}
N -1800 165 -1760 165 {lab=BLMB_B3}
C {devices/lab_pin.sym} -1760 165 0 1 {name=l315 lab=BLMB_B3}
C {devices/ipin.sym} -1600 -165 0 0 {name=p316 lab=SL_B4}
N -1600 -165 -1560 -165 {lab=SL_B4}
C {devices/lab_pin.sym} -1560 -165 0 1 {name=l317 lab=SL_B4}
C {devices/ipin.sym} -1600 -135 0 0 {name=p318 lab=SLB_B4}
N -1600 -135 -1560 -135 {lab=SLB_B4}
C {devices/lab_pin.sym} -1560 -135 0 1 {name=l319 lab=SLB_B4}
C {devices/iopin.sym} -1600 -105 0 0 {name=p320 lab=BLV_B4}
N -1600 -105 -1560 -105 {lab=BLV_B4}
C {devices/lab_pin.sym} -1560 -105 0 1 {name=l321 lab=BLV_B4}
C {devices/iopin.sym} -1600 -75 0 0 {name=p322 lab=BLVB_B4}
N -1600 -75 -1560 -75 {lab=BLVB_B4}
C {devices/lab_pin.sym} -1560 -75 0 1 {name=l323 lab=BLVB_B4}
C {devices/iopin.sym} -1600 -45 0 0 {name=p324 lab=BLM_B4}
N -1600 -45 -1560 -45 {lab=BLM_B4}
C {devices/lab_pin.sym} -1560 -45 0 1 {name=l325 lab=BLM_B4}
C {devices/iopin.sym} -1600 -15 0 0 {name=p326 lab=BLMB_B4}
N -1600 -15 -1560 -15 {lab=BLMB_B4}
C {devices/lab_pin.sym} -1560 -15 0 1 {name=l327 lab=BLMB_B4}
C {devices/ipin.sym} -1600 15 0 0 {name=p328 lab=SL_B5}
N -1600 15 -1560 15 {lab=SL_B5}
C {devices/lab_pin.sym} -1560 15 0 1 {name=l329 lab=SL_B5}
C {devices/ipin.sym} -1600 45 0 0 {name=p330 lab=SLB_B5}
N -1600 45 -1560 45 {lab=SLB_B5}
C {devices/lab_pin.sym} -1560 45 0 1 {name=l331 lab=SLB_B5}
C {devices/iopin.sym} -1600 75 0 0 {name=p332 lab=BLV_B5}
N -1600 75 -1560 75 {lab=BLV_B5}
C {devices/lab_pin.sym} -1560 75 0 1 {name=l333 lab=BLV_B5}
C {devices/iopin.sym} -1600 105 0 0 {name=p334 lab=BLVB_B5}
N -1600 105 -1560 105 {lab=BLVB_B5}
C {devices/lab_pin.sym} -1560 105 0 1 {name=l335 lab=BLVB_B5}
C {devices/iopin.sym} -1600 135 0 0 {name=p336 lab=BLM_B5}
N -1600 135 -1560 135 {lab=BLM_B5}
C {devices/lab_pin.sym} -1560 135 0 1 {name=l337 lab=BLM_B5}
C {devices/iopin.sym} -1600 165 0 0 {name=p338 lab=BLMB_B5}
N -1600 165 -1560 165 {lab=BLMB_B5}
C {devices/lab_pin.sym} -1560 165 0 1 {name=l339 lab=BLMB_B5}
C {devices/ipin.sym} -1400 -165 0 0 {name=p340 lab=SL_B6}
N -1400 -165 -1360 -165 {lab=SL_B6}
C {devices/lab_pin.sym} -1360 -165 0 1 {name=l341 lab=SL_B6}
C {devices/ipin.sym} -1400 -135 0 0 {name=p342 lab=SLB_B6}
N -1400 -135 -1360 -135 {lab=SLB_B6}
C {devices/lab_pin.sym} -1360 -135 0 1 {name=l343 lab=SLB_B6}
C {devices/iopin.sym} -1400 -105 0 0 {name=p344 lab=BLV_B6}
N -1400 -105 -1360 -105 {lab=BLV_B6}
C {devices/lab_pin.sym} -1360 -105 0 1 {name=l345 lab=BLV_B6}
C {devices/iopin.sym} -1400 -75 0 0 {name=p346 lab=BLVB_B6}
N -1400 -75 -1360 -75 {lab=BLVB_B6}
C {devices/lab_pin.sym} -1360 -75 0 1 {name=l347 lab=BLVB_B6}
C {devices/iopin.sym} -1400 -45 0 0 {name=p348 lab=BLM_B6}
N -1400 -45 -1360 -45 {lab=BLM_B6}
C {devices/lab_pin.sym} -1360 -45 0 1 {name=l349 lab=BLM_B6}
C {devices/iopin.sym} -1400 -15 0 0 {name=p350 lab=BLMB_B6}
N -1400 -15 -1360 -15 {lab=BLMB_B6}
C {devices/lab_pin.sym} -1360 -15 0 1 {name=l351 lab=BLMB_B6}
C {devices/ipin.sym} -1400 15 0 0 {name=p352 lab=SL_B7}
N -1400 15 -1360 15 {lab=SL_B7}
C {devices/lab_pin.sym} -1360 15 0 1 {name=l353 lab=SL_B7}
C {devices/ipin.sym} -1400 45 0 0 {name=p354 lab=SLB_B7}
N -1400 45 -1360 45 {lab=SLB_B7}
C {devices/lab_pin.sym} -1360 45 0 1 {name=l355 lab=SLB_B7}
C {devices/iopin.sym} -1400 75 0 0 {name=p356 lab=BLV_B7}
N -1400 75 -1360 75 {lab=BLV_B7}
C {devices/lab_pin.sym} -1360 75 0 1 {name=l357 lab=BLV_B7}
C {devices/iopin.sym} -1400 105 0 0 {name=p358 lab=BLVB_B7}
N -1400 105 -1360 105 {lab=BLVB_B7}
C {devices/lab_pin.sym} -1360 105 0 1 {name=l359 lab=BLVB_B7}
C {devices/iopin.sym} -1400 135 0 0 {name=p360 lab=BLM_B7}
N -1400 135 -1360 135 {lab=BLM_B7}
C {devices/lab_pin.sym} -1360 135 0 1 {name=l361 lab=BLM_B7}
C {devices/iopin.sym} -1400 165 0 0 {name=p362 lab=BLMB_B7}
N -1400 165 -1360 165 {lab=BLMB_B7}
C {devices/lab_pin.sym} -1360 165 0 1 {name=l363 lab=BLMB_B7}
C {devices/ipin.sym} -1200 -165 0 0 {name=p364 lab=SL_B8}
N -1200 -165 -1160 -165 {lab=SL_B8}
C {devices/lab_pin.sym} -1160 -165 0 1 {name=l365 lab=SL_B8}
C {devices/ipin.sym} -1200 -135 0 0 {name=p366 lab=SLB_B8}
N -1200 -135 -1160 -135 {lab=SLB_B8}
C {devices/lab_pin.sym} -1160 -135 0 1 {name=l367 lab=SLB_B8}
C {devices/iopin.sym} -1200 -105 0 0 {name=p368 lab=BLV_B8}
N -1200 -105 -1160 -105 {lab=BLV_B8}
C {devices/lab_pin.sym} -1160 -105 0 1 {name=l369 lab=BLV_B8}
C {devices/iopin.sym} -1200 -75 0 0 {name=p370 lab=BLVB_B8}
N -1200 -75 -1160 -75 {lab=BLVB_B8}
C {devices/lab_pin.sym} -1160 -75 0 1 {name=l371 lab=BLVB_B8}
C {devices/iopin.sym} -1200 -45 0 0 {name=p372 lab=BLM_B8}
N -1200 -45 -1160 -45 {lab=BLM_B8}
C {devices/lab_pin.sym} -1160 -45 0 1 {name=l373 lab=BLM_B8}
C {devices/iopin.sym} -1200 -15 0 0 {name=p374 lab=BLMB_B8}
N -1200 -15 -1160 -15 {lab=BLMB_B8}
C {devices/lab_pin.sym} -1160 -15 0 1 {name=l375 lab=BLMB_B8}
C {devices/ipin.sym} -1200 15 0 0 {name=p376 lab=SL_B9}
N -1200 15 -1160 15 {lab=SL_B9}
C {devices/lab_pin.sym} -1160 15 0 1 {name=l377 lab=SL_B9}
C {devices/ipin.sym} -1200 45 0 0 {name=p378 lab=SLB_B9}
N -1200 45 -1160 45 {lab=SLB_B9}
C {devices/lab_pin.sym} -1160 45 0 1 {name=l379 lab=SLB_B9}
C {devices/iopin.sym} -1200 75 0 0 {name=p380 lab=BLV_B9}
N -1200 75 -1160 75 {lab=BLV_B9}
C {devices/lab_pin.sym} -1160 75 0 1 {name=l381 lab=BLV_B9}
C {devices/iopin.sym} -1200 105 0 0 {name=p382 lab=BLVB_B9}
N -1200 105 -1160 105 {lab=BLVB_B9}
C {devices/lab_pin.sym} -1160 105 0 1 {name=l383 lab=BLVB_B9}
C {devices/iopin.sym} -1200 135 0 0 {name=p384 lab=BLM_B9}
N -1200 135 -1160 135 {lab=BLM_B9}
C {devices/lab_pin.sym} -1160 135 0 1 {name=l385 lab=BLM_B9}
C {devices/iopin.sym} -1200 165 0 0 {name=p386 lab=BLMB_B9}
N -1200 165 -1160 165 {lab=BLMB_B9}
C {devices/lab_pin.sym} -1160 165 0 1 {name=l387 lab=BLMB_B9}
C {devices/ipin.sym} -1000 -165 0 0 {name=p388 lab=SL_B10}
N -1000 -165 -960 -165 {lab=SL_B10}
C {devices/lab_pin.sym} -960 -165 0 1 {name=l389 lab=SL_B10}
C {devices/ipin.sym} -1000 -135 0 0 {name=p390 lab=SLB_B10}
N -1000 -135 -960 -135 {lab=SLB_B10}
C {devices/lab_pin.sym} -960 -135 0 1 {name=l391 lab=SLB_B10}
C {devices/iopin.sym} -1000 -105 0 0 {name=p392 lab=BLV_B10}
N -1000 -105 -960 -105 {lab=BLV_B10}
C {devices/lab_pin.sym} -960 -105 0 1 {name=l393 lab=BLV_B10}
C {devices/iopin.sym} -1000 -75 0 0 {name=p394 lab=BLVB_B10}
N -1000 -75 -960 -75 {lab=BLVB_B10}
C {devices/lab_pin.sym} -960 -75 0 1 {name=l395 lab=BLVB_B10}
C {devices/iopin.sym} -1000 -45 0 0 {name=p396 lab=BLM_B10}
N -1000 -45 -960 -45 {lab=BLM_B10}
C {devices/lab_pin.sym} -960 -45 0 1 {name=l397 lab=BLM_B10}
C {devices/iopin.sym} -1000 -15 0 0 {name=p398 lab=BLMB_B10}
N -1000 -15 -960 -15 {lab=BLMB_B10}
C {devices/lab_pin.sym} -960 -15 0 1 {name=l399 lab=BLMB_B10}
C {devices/ipin.sym} -1000 15 0 0 {name=p400 lab=SL_B11}
N -1000 15 -960 15 {lab=SL_B11}
C {devices/lab_pin.sym} -960 15 0 1 {name=l401 lab=SL_B11}
C {devices/ipin.sym} -1000 45 0 0 {name=p402 lab=SLB_B11}
N -1000 45 -960 45 {lab=SLB_B11}
C {devices/lab_pin.sym} -960 45 0 1 {name=l403 lab=SLB_B11}
C {devices/iopin.sym} -1000 75 0 0 {name=p404 lab=BLV_B11}
N -1000 75 -960 75 {lab=BLV_B11}
C {devices/lab_pin.sym} -960 75 0 1 {name=l405 lab=BLV_B11}
C {devices/iopin.sym} -1000 105 0 0 {name=p406 lab=BLVB_B11}
N -1000 105 -960 105 {lab=BLVB_B11}
C {devices/lab_pin.sym} -960 105 0 1 {name=l407 lab=BLVB_B11}
C {devices/iopin.sym} -1000 135 0 0 {name=p408 lab=BLM_B11}
N -1000 135 -960 135 {lab=BLM_B11}
C {devices/lab_pin.sym} -960 135 0 1 {name=l409 lab=BLM_B11}
C {devices/iopin.sym} -1000 165 0 0 {name=p410 lab=BLMB_B11}
N -1000 165 -960 165 {lab=BLMB_B11}
C {devices/lab_pin.sym} -960 165 0 1 {name=l411 lab=BLMB_B11}
C {devices/ipin.sym} -800 -165 0 0 {name=p412 lab=SL_B12}
N -800 -165 -760 -165 {lab=SL_B12}
C {devices/lab_pin.sym} -760 -165 0 1 {name=l413 lab=SL_B12}
C {devices/ipin.sym} -800 -135 0 0 {name=p414 lab=SLB_B12}
N -800 -135 -760 -135 {lab=SLB_B12}
C {devices/lab_pin.sym} -760 -135 0 1 {name=l415 lab=SLB_B12}
C {devices/iopin.sym} -800 -105 0 0 {name=p416 lab=BLV_B12}
N -800 -105 -760 -105 {lab=BLV_B12}
C {devices/lab_pin.sym} -760 -105 0 1 {name=l417 lab=BLV_B12}
C {devices/iopin.sym} -800 -75 0 0 {name=p418 lab=BLVB_B12}
N -800 -75 -760 -75 {lab=BLVB_B12}
C {devices/lab_pin.sym} -760 -75 0 1 {name=l419 lab=BLVB_B12}
C {devices/iopin.sym} -800 -45 0 0 {name=p420 lab=BLM_B12}
N -800 -45 -760 -45 {lab=BLM_B12}
C {devices/lab_pin.sym} -760 -45 0 1 {name=l421 lab=BLM_B12}
C {devices/iopin.sym} -800 -15 0 0 {name=p422 lab=BLMB_B12}
N -800 -15 -760 -15 {lab=BLMB_B12}
C {devices/lab_pin.sym} -760 -15 0 1 {name=l423 lab=BLMB_B12}
C {devices/ipin.sym} -800 15 0 0 {name=p424 lab=SL_B13}
N -800 15 -760 15 {lab=SL_B13}
C {devices/lab_pin.sym} -760 15 0 1 {name=l425 lab=SL_B13}
C {devices/ipin.sym} -800 45 0 0 {name=p426 lab=SLB_B13}
N -800 45 -760 45 {lab=SLB_B13}
C {devices/lab_pin.sym} -760 45 0 1 {name=l427 lab=SLB_B13}
C {devices/iopin.sym} -800 75 0 0 {name=p428 lab=BLV_B13}
N -800 75 -760 75 {lab=BLV_B13}
C {devices/lab_pin.sym} -760 75 0 1 {name=l429 lab=BLV_B13}
C {devices/iopin.sym} -800 105 0 0 {name=p430 lab=BLVB_B13}
N -800 105 -760 105 {lab=BLVB_B13}
C {devices/lab_pin.sym} -760 105 0 1 {name=l431 lab=BLVB_B13}
C {devices/iopin.sym} -800 135 0 0 {name=p432 lab=BLM_B13}
N -800 135 -760 135 {lab=BLM_B13}
C {devices/lab_pin.sym} -760 135 0 1 {name=l433 lab=BLM_B13}
C {devices/iopin.sym} -800 165 0 0 {name=p434 lab=BLMB_B13}
N -800 165 -760 165 {lab=BLMB_B13}
C {devices/lab_pin.sym} -760 165 0 1 {name=l435 lab=BLMB_B13}
C {devices/ipin.sym} -600 -165 0 0 {name=p436 lab=SL_B14}
N -600 -165 -560 -165 {lab=SL_B14}
C {devices/lab_pin.sym} -560 -165 0 1 {name=l437 lab=SL_B14}
C {devices/ipin.sym} -600 -135 0 0 {name=p438 lab=SLB_B14}
N -600 -135 -560 -135 {lab=SLB_B14}
C {devices/lab_pin.sym} -560 -135 0 1 {name=l439 lab=SLB_B14}
C {devices/iopin.sym} -600 -105 0 0 {name=p440 lab=BLV_B14}
N -600 -105 -560 -105 {lab=BLV_B14}
C {devices/lab_pin.sym} -560 -105 0 1 {name=l441 lab=BLV_B14}
C {devices/iopin.sym} -600 -75 0 0 {name=p442 lab=BLVB_B14}
N -600 -75 -560 -75 {lab=BLVB_B14}
C {devices/lab_pin.sym} -560 -75 0 1 {name=l443 lab=BLVB_B14}
C {devices/iopin.sym} -600 -45 0 0 {name=p444 lab=BLM_B14}
N -600 -45 -560 -45 {lab=BLM_B14}
C {devices/lab_pin.sym} -560 -45 0 1 {name=l445 lab=BLM_B14}
C {devices/iopin.sym} -600 -15 0 0 {name=p446 lab=BLMB_B14}
N -600 -15 -560 -15 {lab=BLMB_B14}
C {devices/lab_pin.sym} -560 -15 0 1 {name=l447 lab=BLMB_B14}
C {devices/ipin.sym} -600 15 0 0 {name=p448 lab=SL_B15}
N -600 15 -560 15 {lab=SL_B15}
C {devices/lab_pin.sym} -560 15 0 1 {name=l449 lab=SL_B15}
C {devices/ipin.sym} -600 45 0 0 {name=p450 lab=SLB_B15}
N -600 45 -560 45 {lab=SLB_B15}
C {devices/lab_pin.sym} -560 45 0 1 {name=l451 lab=SLB_B15}
C {devices/iopin.sym} -600 75 0 0 {name=p452 lab=BLV_B15}
N -600 75 -560 75 {lab=BLV_B15}
C {devices/lab_pin.sym} -560 75 0 1 {name=l453 lab=BLV_B15}
C {devices/iopin.sym} -600 105 0 0 {name=p454 lab=BLVB_B15}
N -600 105 -560 105 {lab=BLVB_B15}
C {devices/lab_pin.sym} -560 105 0 1 {name=l455 lab=BLVB_B15}
C {devices/iopin.sym} -600 135 0 0 {name=p456 lab=BLM_B15}
N -600 135 -560 135 {lab=BLM_B15}
C {devices/lab_pin.sym} -560 135 0 1 {name=l457 lab=BLM_B15}
C {devices/iopin.sym} -600 165 0 0 {name=p458 lab=BLMB_B15}
N -600 165 -560 165 {lab=BLMB_B15}
C {devices/lab_pin.sym} -560 165 0 1 {name=l459 lab=BLMB_B15}
