v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam.sheets.logic_array; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_logic_dff.sym} 400 240 0 0 {name=xr1c0}
C {tcam_logic_dff.sym} 1040 240 0 0 {name=xr1c1}
C {tcam_logic_dff.sym} 400 560 0 0 {name=xr0c0}
C {tcam_logic_dff.sym} 1040 560 0 0 {name=xr0c1}
C {devices/ipin.sym} 260 540 0 0 {name=p1 lab=D_R0C0}
C {devices/ipin.sym} 260 560 0 0 {name=p2 lab=CK_R0C0}
C {devices/ipin.sym} 260 580 0 0 {name=p3 lab=R_R0C0}
C {devices/opin.sym} 540 560 0 0 {name=p4 lab=Q_R0C0}
C {devices/ipin.sym} 900 540 0 0 {name=p5 lab=D_R0C1}
C {devices/ipin.sym} 900 560 0 0 {name=p6 lab=CK_R0C1}
C {devices/ipin.sym} 900 580 0 0 {name=p7 lab=R_R0C1}
C {devices/opin.sym} 1180 560 0 0 {name=p8 lab=Q_R0C1}
C {devices/ipin.sym} 260 220 0 0 {name=p9 lab=D_R1C0}
C {devices/ipin.sym} 260 240 0 0 {name=p10 lab=CK_R1C0}
C {devices/ipin.sym} 260 260 0 0 {name=p11 lab=R_R1C0}
C {devices/opin.sym} 540 240 0 0 {name=p12 lab=Q_R1C0}
C {devices/ipin.sym} 900 220 0 0 {name=p13 lab=D_R1C1}
C {devices/ipin.sym} 900 240 0 0 {name=p14 lab=CK_R1C1}
C {devices/ipin.sym} 900 260 0 0 {name=p15 lab=R_R1C1}
C {devices/opin.sym} 1180 240 0 0 {name=p16 lab=Q_R1C1}
C {devices/lab_pin.sym} 400 320 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 420 320 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 400 640 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 420 640 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1040 640 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l24 lab=VSS}
C {devices/iopin.sym} 40 740 0 1 {name=p25 lab=VDD}
N 40 740 100 740 {lab=VDD}
C {devices/lab_pin.sym} 100 740 0 1 {name=l26 lab=VDD}
C {devices/iopin.sym} 40 780 0 1 {name=p27 lab=VSS}
N 40 780 100 780 {lab=VSS}
C {devices/lab_pin.sym} 100 780 0 1 {name=l28 lab=VSS}
