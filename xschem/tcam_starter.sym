v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EVAL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PCHB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ML0 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=ML1 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
T {EVAL} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {PCHB} -75 14 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
T {ML0} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
T {ML1} 75 14 0 1 0.2 0.2 {}
L 4 0 60 0 40 {}
T {VDD} -6 35 3 0 0.2 0.2 {}
L 4 20 60 20 40 {}
T {VSS} 14 35 3 0 0.2 0.2 {}
T {tcam_starter} -70 -80 0 0 0.3 0.3 {}
T {@name} 70 -80 0 1 0.3 0.3 {}
