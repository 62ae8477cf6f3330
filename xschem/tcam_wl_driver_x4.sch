v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/wl_driver_x4.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_row_decoder.sym} 300 300 0 0 {name=xdecoder}
C {devices/lab_pin.sym} 300 420 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 320 420 0 1 {name=l2 lab=VSS}
C {devices/ipin.sym} 0 280 0 0 {name=p3 lab=A0}
N 0 280 160 280 {lab=A0}
C {devices/ipin.sym} 0 300 0 0 {name=p4 lab=A1}
N 0 300 160 300 {lab=A1}
C {devices/ipin.sym} 0 320 0 0 {name=p5 lab=A2}
N 0 320 160 320 {lab=A2}
C {devices/ipin.sym} 0 340 0 0 {name=p6 lab=SEL}
N 0 340 160 340 {lab=SEL}
N 440 240 500 240 {lab=PHASE}
N 440 260 540 260 {lab=ROW0}
N 440 280 580 280 {lab=ROW1}
N 440 300 620 300 {lab=ROW2}
N 440 320 660 320 {lab=ROW3}
N 440 340 700 340 {lab=COL0}
N 440 360 740 360 {lab=COL1}
C {devices/ipin.sym} 500 100 0 0 {name=p7 lab=PHASE}
C {tcam_wl_driver_r0.sym} 1200 700 0 0 {name=xdriver0}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l9 lab=VSS}
N 500 760 1060 760 {lab=PHASE}
N 540 640 1060 640 {lab=ROW0}
N 580 660 1060 660 {lab=ROW1}
N 620 680 1060 680 {lab=ROW2}
N 660 700 1060 700 {lab=ROW3}
N 700 720 1060 720 {lab=COL0}
N 740 740 1060 740 {lab=COL1}
N 1340 700 1440 700 {lab=WL0_R0}
C {devices/opin.sym} 1440 700 0 0 {name=p10 lab=WL0_R0}
N 1340 720 1440 720 {lab=WL1_R0}
C {devices/opin.sym} 1440 720 0 0 {name=p11 lab=WL1_R0}
C {tcam_wl_driver_r1.sym} 1200 1000 0 0 {name=xdriver1}
C {devices/lab_pin.sym} 1200 1120 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l13 lab=VSS}
N 500 1060 1060 1060 {lab=PHASE}
N 540 940 1060 940 {lab=ROW0}
N 580 960 1060 960 {lab=ROW1}
N 620 980 1060 980 {lab=ROW2}
N 660 1000 1060 1000 {lab=ROW3}
N 700 1020 1060 1020 {lab=COL0}
N 740 1040 1060 1040 {lab=COL1}
N 1340 1000 1440 1000 {lab=WL0_R1}
C {devices/opin.sym} 1440 1000 0 0 {name=p14 lab=WL0_R1}
N 1340 1020 1440 1020 {lab=WL1_R1}
C {devices/opin.sym} 1440 1020 0 0 {name=p15 lab=WL1_R1}
C {tcam_wl_driver_r2.sym} 1200 1300 0 0 {name=xdriver2}
C {devices/lab_pin.sym} 1200 1420 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1220 1420 0 1 {name=l17 lab=VSS}
N 500 1360 1060 1360 {lab=PHASE}
N 540 1240 1060 1240 {lab=ROW0}
N 580 1260 1060 1260 {lab=ROW1}
N 620 1280 1060 1280 {lab=ROW2}
N 660 1300 1060 1300 {lab=ROW3}
N 700 1320 1060 1320 {lab=COL0}
N 740 1340 1060 1340 {lab=COL1}
N 1340 1300 1440 1300 {lab=WL0_R2}
C {devices/opin.sym} 1440 1300 0 0 {name=p18 lab=WL0_R2}
N 1340 1320 1440 1320 {lab=WL1_R2}
C {devices/opin.sym} 1440 1320 0 0 {name=p19 lab=WL1_R2}
C {tcam_wl_driver_r3.sym} 1200 1600 0 0 {name=xdriver3}
C {devices/lab_pin.sym} 1200 1720 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1220 1720 0 1 {name=l21 lab=VSS}
N 500 1660 1060 1660 {lab=PHASE}
N 540 1540 1060 1540 {lab=ROW0}
N 580 1560 1060 1560 {lab=ROW1}
N 620 1580 1060 1580 {lab=ROW2}
N 660 1600 1060 1600 {lab=ROW3}
N 700 1620 1060 1620 {lab=COL0}
N 740 1640 1060 1640 {lab=COL1}
N 1340 1600 1440 1600 {lab=WL0_R3}
C {devices/opin.sym} 1440 1600 0 0 {name=p22 lab=WL0_R3}
N 1340 1620 1440 1620 {lab=WL1_R3}
C {devices/opin.sym} 1440 1620 0 0 {name=p23 lab=WL1_R3}
N 500 100 500 1660 {lab=PHASE}
N 540 260 540 1540 {lab=ROW0}
N 580 280 580 1560 {lab=ROW1}
N 620 300 620 1580 {lab=ROW2}
N 660 320 660 1600 {lab=ROW3}
N 700 340 700 1620 {lab=COL0}
N 740 360 740 1640 {lab=COL1}
C {devices/iopin.sym} 0 1900 0 1 {name=p24 lab=VDD}
N 0 1900 60 1900 {lab=VDD}
C {devices/lab_pin.sym} 60 1900 0 1 {name=l25 lab=VDD}
C {devices/iopin.sym} 0 1940 0 1 {name=p26 lab=VSS}
N 0 1940 60 1940 {lab=VSS}
C {devices/lab_pin.sym} 60 1940 0 1 {name=l27 lab=VSS}
