v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=P0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=P1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=STB2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CLR dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ML0B dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=ML1B dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=MLOUT0 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=MLOUT1 dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
T {P0} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {P1} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {STB2} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {CLR} -75 34 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {ML0B} 75 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
T {ML1B} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
T {MLOUT0} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
T {MLOUT1} 75 34 0 1 0.2 0.2 {}
L 4 0 80 0 60 {}
T {VDD} -6 55 3 0 0.2 0.2 {}
L 4 20 80 20 60 {}
T {VSS} 14 55 3 0 0.2 0.2 {}
T {tcam_main_match} -70 -100 0 0 0.3 0.3 {}
T {@name} 70 -100 0 1 0.3 0.3 {}
