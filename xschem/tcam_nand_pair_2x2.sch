v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam.sheets.nand_pair_2x2; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_nand_pair.sym} 180 0 0 0 {name=xr0b0}
C {tcam_nand_pair.sym} 780 0 0 0 {name=xr0b1}
N 360 40 600 40 {lab=ML0_R0_MID}
C {devices/lab_wire.sym} 390 40 0 0 {name=l1 lab=ML0_R0_MID}
N 360 80 600 80 {lab=ML1_R0_MID}
C {devices/lab_wire.sym} 420 80 0 0 {name=l2 lab=ML1_R0_MID}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l3 lab=WL0_R0}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l4 lab=WL1_R0}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l5 lab=PCHB_R0}
C {devices/lab_pin.sym} 140 140 3 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 140 3 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 80 -140 1 0 {name=l8 lab=SL_B0}
C {devices/lab_pin.sym} 120 -140 1 0 {name=l9 lab=SLB_B0}
C {devices/lab_pin.sym} 160 -140 1 0 {name=l10 lab=BLV_B0}
C {devices/lab_pin.sym} 200 -140 1 0 {name=l11 lab=BLVB_B0}
C {devices/lab_pin.sym} 240 -140 1 0 {name=l12 lab=BLM_B0}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l13 lab=BLMB_B0}
C {devices/lab_pin.sym} 0 40 0 0 {name=l14 lab=ML0L_R0}
C {devices/lab_pin.sym} 0 80 0 0 {name=l15 lab=ML1L_R0}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l16 lab=WL0_R0}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l17 lab=WL1_R0}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l18 lab=PCHB_R0}
C {devices/lab_pin.sym} 740 140 3 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 140 3 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 680 -140 1 0 {name=l21 lab=SL_B1}
C {devices/lab_pin.sym} 720 -140 1 0 {name=l22 lab=SLB_B1}
C {devices/lab_pin.sym} 760 -140 1 0 {name=l23 lab=BLV_B1}
C {devices/lab_pin.sym} 800 -140 1 0 {name=l24 lab=BLVB_B1}
C {devices/lab_pin.sym} 840 -140 1 0 {name=l25 lab=BLM_B1}
C {devices/lab_pin.sym} 880 -140 0 1 {name=l26 lab=BLMB_B1}
C {devices/lab_pin.sym} 960 40 0 1 {name=l27 lab=ML0R_R0}
C {devices/lab_pin.sym} 960 80 0 1 {name=l28 lab=ML1R_R0}
C {tcam_nand_pair.sym} 180 500 0 0 {name=xr1b0}
C {tcam_nand_pair.sym} 780 500 0 0 {name=xr1b1}
N 360 540 600 540 {lab=ML0_R1_MID}
C {devices/lab_wire.sym} 390 540 0 0 {name=l29 lab=ML0_R1_MID}
N 360 580 600 580 {lab=ML1_R1_MID}
C {devices/lab_wire.sym} 420 580 0 0 {name=l30 lab=ML1_R1_MID}
C {devices/lab_pin.sym} 0 420 0 0 {name=l31 lab=WL0_R1}
C {devices/lab_pin.sym} 0 440 0 0 {name=l32 lab=WL1_R1}
C {devices/lab_pin.sym} 0 480 0 0 {name=l33 lab=PCHB_R1}
C {devices/lab_pin.sym} 140 640 3 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 220 640 3 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 80 360 1 0 {name=l36 lab=SL_B0}
C {devices/lab_pin.sym} 120 360 1 0 {name=l37 lab=SLB_B0}
C {devices/lab_pin.sym} 160 360 1 0 {name=l38 lab=BLV_B0}
C {devices/lab_pin.sym} 200 360 1 0 {name=l39 lab=BLVB_B0}
C {devices/lab_pin.sym} 240 360 1 0 {name=l40 lab=BLM_B0}
C {devices/lab_pin.sym} 280 360 0 1 {name=l41 lab=BLMB_B0}
C {devices/lab_pin.sym} 0 540 0 0 {name=l42 lab=ML0L_R1}
C {devices/lab_pin.sym} 0 580 0 0 {name=l43 lab=ML1L_R1}
C {devices/lab_pin.sym} 600 420 0 0 {name=l44 lab=WL0_R1}
C {devices/lab_pin.sym} 600 440 0 0 {name=l45 lab=WL1_R1}
C {devices/lab_pin.sym} 600 480 0 0 {name=l46 lab=PCHB_R1}
C {devices/lab_pin.sym} 740 640 3 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 820 640 3 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 680 360 1 0 {name=l49 lab=SL_B1}
C {devices/lab_pin.sym} 720 360 1 0 {name=l50 lab=SLB_B1}
C {devices/lab_pin.sym} 760 360 1 0 {name=l51 lab=BLV_B1}
C {devices/lab_pin.sym} 800 360 1 0 {name=l52 lab=BLVB_B1}
C {devices/lab_pin.sym} 840 360 1 0 {name=l53 lab=BLM_B1}
C {devices/lab_pin.sym} 880 360 0 1 {name=l54 lab=BLMB_B1}
C {devices/lab_pin.sym} 960 540 0 1 {name=l55 lab=ML0R_R1}
C {devices/lab_pin.sym} 960 580 0 1 {name=l56 lab=ML1R_R1}
C {devices/ipin.sym} -900 -165 0 0 {name=p57 lab=WL0_R0}
N -900 -165 -860 -165 {lab=WL0_R0}
C {devices/lab_pin.sym} -860 -165 0 1 {name=l58 lab=WL0_R0}
C {devices/ipin.sym} -900 -135 0 0 {name=p59 lab=WL1_R0}
N -900 -135 -860 -135 {lab=WL1_R0}
C {devices/lab_pin.sym} -860 -135 0 1 {name=l60 lab=WL1_R0}
C {devices/ipin.sym} -900 -105 0 0 {name=p61 lab=PCHB_R0}
N -900 -105 -860 -105 {lab=PCHB_R0}
C {devices/lab_pin.sym} -860 -105 0 1 {name=l62 lab=PCHB_R0}
C {devices/ipin.sym} -900 -75 0 0 {name=p63 lab=WL0_R1}
N -900 -75 -860 -75 {lab=WL0_R1}
C {devices/lab_pin.sym} -860 -75 0 1 {name=l64 lab=WL0_R1}
C {devices/ipin.sym} -900 -45 0 0 {name=p65 lab=WL1_R1}
N -900 -45 -860 -45 {lab=WL1_R1}
C {devices/lab_pin.sym} -860 -45 0 1 {name=l66 lab=WL1_R1}
C {devices/ipin.sym} -900 -15 0 0 {name=p67 lab=PCHB_R1}
N -900 -15 -860 -15 {lab=PCHB_R1}
C {devices/lab_pin.sym} -860 -15 0 1 {name=l68 lab=PCHB_R1}
C {devices/ipin.sym} -900 15 0 0 {name=p69 lab=SL_B0}
N -900 15 -860 15 {lab=SL_B0}
C {devices/lab_pin.sym} -860 15 0 1 {name=l70 lab=SL_B0}
C {devices/ipin.sym} -900 45 0 0 {name=p71 lab=SLB_B0}
N -900 45 -860 45 {lab=SLB_B0}
C {devices/lab_pin.sym} -860 45 0 1 {name=l72 lab=SLB_B0}
C {devices/iopin.sym} -900 75 0 0 {name=p73 lab=BLV_B0}
N -900 75 -860 75 {lab=BLV_B0}
C {devices/lab_pin.sym} -860 75 0 1 {name=l74 lab=BLV_B0}
C {devices/iopin.sym} -900 105 0 0 {name=p75 lab=BLVB_B0}
N -900 105 -860 105 {lab=BLVB_B0}
C {devices/lab_pin.sym} -860 105 0 1 {name=l76 lab=BLVB_B0}
C {devices/iopin.sym} -900 135 0 0 {name=p77 lab=BLM_B0}
N -900 135 -860 135 {lab=BLM_B0}
C {devices/lab_pin.sym} -860 135 0 1 {name=l78 lab=BLM_B0}
C {devices/iopin.sym} -900 165 0 0 {name=p79 lab=BLMB_B0}
N -900 165 -860 165 {lab=BLMB_B0}
C {devices/lab_pin.sym} -860 165 0 1 {name=l80 lab=BLMB_B0}
C {devices/ipin.sym} -700 -165 0 0 {name=p81 lab=SL_B1}
N -700 -165 -660 -165 {lab=SL_B1}
C {devices/lab_pin.sym} -660 -165 0 1 {name=l82 lab=SL_B1}
C {devices/ipin.sym} -700 -135 0 0 {name=p83 lab=SLB_B1}
N -700 -135 -660 -135 {lab=SLB_B1}
C {devices/lab_pin.sym} -660 -135 0 1 {name=l84 lab=SLB_B1}
C {devices/iopin.sym} -700 -105 0 0 {name=p85 lab=BLV_B1}
N -700 -105 -660 -105 {lab=BLV_B1}
C {devices/lab_pin.sym} -660 -105 0 1 {name=l86 lab=BLV_B1}
C {devices/iopin.sym} -700 -75 0 0 {name=p87 lab=BLVB_B1}
N -700 -75 -660 -75 {lab=BLVB_B1}
C {devices/lab_pin.sym} -660 -75 0 1 {name=l88 lab=BLVB_B1}
C {devices/iopin.sym} -700 -45 0 0 {name=p89 lab=BLM_B1}
N -700 -45 -660 -45 {lab=BLM_B1}
C {devices/lab_pin.sym} -660 -45 0 1 {name=l90 lab=BLM_B1}
C {devices/iopin.sym} -700 -15 0 0 {name=p91 lab=BLMB_B1}
N -700 -15 -660 -15 {lab=BLMB_B1}
C {devices/lab_pin.sym} -660 -15 0 1 {name=l92 lab=BLMB_B1}
C {devices/iopin.sym} -700 15 0 0 {name=p93 lab=ML0L_R0}
N -700 15 -660 15 {lab=ML0L_R0}
C {devices/lab_pin.sym} -660 15 0 1 {name=l94 lab=ML0L_R0}
C {devices/iopin.sym} -700 45 0 0 {name=p95 lab=ML0R_R0}
N -700 45 -660 45 {lab=ML0R_R0}
C {devices/lab_pin.sym} -660 45 0 1 {name=l96 lab=ML0R_R0}
C {devices/iopin.sym} -700 75 0 0 {name=p97 lab=ML1L_R0}
N -700 75 -660 75 {lab=ML1L_R0}
C {devices/lab_pin.sym} -660 75 0 1 {name=l98 lab=ML1L_R0}
C {devices/iopin.sym} -700 105 0 0 {name=p99 lab=ML1R_R0}
N -700 105 -660 105 {lab=ML1R_R0}
C {devices/lab_pin.sym} -660 105 0 1 {name=l100 lab=ML1R_R0}
C {devices/iopin.sym} -700 135 0 0 {name=p101 lab=ML0L_R1}
N -700 135 -660 135 {lab=ML0L_R1}
C {devices/lab_pin.sym} -660 135 0 1 {name=l102 lab=ML0L_R1}
C {devices/iopin.sym} -700 165 0 0 {name=p103 lab=ML0R_R1}
N -700 165 -660 165 {lab=ML0R_R1}
C {devices/lab_pin.sym} -660 165 0 1 {name=l104 lab=ML0R_R1}
C {devices/iopin.sym} -500 -165 0 0 {name=p105 lab=ML1L_R1}
N -500 -165 -460 -165 {lab=ML1L_R1}
C {devices/lab_pin.sym} -460 -165 0 1 {name=l106 lab=ML1L_R1}
C {devices/iopin.sym} -500 -135 0 0 {name=p107 lab=ML1R_R1}
N -500 -135 -460 -135 {lab=ML1R_R1}
C {devices/lab_pin.sym} -460 -135 0 1 {name=l108 lab=ML1R_R1}
C {devices/iopin.sym} -500 -105 0 0 {name=p109 lab=VDD}
N -500 -105 -460 -105 {lab=VDD}
C {devices/lab_pin.sym} -460 -105 0 1 {name=l110 lab=VDD}
C {devices/iopin.sym} -500 -75 0 0 {name=p111 lab=VSS}
N -500 -75 -460 -75 {lab=VSS}
C {devices/lab_pin.sym} -460 -75 0 1 {name=l112 lab=VSS}
