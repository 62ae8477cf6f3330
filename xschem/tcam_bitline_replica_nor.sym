v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=RD dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=PHASE dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=BLPB dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=WE dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=SAE dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
T {RD} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {PHASE} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {BLPB} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {WE} -115 34 0 0 0.2 0.2 {}
L 4 140 0 120 0 {}
T {SAE} 115 -6 0 1 0.2 0.2 {}
L 4 0 80 0 60 {}
T {VDD} -6 55 3 0 0.2 0.2 {}
L 4 20 80 20 60 {}
T {VSS} 14 55 3 0 0.2 0.2 {}
T {tcam_bitline_replica_nor} -110 -100 0 0 0.3 0.3 {}
T {@name} 110 -100 0 1 0.3 0.3 {}
