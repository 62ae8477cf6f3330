v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -182.5 -2.5 -177.5 2.5 {name=WL dir=in}
B 5 -42.5 -62.5 -37.5 -57.5 {name=SL dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=SLB dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=BLX dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=BLXB dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=BLY dir=inout}
B 5 57.5 -62.5 62.5 -57.5 {name=BLYB dir=inout}
B 5 177.5 -2.5 182.5 2.5 {name=ML dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
L 4 -160 -40 160 -40 {}
L 4 160 -40 160 40 {}
L 4 160 40 -160 40 {}
L 4 -160 40 -160 -40 {}
L 4 -180 0 -160 0 {}
T {WL} -155 -6 0 0 0.2 0.2 {}
L 4 -40 -60 -40 -40 {}
T {SL} -46 -35 1 0 0.2 0.2 {}
L 4 -20 -60 -20 -40 {}
T {SLB} -26 -35 1 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {BLX} -6 -35 1 0 0.2 0.2 {}
L 4 20 -60 20 -40 {}
T {BLXB} 14 -35 1 0 0.2 0.2 {}
L 4 40 -60 40 -40 {}
T {BLY} 34 -35 1 0 0.2 0.2 {}
L 4 60 -60 60 -40 {}
T {BLYB} 54 -35 1 0 0.2 0.2 {}
L 4 180 0 160 0 {}
T {ML} 155 -6 0 1 0.2 0.2 {}
L 4 0 60 0 40 {}
T {VDD} -6 35 3 0 0.2 0.2 {}
L 4 20 60 20 40 {}
T {VSS} 14 35 3 0 0.2 0.2 {}
T {tcam_nor_replica} -150 -80 0 0 0.3 0.3 {}
T {@name} 150 -80 0 1 0.3 0.3 {}
