v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -182.5 -82.5 -177.5 -77.5 {name=WL0 dir=in}
B 5 -182.5 -62.5 -177.5 -57.5 {name=WL1 dir=in}
B 5 -182.5 -22.5 -177.5 -17.5 {name=PCHB dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=SL dir=in}
B 5 -62.5 -142.5 -57.5 -137.5 {name=SLB dir=in}
B 5 -22.5 -142.5 -17.5 -137.5 {name=BLV dir=inout}
B 5 17.5 -142.5 22.5 -137.5 {name=BLVB dir=inout}
B 5 57.5 -142.5 62.5 -137.5 {name=BLM dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=BLMB dir=inout}
B 5 -182.5 37.5 -177.5 42.5 {name=ML0L dir=inout}
B 5 177.5 37.5 182.5 42.5 {name=ML0R dir=inout}
B 5 -182.5 77.5 -177.5 82.5 {name=ML1L dir=inout}
B 5 177.5 77.5 182.5 82.5 {name=ML1R dir=inout}
B 5 -42.5 137.5 -37.5 142.5 {name=VDD dir=inout}
B 5 37.5 137.5 42.5 142.5 {name=VSS dir=inout}
L 4 -160 -120 160 -120 {}
L 4 160 -120 160 120 {}
L 4 160 120 -160 120 {}
L 4 -160 120 -160 -120 {}
L 4 -180 -80 -160 -80 {}
T {WL0} -155 -86 0 0 0.2 0.2 {}
L 4 -180 -60 -160 -60 {}
T {WL1} -155 -66 0 0 0.2 0.2 {}
L 4 -180 -20 -160 -20 {}
T {PCHB} -155 -26 0 0 0.2 0.2 {}
L 4 -100 -140 -100 -120 {}
T {SL} -106 -115 1 0 0.2 0.2 {}
L 4 -60 -140 -60 -120 {}
T {SLB} -66 -115 1 0 0.2 0.2 {}
L 4 -20 -140 -20 -120 {}
T {BLV} -26 -115 1 0 0.2 0.2 {}
L 4 20 -140 20 -120 {}
T {BLVB} 14 -115 1 0 0.2 0.2 {}
L 4 60 -140 60 -120 {}
T {BLM} 54 -115 1 0 0.2 0.2 {}
L 4 100 -140 100 -120 {}
T {BLMB} 94 -115 1 0 0.2 0.2 {}
L 4 -180 40 -160 40 {}
T {ML0L} -155 34 0 0 0.2 0.2 {}
L 4 160 40 180 40 {}
T {ML0R} 155 34 0 1 0.2 0.2 {}
L 4 -180 80 -160 80 {}
T {ML1L} -155 74 0 0 0.2 0.2 {}
L 4 160 80 180 80 {}
T {ML1R} 155 74 0 1 0.2 0.2 {}
L 4 -40 120 -40 140 {}
T {VDD} -46 115 3 0 0.2 0.2 {}
L 4 40 120 40 140 {}
T {VSS} 34 115 3 0 0.2 0.2 {}
T {tcam_nand_replica} -150 -180 0 0 0.3 0.3 {}
T {@name} 150 -180 0 1 0.3 0.3 {}
