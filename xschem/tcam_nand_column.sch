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
C {devices/lab_pin.sym} -180 2320 0 0 {name=l14 lab=WL0_R0}
C {devices/lab_pin.sym} -180 2340 0 0 {name=l15 lab=WL1_R0}
C {devices/lab_pin.sym} -180 2380 0 0 {name=l16 lab=PCHB_R0}
C {devices/lab_pin.sym} -100 2260 1 0 {name=l17 lab=SL}
C {devices/lab_pin.sym} -60 2260 1 0 {name=l18 lab=SLB}
C {devices/lab_pin.sym} -20 2260 1 0 {name=l19 lab=BLV}
C {devices/lab_pin.sym} 20 2260 1 0 {name=l20 lab=BLVB}
C {devices/lab_pin.sym} 60 2260 1 0 {name=l21 lab=BLM}
C {devices/lab_pin.sym} 100 2260 0 1 {name=l22 lab=BLMB}
C {devices/lab_pin.sym} -180 2440 0 0 {name=l23 lab=ML0L_R0}
C {devices/lab_pin.sym} 180 2440 0 1 {name=l24 lab=ML0R_R0}
C {devices/lab_pin.sym} -180 2480 0 0 {name=l25 lab=ML1L_R0}
C {devices/lab_pin.sym} 180 2480 0 1 {name=l26 lab=ML1R_R0}
C {devices/lab_pin.sym} -40 2540 3 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 40 2540 3 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} -180 1920 0 0 {name=l29 lab=WL0_R1}
C {devices/lab_pin.sym} -180 1940 0 0 {name=l30 lab=WL1_R1}
C {devices/lab_pin.sym} -180 1980 0 0 {name=l31 lab=PCHB_R1}
C {devices/lab_pin.sym} -100 1860 1 0 {name=l32 lab=SL}
C {devices/lab_pin.sym} -60 1860 1 0 {name=l33 lab=SLB}
C {devices/lab_pin.sym} -20 1860 1 0 {name=l34 lab=BLV}
C {devices/lab_pin.sym} 20 1860 1 0 {name=l35 lab=BLVB}
C {devices/lab_pin.sym} 60 1860 1 0 {name=l36 lab=BLM}
C {devices/lab_pin.sym} 100 1860 0 1 {name=l37 lab=BLMB}
C {devices/lab_pin.sym} -180 2040 0 0 {name=l38 lab=ML0L_R1}
C {devices/lab_pin.sym} 180 2040 0 1 {name=l39 lab=ML0R_R1}
C {devices/lab_pin.sym} -180 2080 0 0 {name=l40 lab=ML1L_R1}
C {devices/lab_pin.sym} 180 2080 0 1 {name=l41 lab=ML1R_R1}
C {devices/lab_pin.sym} -40 2140 3 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 40 2140 3 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} -180 1520 0 0 {name=l44 lab=WL0_R2}
C {devices/lab_pin.sym} -180 1540 0 0 {name=l45 lab=WL1_R2}
C {devices/lab_pin.sym} -180 1580 0 0 {name=l46 lab=PCHB_R2}
C {devices/lab_pin.sym} -100 1460 1 0 {name=l47 lab=SL}
C {devices/lab_pin.sym} -60 1460 1 0 {name=l48 lab=SLB}
C {devices/lab_pin.sym} -20 1460 1 0 {name=l49 lab=BLV}
C {devices/lab_pin.sym} 20 1460 1 0 {name=l50 lab=BLVB}
C {devices/lab_pin.sym} 60 1460 1 0 {name=l51 lab=BLM}
C {devices/lab_pin.sym} 100 1460 0 1 {name=l52 lab=BLMB}
C {devices/lab_pin.sym} -180 1640 0 0 {name=l53 lab=ML0L_R2}
C {devices/lab_pin.sym} 180 1640 0 1 {name=l54 lab=ML0R_R2}
C {devices/lab_pin.sym} -180 1680 0 0 {name=l55 lab=ML1L_R2}
C {devices/lab_pin.sym} 180 1680 0 1 {name=l56 lab=ML1R_R2}
C {devices/lab_pin.sym} -40 1740 3 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 40 1740 3 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} -180 1120 0 0 {name=l59 lab=WL0_R3}
C {devices/lab_pin.sym} -180 1140 0 0 {name=l60 lab=WL1_R3}
C {devices/lab_pin.sym} -180 1180 0 0 {name=l61 lab=PCHB_R3}
C {devices/lab_pin.sym} -100 1060 1 0 {name=l62 lab=SL}
C {devices/lab_pin.sym} -60 1060 1 0 {name=l63 lab=SLB}
C {devices/lab_pin.sym} -20 1060 1 0 {name=l64 lab=BLV}
C {devices/lab_pin.sym} 20 1060 1 0 {name=l65 lab=BLVB}
C {devices/lab_pin.sym} 60 1060 1 0 {name=l66 lab=BLM}
C {devices/lab_pin.sym} 100 1060 0 1 {name=l67 lab=BLMB}
C {devices/lab_pin.sym} -180 1240 0 0 {name=l68 lab=ML0L_R3}
C {devices/lab_pin.sym} 180 1240 0 1 {name=l69 lab=ML0R_R3}
C {devices/lab_pin.sym} -180 1280 0 0 {name=l70 lab=ML1L_R3}
C {devices/lab_pin.sym} 180 1280 0 1 {name=l71 lab=ML1R_R3}
C {devices/lab_pin.sym} -40 1340 3 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 40 1340 3 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} -180 720 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -180 740 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -180 780 0 0 {name=l76 lab=PCHB_R4}
C {devices/lab_pin.sym} -100 660 1 0 {name=l77 lab=SL}
C {devices/lab_pin.sym} -60 660 1 0 {name=l78 lab=SLB}
C {devices/lab_pin.sym} -20 660 1 0 {name=l79 lab=BLV}
C {devices/lab_pin.sym} 20 660 1 0 {name=l80 lab=BLVB}
C {devices/lab_pin.sym} 60 660 1 0 {name=l81 lab=BLM}
C {devices/lab_pin.sym} 100 660 0 1 {name=l82 lab=BLMB}
C {devices/lab_pin.sym} -180 840 0 0 {name=l83 lab=ML0L_R4}
C {devices/lab_pin.sym} 180 840 0 1 {name=l84 lab=ML0R_R4}
C {devices/lab_pin.sym} -180 880 0 0 {name=l85 lab=ML1L_R4}
C {devices/lab_pin.sym} 180 880 0 1 {name=l86 lab=ML1R_R4}
C {devices/lab_pin.sym} -40 940 3 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 40 940 3 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} -180 320 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} -180 340 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} -180 380 0 0 {name=l91 lab=PCHB_R5}
C {devices/lab_pin.sym} -100 260 1 0 {name=l92 lab=SL}
C {devices/lab_pin.sym} -60 260 1 0 {name=l93 lab=SLB}
C {devices/lab_pin.sym} -20 260 1 0 {name=l94 lab=BLV}
C {devices/lab_pin.sym} 20 260 1 0 {name=l95 lab=BLVB}
C {devices/lab_pin.sym} 60 260 1 0 {name=l96 lab=BLM}
C {devices/lab_pin.sym} 100 260 0 1 {name=l97 lab=BLMB}
C {devices/lab_pin.sym} -180 440 0 0 {name=l98 lab=ML0L_R5}
C {devices/lab_pin.sym} 180 440 0 1 {name=l99 lab=ML0R_R5}
C {devices/lab_pin.sym} -180 480 0 0 {name=l100 lab=ML1L_R5}
C {devices/lab_pin.sym} 180 480 0 1 {name=l101 lab=ML1R_R5}
C {devices/lab_pin.sym} -40 540 3 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 40 540 3 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} -1140 2360 0 0 {name=l104 lab=A0}
C {devices/lab_pin.sym} -1140 2380 0 0 {name=l105 lab=A1}
C {devices/lab_pin.sym} -1140 2400 0 0 {name=l106 lab=A2}
C {devices/lab_pin.sym} -1140 2420 0 0 {name=l107 lab=SEL}
C {devices/lab_pin.sym} -1140 2440 0 0 {name=l108 lab=PHASE}
C {devices/lab_pin.sym} -860 2340 0 1 {name=l109 lab=WL0_R0}
C {devices/lab_pin.sym} -860 2360 0 1 {name=l110 lab=WL1_R0}
C {devices/lab_pin.sym} -860 2380 0 1 {name=l111 lab=WL0_R1}
C {devices/lab_pin.sym} -860 2400 0 1 {name=l112 lab=WL1_R1}
C {devices/lab_pin.sym} -860 2420 0 1 {name=l113 lab=WL0_R2}
C {devices/lab_pin.sym} -860 2440 0 1 {name=l114 lab=WL1_R2}
C {devices/lab_pin.sym} -860 2460 0 1 {name=l115 lab=WL0_R3}
C {devices/lab_pin.sym} -860 2480 0 1 {name=l116 lab=WL1_R3}
C {devices/lab_pin.sym} -1000 2520 3 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} -980 2520 3 0 {name=l118 lab=VSS}
C {devices/ipin.sym} -2800 -165 0 0 {name=p119 lab=A0}
N -2800 -165 -2760 -165 {lab=A0}
C {devices/lab_pin.sym} -2760 -165 0 1 {name=l120 lab=A0}
C {devices/ipin.sym} -2800 -135 0 0 {name=p121 lab=A1}
N -2800 -135 -2760 -135 {lab=A1}
C {devices/lab_pin.sym} -2760 -135 0 1 {name=l122 lab=A1}
C {devices/ipin.sym} -2800 -105 0 0 {name=p123 lab=A2}
N -2800 -105 -2760 -105 {lab=A2}
C {devices/lab_pin.sym} -2760 -105 0 1 {name=l124 lab=A2}
C {devices/ipin.sym} -2800 -75 0 0 {name=p125 lab=SEL}
N -2800 -75 -2760 -75 {lab=SEL}
C {devices/lab_pin.sym} -2760 -75 0 1 {name=l126 lab=SEL}
C {devices/ipin.sym} -2800 -45 0 0 {name=p127 lab=PHASE}
N -2800 -45 -2760 -45 {lab=PHASE}
C {devices/lab_pin.sym} -2760 -45 0 1 {name=l128 lab=PHASE}
C {devices/ipin.sym} -2800 -15 0 0 {name=p129 lab=WE}
N -2800 -15 -2760 -15 {lab=WE}
C {devices/lab_pin.sym} -2760 -15 0 1 {name=l130 lab=WE}
C {devices/ipin.sym} -2800 15 0 0 {name=p131 lab=BLPB}
N -2800 15 -2760 15 {lab=BLPB}
C {devices/lab_pin.sym} -2760 15 0 1 {name=l132 lab=BLPB}
C {devices/ipin.sym} -2800 45 0 0 {name=p133 lab=WDATA}
N -2800 45 -2760 45 {lab=WDATA}
C {devices/lab_pin.sym} -2760 45 0 1 {name=l134 lab=WDATA}
C {devices/ipin.sym} -2800 75 0 0 {name=p135 lab=WMASK}
N -2800 75 -2760 75 {lab=WMASK}
C {devices/lab_pin.sym} -2760 75 0 1 {name=l136 lab=WMASK}
C {devices/ipin.sym} -2800 105 0 0 {name=p137 lab=SAE}
N -2800 105 -2760 105 {lab=SAE}
C {devices/lab_pin.sym} -2760 105 0 1 {name=l138 lab=SAE}
C {devices/opin.sym} -2800 135 0 0 {name=p139 lab=RDATA}
N -2800 135 -2760 135 {lab=RDATA}
C {devices/lab_pin.sym} -2760 135 0 1 {name=l140 lab=RDATA}
C {devices/opin.sym} -2800 165 0 0 {name=p141 lab=RMASK}
N -2800 165 -2760 165 {lab=RMASK}
C {devices/lab_pin.sym} -2760 165 0 1 {name=l142 lab=RMASK}
C {devices/opin.sym} -2600 -165 0 0 {name=p143 lab=WL0_R0}
N -2600 -165 -2560 -165 {lab=WL0_R0}
C {devices/lab_pin.sym} -2560 -165 0 1 {name=l144 lab=WL0_R0}
C {devices/opin.sym} -2600 -135 0 0 {name=p145 lab=WL1_R0}
N -2600 -135 -2560 -135 {lab=WL1_R0}
C {devices/lab_pin.sym} -2560 -135 0 1 {name=l146 lab=WL1_R0}
C {devices/opin.sym} -2600 -105 0 0 {name=p147 lab=WL0_R1}
N -2600 -105 -2560 -105 {lab=WL0_R1}
C {devices/lab_pin.sym} -2560 -105 0 1 {name=l148 lab=WL0_R1}
C {devices/opin.sym} -2600 -75 0 0 {name=p149 lab=WL1_R1}
N -2600 -75 -2560 -75 {lab=WL1_R1}
C {devices/lab_pin.sym} -2560 -75 0 1 {name=l150 lab=WL1_R1}
C {devices/opin.sym} -2600 -45 0 0 {name=p151 lab=WL0_R2}
N -2600 -45 -2560 -45 {lab=WL0_R2}
C {devices/lab_pin.sym} -2560 -45 0 1 {name=l152 lab=WL0_R2}
C {devices/opin.sym} -2600 -15 0 0 {name=p153 lab=WL1_R2}
N -2600 -15 -2560 -15 {lab=WL1_R2}
C {devices/lab_pin.sym} -2560 -15 0 1 {name=l154 lab=WL1_R2}
C {devices/opin.sym} -2600 15 0 0 {name=p155 lab=WL0_R3}
N -2600 15 -2560 15 {lab=WL0_R3}
C {devices/lab_pin.sym} -2560 15 0 1 {name=l156 lab=WL0_R3}
C {devices/opin.sym} -2600 45 0 0 {name=p157 lab=WL1_R3}
N -2600 45 -2560 45 {lab=WL1_R3}
C {devices/lab_pin.sym} -2560 45 0 1 {name=l158 lab=WL1_R3}
C {devices/iopin.sym} -2600 75 0 0 {name=p159 lab=SL}
N -2600 75 -2560 75 {lab=SL}
C {devices/lab_pin.sym} -2560 75 0 1 {name=l160 lab=SL}
C {devices/iopin.sym} -2600 105 0 0 {name=p161 lab=SLB}
N -2600 105 -2560 105 {lab=SLB}
C {devices/lab_pin.sym} -2560 105 0 1 {name=l162 lab=SLB}
C {devices/iopin.sym} -2600 135 0 0 {name=p163 lab=BLV}
N -2600 135 -2560 135 {lab=BLV}
C {devices/lab_pin.sym} -2560 135 0 1 {name=l164 lab=BLV}
C {devices/iopin.sym} -2600 165 0 0 {name=p165 lab=BLVB}
N -2600 165 -2560 165 {lab=BLVB}
C {devices/lab_pin.sym} -2560 165 0 1 {name=l166 lab=BLVB}
C {devices/iopin.sym} -2400 -165 0 0 {name=p167 lab=BLM}
N -2400 -165 -2360 -165 {lab=BLM}
C {devices/lab_pin.sym} -2360 -165 0 1 {name=l168 lab=BLM}
C {devices/iopin.sym} -2400 -135 0 0 {name=p169 lab=BLMB}
N -2400 -135 -2360 -135 {lab=BLMB}
C {devices/lab_pin.sym} -2360 -135 0 1 {name=l170 lab=BLMB}
C {devices/ipin.sym} -2400 -105 0 0 {name=p171 lab=PCHB_R0}
N -2400 -105 -2360 -105 {lab=PCHB_R0}
C {devices/lab_pin.sym} -2360 -105 0 1 {name=l172 lab=PCHB_R0}
C {devices/iopin.sym} -2400 -75 0 0 {name=p173 lab=ML0L_R0}
N -2400 -75 -2360 -75 {lab=ML0L_R0}
C {devices/lab_pin.sym} -2360 -75 0 1 {name=l174 lab=ML0L_R0}
C {devices/iopin.sym} -2400 -45 0 0 {name=p175 lab=ML0R_R0}
N -2400 -45 -2360 -45 {lab=ML0R_R0}
C {devices/lab_pin.sym} -2360 -45 0 1 {name=l176 lab=ML0R_R0}
C {devices/iopin.sym} -2400 -15 0 0 {name=p177 lab=ML1L_R0}
N -2400 -15 -2360 -15 {lab=ML1L_R0}
C {devices/lab_pin.sym} -2360 -15 0 1 {name=l178 lab=ML1L_R0}
C {devices/iopin.sym} -2400 15 0 0 {name=p179 lab=ML1R_R0}
N -2400 15 -2360 15 {lab=ML1R_R0}
C {devices/lab_pin.sym} -2360 15 0 1 {name=l180 lab=ML1R_R0}
C {devices/ipin.sym} -2400 45 0 0 {name=p181 lab=PCHB_R1}
N -2400 45 -2360 45 {lab=PCHB_R1}
C {devices/lab_pin.sym} -2360 45 0 1 {name=l182 lab=PCHB_R1}
C {devices/iopin.sym} -2400 75 0 0 {name=p183 lab=ML0L_R1}
N -2400 75 -2360 75 {lab=ML0L_R1}
C {devices/lab_pin.sym} -2360 75 0 1 {name=l184 lab=ML0L_R1}
C {devices/iopin.sym} -2400 105 0 0 {name=p185 lab=ML0R_R1}
N -2400 105 -2360 105 {lab=ML0R_R1}
C {devices/lab_pin.sym} -2360 105 0 1 {name=l186 lab=ML0R_R1}
C {devices/iopin.sym} -2400 135 0 0 {name=p187 lab=ML1L_R1}
N -2400 135 -2360 135 {lab=ML1L_R1}
C {devices/lab_pin.sym} -2360 135 0 1 {name=l188 lab=ML1L_R1}
C {devices/iopin.sym} -2400 165 0 0 {name=p189 lab=ML1R_R1}
N -2400 165 -2360 165 {lab=ML1R_R1}
C {devices/lab_pin.sym} -2360 165 0 1 {name=l190 lab=ML1R_R1}
C {devices/ipin.sym} -2200 -165 0 0 {name=p191 lab=PCHB_R2}
N -2200 -165 -2160 -165 {lab=PCHB_R2}
C {devices/lab_pin.sym} -2160 -165 0 1 {name=l192 lab=PCHB_R2}
C {devices/iopin.sym} -2200 -135 0 0 {name=p193 lab=ML0L_R2}
N -2200 -135 -2160 -135 {lab=ML0L_R2}
C {devices/lab_pin.sym} -2160 -135 0 1 {name=l194 lab=ML0L_R2}
C {devices/iopin.sym} -2200 -105 0 0 {name=p195 lab=ML0R_R2}
N -2200 -105 -2160 -105 {lab=ML0R_R2}
C {devices/lab_pin.sym} -2160 -105 0 1 {name=l196 lab=ML0R_R2}
C {devices/iopin.sym} -2200 -75 0 0 {name=p197 lab=ML1L_R2}
N -2200 -75 -2160 -75 {lab=ML1L_R2}
C {devices/lab_pin.sym} -2160 -75 0 1 {name=l198 lab=ML1L_R2}
C {devices/iopin.sym} -2200 -45 0 0 {name=p199 lab=ML1R_R2}
N -2200 -45 -2160 -45 {lab=ML1R_R2}
C {devices/lab_pin.sym} -2160 -45 0 1 {name=l200 lab=ML1R_R2}
C {devices/ipin.sym} -2200 -15 0 0 {name=p201 lab=PCHB_R3}
N -2200 -15 -2160 -15 {lab=PCHB_R3}
C {devices/lab_pin.sym} -2160 -15 0 1 {name=l202 lab=PCHB_R3}
C {devices/iopin.sym} -2200 15 0 0 {name=p203 lab=ML0L_R3}
N -2200 15 -2160 15 {lab=ML0L_R3}
C {devices/lab_pin.sym} -2160 15 0 1 {name=l204 lab=ML0L_R3}
C {devices/iopin.sym} -2200 45 0 0 {name=p205 lab=ML0R_R3}
N -2200 45 -2160 45 {lab=ML0R_R3}
C {devices/lab_pin.sym} -2160 45 0 1 {name=l206 lab=ML0R_R3}
C {devices/iopin.sym} -2200 75 0 0 {name=p207 lab=ML1L_R3}
N -2200 75 -2160 75 {lab=ML1L_R3}
C {devices/lab_pin.sym} -2160 75 0 1 {name=l208 lab=ML1L_R3}
C {devices/iopin.sym} -2200 105 0 0 {name=p209 lab=ML1R_R3}
N -2200 105 -2160 105 {lab=ML1R_R3}
C {devices/lab_pin.sym} -2160 105 0 1 {name=l210 lab=ML1R_R3}
C {devices/ipin.sym} -2200 135 0 0 {name=p211 lab=PCHB_R4}
N -2200 135 -2160 135 {lab=PCHB_R4}
C {devices/lab_pin.sym} -2160 135 0 1 {name=l212 lab=PCHB_R4}
C {devices/iopin.sym} -2200 165 0 0 {name=p213 lab=ML0L_R4}
N -2200 165 -2160 165 {lab=ML0L_R4}
C {devices/lab_pin.sym} -2160 165 0 1 {name=l214 lab=ML0L_R4}
C {devices/iopin.sym} -2000 -165 0 0 {name=p215 lab=ML0R_R4}
N -2000 -165 -1960 -165 {lab=ML0R_R4}
C {devices/lab_pin.sym} -1960 -165 0 1 {name=l216 lab=ML0R_R4}
C {devices/iopin.sym} -2000 -135 0 0 {name=p217 lab=ML1L_R4}
N -2000 -135 -1960 -135 {lab=ML1L_R4}
C {devices/lab_pin.sym} -1960 -135 0 1 {name=l218 lab=ML1L_R4}
C {devices/iopin.sym} -2000 -105 0 0 {name=p219 lab=ML1R_R4}
N -2000 -105 -1960 -105 {lab=ML1R_R4}
C {devices/lab_pin.sym} -1960 -105 0 1 {name=l220 lab=ML1R_R4}
C {devices/ipin.sym} -2000 -75 0 0 {name=p221 lab=PCHB_R5}
N -2000 -75 -1960 -75 {lab=PCHB_R5}
C {devices/lab_pin.sym} -1960 -75 0 1 {name=l222 lab=PCHB_R5}
C {devices/iopin.sym} -2000 -45 0 0 {name=p223 lab=ML0L_R5}
N -2000 -45 -1960 -45 {lab=ML0L_R5}
C {devices/lab_pin.sym} -1960 -45 0 1 {name=l224 lab=ML0L_R5}
C {devices/iopin.sym} -2000 -15 0 0 {name=p225 lab=ML0R_R5}
N -2000 -15 -1960 -15 {lab=ML0R_R5}
C {devices/lab_pin.sym} -1960 -15 0 1 {name=l226 lab=ML0R_R5}
C {devices/iopin.sym} -2000 15 0 0 {name=p227 lab=ML1L_R5}
N -2000 15 -1960 15 {lab=ML1L_R5}
C {devices/lab_pin.sym} -1960 15 0 1 {name=l228 lab=ML1L_R5}
C {devices/iopin.sym} -2000 45 0 0 {name=p229 lab=ML1R_R5}
N -2000 45 -1960 45 {lab=ML1R_R5}
C {devices/lab_pin.sym} -1960 45 0 1 {name=l230 lab=ML1R_R5}
C {devices/iopin.sym} -2000 75 0 0 {name=p231 lab=VDD}
N -2000 75 -1960 75 {lab=VDD}
C {devices/lab_pin.sym} -1960 75 0 1 {name=l232 lab=VDD}
C {devices/iopin.sym} -2000 105 0 0 {name=p233 lab=VSS}
N -2000 105 -1960 105 {lab=VSS}
C {devices/lab_pin.sym} -1960 105 0 1 {name=l234 lab=VSS}
