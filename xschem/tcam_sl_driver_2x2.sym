v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=KEY_R0C0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=EN_R0 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=SL_C0 dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=SLB_C0 dir=out}
B 5 -142.5 -2.5 -137.5 2.5 {name=KEY_R0C1 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=SL_C1 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=SLB_C1 dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=KEY_R1C0 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=EN_R1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=KEY_R1C1 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VDD dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
T {KEY_R0C0} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {EN_R0} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {KEY_R0C1} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {KEY_R1C0} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {EN_R1} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {KEY_R1C1} -115 54 0 0 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {SL_C0} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
T {SLB_C0} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {SL_C1} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
T {SLB_C1} 115 34 0 1 0.2 0.2 {}
L 4 0 100 0 80 {}
T {VDD} -6 75 3 0 0.2 0.2 {}
L 4 20 100 20 80 {}
T {VSS} 14 75 3 0 0.2 0.2 {}
T {tcam_sl_driver_2x2} -110 -120 0 0 0.3 0.3 {}
T {@name} 110 -120 0 1 0.3 0.3 {}
