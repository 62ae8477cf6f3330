v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -560 -400 0 0 {name=p1 lab=WL0_R0}
C {devices/ipin.sym} -560 -370 0 0 {name=p2 lab=WL1_R0}
C {devices/ipin.sym} -560 -340 0 0 {name=p3 lab=PCHB_R0}
C {devices/ipin.sym} -560 -310 0 0 {name=p4 lab=WL0_R1}
C {devices/ipin.sym} -560 -280 0 0 {name=p5 lab=WL1_R1}
C {devices/ipin.sym} -560 -250 0 0 {name=p6 lab=PCHB_R1}
C {devices/ipin.sym} -560 -220 0 0 {name=p7 lab=SL_B0}
C {devices/ipin.sym} -560 -190 0 0 {name=p8 lab=SLB_B0}
C {devices/iopin.sym} -560 -160 0 0 {name=p9 lab=BLV_B0}
C {devices/iopin.sym} -560 -130 0 0 {name=p10 lab=BLVB_B0}
C {devices/iopin.sym} -560 -100 0 0 {name=p11 lab=BLM_B0}
C {devices/iopin.sym} -560 -70 0 0 {name=p12 lab=BLMB_B0}
C {devices/ipin.sym} -560 -40 0 0 {name=p13 lab=SL_B1}
C {devices/ipin.sym} -560 -10 0 0 {name=p14 lab=SLB_B1}
C {devices/iopin.sym} -560 20 0 0 {name=p15 lab=BLV_B1}
C {devices/iopin.sym} -560 50 0 0 {name=p16 lab=BLVB_B1}
C {devices/iopin.sym} -560 80 0 0 {name=p17 lab=BLM_B1}
C {devices/iopin.sym} -560 110 0 0 {name=p18 lab=BLMB_B1}
C {devices/iopin.sym} -560 140 0 0 {name=p19 lab=ML0L_R0}
C {devices/iopin.sym} -560 170 0 0 {name=p20 lab=ML0R_R0}
C {devices/iopin.sym} -560 200 0 0 {name=p21 lab=ML1L_R0}
C {devices/iopin.sym} -560 230 0 0 {name=p22 lab=ML1R_R0}
C {devices/iopin.sym} -560 260 0 0 {name=p23 lab=ML0L_R1}
C {devices/iopin.sym} -560 290 0 0 {name=p24 lab=ML0R_R1}
C {devices/iopin.sym} -560 320 0 0 {name=p25 lab=ML1L_R1}
C {devices/iopin.sym} -560 350 0 0 {name=p26 lab=ML1R_R1}
C {devices/iopin.sym} -560 380 0 0 {name=p27 lab=VDD}
C {devices/iopin.sym} -560 410 0 0 {name=p28 lab=VSS}
C {tcam_nand_pair.sym} 0 0 0 0 {name=xr0b0}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l1 lab=WL0_R0}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l2 lab=WL1_R0}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l3 lab=PCHB_R0}
C {devices/lab_pin.sym} -180 40 0 0 {name=l4 lab=ML0L_R0}
C {devices/lab_pin.sym} -180 80 0 0 {name=l5 lab=ML1L_R0}
N 180 40 380 40 {lab=ML0_R0_MID}
N 180 80 380 80 {lab=ML1_R0_MID}
C {devices/lab_pin.sym} -100 -140 1 0 {name=l6 lab=SL_B0}
C {devices/lab_pin.sym} -60 -140 1 0 {name=l7 lab=SLB_B0}
C {devices/lab_pin.sym} -20 -140 1 0 {name=l8 lab=BLV_B0}
C {devices/lab_pin.sym} 20 -140 1 0 {name=l9 lab=BLVB_B0}
C {devices/lab_pin.sym} 60 -140 1 0 {name=l10 lab=BLM_B0}
C {devices/lab_pin.sym} 100 -140 1 0 {name=l11 lab=BLMB_B0}
C {devices/lab_pin.sym} -40 140 3 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 40 140 3 0 {name=l13 lab=VSS}
C {tcam_nand_pair.sym} 560 0 0 0 {name=xr0b1}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l14 lab=WL0_R0}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l15 lab=WL1_R0}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l16 lab=PCHB_R0}
C {devices/lab_pin.sym} 380 40 0 0 {name=l17 lab=ML0_R0_MID}
C {devices/lab_pin.sym} 380 80 0 0 {name=l18 lab=ML1_R0_MID}
C {devices/lab_pin.sym} 740 40 0 1 {name=l19 lab=ML0R_R0}
C {devices/lab_pin.sym} 740 80 0 1 {name=l20 lab=ML1R_R0}
C {devices/lab_pin.sym} 460 -140 1 0 {name=l21 lab=SL_B1}
C {devices/lab_pin.sym} 500 -140 1 0 {name=l22 lab=SLB_B1}
C {devices/lab_pin.sym} 540 -140 1 0 {name=l23 lab=BLV_B1}
C {devices/lab_pin.sym} 580 -140 1 0 {name=l24 lab=BLVB_B1}
C {devices/lab_pin.sym} 620 -140 1 0 {name=l25 lab=BLM_B1}
C {devices/lab_pin.sym} 660 -140 1 0 {name=l26 lab=BLMB_B1}
C {devices/lab_pin.sym} 520 140 3 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 600 140 3 0 {name=l28 lab=VSS}
T {row 0} -320 -240 0 0 0.5 0.5 {}
C {tcam_nand_pair.sym} 0 480 0 0 {name=xr1b0}
C {devices/lab_pin.sym} -180 400 0 0 {name=l29 lab=WL0_R1}
C {devices/lab_pin.sym} -180 420 0 0 {name=l30 lab=WL1_R1}
C {devices/lab_pin.sym} -180 460 0 0 {name=l31 lab=PCHB_R1}
C {devices/lab_pin.sym} -180 520 0 0 {name=l32 lab=ML0L_R1}
C {devices/lab_pin.sym} -180 560 0 0 {name=l33 lab=ML1L_R1}
N 180 520 380 520 {lab=ML0_R1_MID}
N 180 560 380 560 {lab=ML1_R1_MID}
C {devices/lab_pin.sym} -100 340 1 0 {name=l34 lab=SL_B0}
C {devices/lab_pin.sym} -60 340 1 0 {name=l35 lab=SLB_B0}
C {devices/lab_pin.sym} -20 340 1 0 {name=l36 lab=BLV_B0}
C {devices/lab_pin.sym} 20 340 1 0 {name=l37 lab=BLVB_B0}
C {devices/lab_pin.sym} 60 340 1 0 {name=l38 lab=BLM_B0}
C {devices/lab_pin.sym} 100 340 1 0 {name=l39 lab=BLMB_B0}
C {devices/lab_pin.sym} -40 620 3 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 40 620 3 0 {name=l41 lab=VSS}
C {tcam_nand_pair.sym} 560 480 0 0 {name=xr1b1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l42 lab=WL0_R1}
C {devices/lab_pin.sym} 380 420 0 0 {name=l43 lab=WL1_R1}
C {devices/lab_pin.sym} 380 460 0 0 {name=l44 lab=PCHB_R1}
C {devices/lab_pin.sym} 380 520 0 0 {name=l45 lab=ML0_R1_MID}
C {devices/lab_pin.sym} 380 560 0 0 {name=l46 lab=ML1_R1_MID}
C {devices/lab_pin.sym} 740 520 0 1 {name=l47 lab=ML0R_R1}
C {devices/lab_pin.sym} 740 560 0 1 {name=l48 lab=ML1R_R1}
C {devices/lab_pin.sym} 460 340 1 0 {name=l49 lab=SL_B1}
C {devices/lab_pin.sym} 500 340 1 0 {name=l50 lab=SLB_B1}
C {devices/lab_pin.sym} 540 340 1 0 {name=l51 lab=BLV_B1}
C {devices/lab_pin.sym} 580 340 1 0 {name=l52 lab=BLVB_B1}
C {devices/lab_pin.sym} 620 340 1 0 {name=l53 lab=BLM_B1}
C {devices/lab_pin.sym} 660 340 1 0 {name=l54 lab=BLMB_B1}
C {devices/lab_pin.sym} 520 620 3 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 600 620 3 0 {name=l56 lab=VSS}
T {row 1} -320 240 0 0 0.5 0.5 {}
