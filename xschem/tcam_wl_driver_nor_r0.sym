v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ROW0 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ROW1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=ROW2 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=ROW3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=COL0 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=COL1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=PHASE dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=WL0 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=WL1 dir=out}
B 5 -2.5 117.5 2.5 122.5 {name=VDD dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
T {ROW0} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {ROW1} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {ROW2} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {ROW3} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {COL0} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {COL1} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {PHASE} -115 54 0 0 0.2 0.2 {}
L 4 140 0 120 0 {}
T {WL0} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {WL1} 115 14 0 1 0.2 0.2 {}
L 4 0 120 0 100 {}
T {VDD} -6 95 3 0 0.2 0.2 {}
L 4 20 120 20 100 {}
T {VSS} 14 95 3 0 0.2 0.2 {}
T {tcam_wl_driver_nor_r0} -110 -140 0 0 0.3 0.3 {}
T {@name} 110 -140 0 1 0.3 0.3 {}
