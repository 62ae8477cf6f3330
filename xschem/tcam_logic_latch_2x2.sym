v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=D_R0C0 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=G_R0C0 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CLR_R0C0 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=Q_R0C0 dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=D_R0C1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=G_R0C1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=CLR_R0C1 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=Q_R0C1 dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=D_R1C0 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=G_R1C0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=CLR_R1C0 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=Q_R1C0 dir=out}
B 5 -142.5 77.5 -137.5 82.5 {name=D_R1C1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=G_R1C1 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=CLR_R1C1 dir=in}
B 5 137.5 37.5 142.5 42.5 {name=Q_R1C1 dir=out}
B 5 -2.5 157.5 2.5 162.5 {name=VDD dir=inout}
B 5 17.5 157.5 22.5 162.5 {name=VSS dir=inout}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
T {D_R0C0} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
T {G_R0C0} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {CLR_R0C0} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {D_R0C1} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {G_R0C1} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {CLR_R0C1} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {D_R1C0} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {G_R1C0} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {CLR_R1C0} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {D_R1C1} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {G_R1C1} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {CLR_R1C1} -115 114 0 0 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {Q_R0C0} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
T {Q_R0C1} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {Q_R1C0} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
T {Q_R1C1} 115 34 0 1 0.2 0.2 {}
L 4 0 160 0 140 {}
T {VDD} -6 135 3 0 0.2 0.2 {}
L 4 20 160 20 140 {}
T {VSS} 14 135 3 0 0.2 0.2 {}
T {tcam_logic_latch_2x2} -110 -180 0 0 0.3 0.3 {}
T {@name} 110 -180 0 1 0.3 0.3 {}
