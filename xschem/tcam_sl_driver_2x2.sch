v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam.sheets.logic_array; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_sl_driver.sym} 400 240 0 0 {name=xr1c0}
C {tcam_sl_driver.sym} 1040 240 0 0 {name=xr1c1}
C {tcam_sl_driver.sym} 400 560 0 0 {name=xr0c0}
C {tcam_sl_driver.sym} 1040 560 0 0 {name=xr0c1}
C {devices/ipin.sym} 260 560 0 0 {name=p1 lab=KEY_R0C0}
C {devices/ipin.sym} 260 580 0 0 {name=p2 lab=EN_R0}
C {devices/opin.sym} 540 560 0 0 {name=p3 lab=SL_C0}
C {devices/opin.sym} 540 580 0 0 {name=p4 lab=SLB_C0}
C {devices/ipin.sym} 900 560 0 0 {name=p5 lab=KEY_R0C1}
C {devices/lab_pin.sym} 900 580 0 0 {name=l6 lab=EN_R0}
C {devices/opin.sym} 1180 560 0 0 {name=p7 lab=SL_C1}
C {devices/opin.sym} 1180 580 0 0 {name=p8 lab=SLB_C1}
C {devices/ipin.sym} 260 240 0 0 {name=p9 lab=KEY_R1C0}
C {devices/ipin.sym} 260 260 0 0 {name=p10 lab=EN_R1}
C {devices/lab_pin.sym} 540 240 0 1 {name=l11 lab=SL_C0}
C {devices/lab_pin.sym} 540 260 0 1 {name=l12 lab=SLB_C0}
C {devices/ipin.sym} 900 240 0 0 {name=p13 lab=KEY_R1C1}
C {devices/lab_pin.sym} 900 260 0 0 {name=l14 lab=EN_R1}
C {devices/lab_pin.sym} 1180 240 0 1 {name=l15 lab=SL_C1}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l16 lab=SLB_C1}
C {devices/lab_pin.sym} 400 300 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 420 300 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 400 620 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 420 620 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1040 620 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1060 620 0 1 {name=l24 lab=VSS}
C {devices/iopin.sym} 40 740 0 1 {name=p25 lab=VDD}
N 40 740 100 740 {lab=VDD}
C {devices/lab_pin.sym} 100 740 0 1 {name=l26 lab=VDD}
C {devices/iopin.sym} 40 780 0 1 {name=p27 lab=VSS}
N 40 780 100 780 {lab=VSS}
C {devices/lab_pin.sym} 100 780 0 1 {name=l28 lab=VSS}
