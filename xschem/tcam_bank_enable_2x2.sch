v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam.sheets.logic_array; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_bank_enable.sym} 400 240 0 0 {name=xr1c0}
C {tcam_bank_enable.sym} 1040 240 0 0 {name=xr1c1}
C {tcam_bank_enable.sym} 400 560 0 0 {name=xr0c0}
C {tcam_bank_enable.sym} 1040 560 0 0 {name=xr0c1}
C {devices/ipin.sym} 260 540 0 0 {name=p1 lab=ML0_R0C0}
C {devices/ipin.sym} 260 560 0 0 {name=p2 lab=ML1_R0C0}
C {devices/ipin.sym} 260 580 0 0 {name=p3 lab=STB1_R0C0}
C {devices/ipin.sym} 260 600 0 0 {name=p4 lab=CLK_R0C0}
C {devices/opin.sym} 540 540 0 0 {name=p5 lab=BEN0_R0C0}
C {devices/opin.sym} 540 560 0 0 {name=p6 lab=BEN1_R0C0}
C {devices/opin.sym} 540 580 0 0 {name=p7 lab=BEN2_R0C0}
C {devices/ipin.sym} 900 540 0 0 {name=p8 lab=ML0_R0C1}
C {devices/ipin.sym} 900 560 0 0 {name=p9 lab=ML1_R0C1}
C {devices/ipin.sym} 900 580 0 0 {name=p10 lab=STB1_R0C1}
C {devices/ipin.sym} 900 600 0 0 {name=p11 lab=CLK_R0C1}
C {devices/opin.sym} 1180 540 0 0 {name=p12 lab=BEN0_R0C1}
C {devices/opin.sym} 1180 560 0 0 {name=p13 lab=BEN1_R0C1}
C {devices/opin.sym} 1180 580 0 0 {name=p14 lab=BEN2_R0C1}
C {devices/ipin.sym} 260 220 0 0 {name=p15 lab=ML0_R1C0}
C {devices/ipin.sym} 260 240 0 0 {name=p16 lab=ML1_R1C0}
C {devices/ipin.sym} 260 260 0 0 {name=p17 lab=STB1_R1C0}
C {devices/ipin.sym} 260 280 0 0 {name=p18 lab=CLK_R1C0}
C {devices/opin.sym} 540 220 0 0 {name=p19 lab=BEN0_R1C0}
C {devices/opin.sym} 540 240 0 0 {name=p20 lab=BEN1_R1C0}
C {devices/opin.sym} 540 260 0 0 {name=p21 lab=BEN2_R1C0}
C {devices/ipin.sym} 900 220 0 0 {name=p22 lab=ML0_R1C1}
C {devices/ipin.sym} 900 240 0 0 {name=p23 lab=ML1_R1C1}
C {devices/ipin.sym} 900 260 0 0 {name=p24 lab=STB1_R1C1}
C {devices/ipin.sym} 900 280 0 0 {name=p25 lab=CLK_R1C1}
C {devices/opin.sym} 1180 220 0 0 {name=p26 lab=BEN0_R1C1}
C {devices/opin.sym} 1180 240 0 0 {name=p27 lab=BEN1_R1C1}
C {devices/opin.sym} 1180 260 0 0 {name=p28 lab=BEN2_R1C1}
C {devices/lab_pin.sym} 400 320 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 420 320 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 400 640 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 420 640 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1040 640 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l36 lab=VSS}
C {devices/iopin.sym} 40 740 0 1 {name=p37 lab=VDD}
N 40 740 100 740 {lab=VDD}
C {devices/lab_pin.sym} 100 740 0 1 {name=l38 lab=VDD}
C {devices/iopin.sym} 40 780 0 1 {name=p39 lab=VSS}
N 40 780 100 780 {lab=VSS}
C {devices/lab_pin.sym} 100 780 0 1 {name=l40 lab=VSS}
