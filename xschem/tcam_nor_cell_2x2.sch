v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -560 -400 0 0 {name=p1 lab=WL_R0}
C {devices/iopin.sym} -560 -370 0 0 {name=p2 lab=ML_R0}
C {devices/ipin.sym} -560 -340 0 0 {name=p3 lab=WL_R1}
C {devices/iopin.sym} -560 -310 0 0 {name=p4 lab=ML_R1}
C {devices/ipin.sym} -560 -280 0 0 {name=p5 lab=SL_B0}
C {devices/ipin.sym} -560 -250 0 0 {name=p6 lab=SLB_B0}
C {devices/iopin.sym} -560 -220 0 0 {name=p7 lab=BLX_B0}
C {devices/iopin.sym} -560 -190 0 0 {name=p8 lab=BLXB_B0}
C {devices/iopin.sym} -560 -160 0 0 {name=p9 lab=BLY_B0}
C {devices/iopin.sym} -560 -130 0 0 {name=p10 lab=BLYB_B0}
C {devices/ipin.sym} -560 -100 0 0 {name=p11 lab=SL_B1}
C {devices/ipin.sym} -560 -70 0 0 {name=p12 lab=SLB_B1}
C {devices/iopin.sym} -560 -40 0 0 {name=p13 lab=BLX_B1}
C {devices/iopin.sym} -560 -10 0 0 {name=p14 lab=BLXB_B1}
C {devices/iopin.sym} -560 20 0 0 {name=p15 lab=BLY_B1}
C {devices/iopin.sym} -560 50 0 0 {name=p16 lab=BLYB_B1}
C {devices/iopin.sym} -560 80 0 0 {name=p17 lab=VDD}
C {devices/iopin.sym} -560 110 0 0 {name=p18 lab=VSS}
T {row 0} -320 -240 0 0 0.5 0.5 {}
C {tcam_nor_cell.sym} 0 0 0 0 {name=xr0b0}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l1 lab=WL_R0}
C {devices/lab_pin.sym} 180 40 0 1 {name=l2 lab=ML_R0}
C {devices/lab_pin.sym} -100 -140 1 0 {name=l3 lab=SL_B0}
C {devices/lab_pin.sym} -60 -140 1 0 {name=l4 lab=SLB_B0}
C {devices/lab_pin.sym} -20 -140 1 0 {name=l5 lab=BLX_B0}
C {devices/lab_pin.sym} 20 -140 1 0 {name=l6 lab=BLXB_B0}
C {devices/lab_pin.sym} 60 -140 1 0 {name=l7 lab=BLY_B0}
C {devices/lab_pin.sym} 100 -140 1 0 {name=l8 lab=BLYB_B0}
C {devices/lab_pin.sym} -40 140 3 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 40 140 3 0 {name=l10 lab=VSS}
C {tcam_nor_cell.sym} 560 0 0 0 {name=xr0b1}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l11 lab=WL_R0}
C {devices/lab_pin.sym} 740 40 0 1 {name=l12 lab=ML_R0}
C {devices/lab_pin.sym} 460 -140 1 0 {name=l13 lab=SL_B1}
C {devices/lab_pin.sym} 500 -140 1 0 {name=l14 lab=SLB_B1}
C {devices/lab_pin.sym} 540 -140 1 0 {name=l15 lab=BLX_B1}
C {devices/lab_pin.sym} 580 -140 1 0 {name=l16 lab=BLXB_B1}
C {devices/lab_pin.sym} 620 -140 1 0 {name=l17 lab=BLY_B1}
C {devices/lab_pin.sym} 660 -140 1 0 {name=l18 lab=BLYB_B1}
C {devices/lab_pin.sym} 520 140 3 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 600 140 3 0 {name=l20 lab=VSS}
T {row 1} -320 240 0 0 0.5 0.5 {}
C {tcam_nor_cell.sym} 0 480 0 0 {name=xr1b0}
C {devices/lab_pin.sym} -180 400 0 0 {name=l21 lab=WL_R1}
C {devices/lab_pin.sym} 180 520 0 1 {name=l22 lab=ML_R1}
C {devices/lab_pin.sym} -100 340 1 0 {name=l23 lab=SL_B0}
C {devices/lab_pin.sym} -60 340 1 0 {name=l24 lab=SLB_B0}
C {devices/lab_pin.sym} -20 340 1 0 {name=l25 lab=BLX_B0}
C {devices/lab_pin.sym} 20 340 1 0 {name=l26 lab=BLXB_B0}
C {devices/lab_pin.sym} 60 340 1 0 {name=l27 lab=BLY_B0}
C {devices/lab_pin.sym} 100 340 1 0 {name=l28 lab=BLYB_B0}
C {devices/lab_pin.sym} -40 620 3 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 40 620 3 0 {name=l30 lab=VSS}
C {tcam_nor_cell.sym} 560 480 0 0 {name=xr1b1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l31 lab=WL_R1}
C {devices/lab_pin.sym} 740 520 0 1 {name=l32 lab=ML_R1}
C {devices/lab_pin.sym} 460 340 1 0 {name=l33 lab=SL_B1}
C {devices/lab_pin.sym} 500 340 1 0 {name=l34 lab=SLB_B1}
C {devices/lab_pin.sym} 540 340 1 0 {name=l35 lab=BLX_B1}
C {devices/lab_pin.sym} 580 340 1 0 {name=l36 lab=BLXB_B1}
C {devices/lab_pin.sym} 620 340 1 0 {name=l37 lab=BLY_B1}
C {devices/lab_pin.sym} 660 340 1 0 {name=l38 lab=BLYB_B1}
C {devices/lab_pin.sym} 520 620 3 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 600 620 3 0 {name=l40 lab=VSS}
