v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/row_decoder.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_logic_inv.sym} 400 200 0 0 {name=xa1}
C {devices/lab_pin.sym} 400 260 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 420 260 0 1 {name=l2 lab=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=A1}
N 0 40 640 40 {lab=A1}
N 200 40 200 200 {lab=A1}
N 200 200 260 200 {lab=A1}
N 540 200 680 200 {lab=A1B}
C {tcam_logic_inv.sym} 400 600 0 0 {name=xa0}
C {devices/lab_pin.sym} 400 660 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 420 660 0 1 {name=l5 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p6 lab=A0}
N 0 60 720 60 {lab=A0}
N 220 60 220 600 {lab=A0}
N 220 600 260 600 {lab=A0}
N 540 600 760 600 {lab=A0B}
C {devices/ipin.sym} 0 20 0 0 {name=p7 lab=SEL}
N 0 20 600 20 {lab=SEL}
C {tcam_logic_nand2.sym} 1000 100 0 0 {name=xh1}
C {devices/lab_pin.sym} 1000 160 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l9 lab=VSS}
N 600 100 860 100 {lab=SEL}
N 640 120 860 120 {lab=A1}
N 1140 100 1200 100 {lab=H1N}
C {tcam_logic_nand2.sym} 1000 300 0 0 {name=xh1b}
C {devices/lab_pin.sym} 1000 360 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l11 lab=VSS}
N 600 300 860 300 {lab=SEL}
N 680 320 860 320 {lab=A1B}
N 1140 300 1240 300 {lab=H1BN}
C {tcam_logic_nand2.sym} 1000 500 0 0 {name=xh0}
C {devices/lab_pin.sym} 1000 560 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 1020 560 0 1 {name=l13 lab=VSS}
N 600 500 860 500 {lab=SEL}
N 720 520 860 520 {lab=A0}
N 1140 500 1280 500 {lab=H0N}
C {tcam_logic_nand2.sym} 1000 700 0 0 {name=xh0b}
C {devices/lab_pin.sym} 1000 760 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1020 760 0 1 {name=l15 lab=VSS}
N 600 700 860 700 {lab=SEL}
N 760 720 860 720 {lab=A0B}
N 1140 700 1320 700 {lab=H0BN}
C {tcam_logic_nor2.sym} 1600 150 0 0 {name=xrow0}
C {devices/lab_pin.sym} 1600 210 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l17 lab=VSS}
N 1240 150 1460 150 {lab=H1BN}
N 1320 170 1460 170 {lab=H0BN}
N 1740 150 1840 150 {lab=ROW0}
C {devices/opin.sym} 1840 150 0 0 {name=p18 lab=ROW0}
C {tcam_logic_nor2.sym} 1600 350 0 0 {name=xrow1}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l20 lab=VSS}
N 1240 350 1460 350 {lab=H1BN}
N 1280 370 1460 370 {lab=H0N}
N 1740 350 1840 350 {lab=ROW1}
C {devices/opin.sym} 1840 350 0 0 {name=p21 lab=ROW1}
C {tcam_logic_nor2.sym} 1600 550 0 0 {name=xrow2}
C {devices/lab_pin.sym} 1600 610 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l23 lab=VSS}
N 1200 550 1460 550 {lab=H1N}
N 1320 570 1460 570 {lab=H0BN}
N 1740 550 1840 550 {lab=ROW2}
C {devices/opin.sym} 1840 550 0 0 {name=p24 lab=ROW2}
C {tcam_logic_nor2.sym} 1600 750 0 0 {name=xrow3}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l26 lab=VSS}
N 1200 750 1460 750 {lab=H1N}
N 1280 770 1460 770 {lab=H0N}
N 1740 750 1840 750 {lab=ROW3}
C {devices/opin.sym} 1840 750 0 0 {name=p27 lab=ROW3}
N 600 20 600 700 {lab=SEL}
N 640 40 640 120 {lab=A1}
N 680 200 680 320 {lab=A1B}
N 720 60 720 520 {lab=A0}
N 760 600 760 720 {lab=A0B}
N 1200 100 1200 750 {lab=H1N}
N 1240 150 1240 350 {lab=H1BN}
N 1280 370 1280 770 {lab=H0N}
N 1320 170 1320 700 {lab=H0BN}
C {tcam_logic_inv.sym} 400 900 0 0 {name=xcol0}
C {devices/lab_pin.sym} 400 960 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 420 960 0 1 {name=l29 lab=VSS}
C {tcam_logic_inv.sym} 1000 900 0 0 {name=xcol1}
C {devices/lab_pin.sym} 1000 960 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l31 lab=VSS}
C {devices/ipin.sym} 0 900 0 0 {name=p32 lab=A2}
N 0 900 260 900 {lab=A2}
N 540 900 860 900 {lab=COL0}
N 700 900 700 1060 {lab=COL0}
N 700 1060 1840 1060 {lab=COL0}
C {devices/opin.sym} 1840 1060 0 0 {name=p33 lab=COL0}
N 1140 900 1840 900 {lab=COL1}
C {devices/opin.sym} 1840 900 0 0 {name=p34 lab=COL1}
C {devices/ipin.sym} 0 1200 0 0 {name=p35 lab=PHASE}
N 0 1200 1840 1200 {lab=PHASE}
T {PHASE passes through} 600 1160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 1300 0 1 {name=p36 lab=VDD}
N 0 1300 60 1300 {lab=VDD}
C {devices/lab_pin.sym} 60 1300 0 1 {name=l37 lab=VDD}
C {devices/iopin.sym} 0 1340 0 1 {name=p38 lab=VSS}
N 0 1340 60 1340 {lab=VSS}
C {devices/lab_pin.sym} 60 1340 0 1 {name=l39 lab=VSS}
