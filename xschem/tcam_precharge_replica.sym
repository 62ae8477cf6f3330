v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -2.5 -137.5 2.5 {name=PREB dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=ML dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=MLS dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
L 4 -120 -40 120 -40 {}
L 4 120 -40 120 40 {}
L 4 120 40 -120 40 {}
L 4 -120 40 -120 -40 {}
L 4 -140 0 -120 0 {}
T {PREB} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {ML} -115 14 0 0 0.2 0.2 {}
L 4 140 0 120 0 {}
T {MLS} 115 -6 0 1 0.2 0.2 {}
L 4 0 60 0 40 {}
T {VDD} -6 35 3 0 0.2 0.2 {}
L 4 20 60 20 40 {}
T {VSS} 14 35 3 0 0.2 0.2 {}
T {tcam_precharge_replica} -110 -80 0 0 0.3 0.3 {}
T {@name} 110 -80 0 1 0.3 0.3 {}
