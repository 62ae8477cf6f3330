v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=A0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=A1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=A2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=SEL dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=PHASE dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=WL0_R0 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=WL1_R0 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=WL0_R1 dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=WL1_R1 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=WL0_R2 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=WL1_R2 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=WL0_R3 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=WL1_R3 dir=out}
B 5 -2.5 117.5 2.5 122.5 {name=VDD dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -40 -120 -40 {}
T {A0} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {A1} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {A2} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {SEL} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {PHASE} -115 34 0 0 0.2 0.2 {}
L 4 140 -60 120 -60 {}
T {WL0_R0} 115 -66 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
T {WL1_R0} 115 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {WL0_R1} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
T {WL1_R1} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {WL0_R2} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
T {WL1_R2} 115 34 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
T {WL0_R3} 115 54 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
T {WL1_R3} 115 74 0 1 0.2 0.2 {}
L 4 0 120 0 100 {}
T {VDD} -6 95 3 0 0.2 0.2 {}
L 4 20 120 20 100 {}
T {VSS} 14 95 3 0 0.2 0.2 {}
T {tcam_wl_driver_x4} -110 -140 0 0 0.3 0.3 {}
T {@name} 110 -140 0 1 0.3 0.3 {}
