v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=BLPB dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=WE dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=WDATA dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=WMASK dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=SAE dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=RD dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=PHASE dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=RDATA dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=RMASK dir=out}
B 5 137.5 17.5 142.5 22.5 {name=ERROR dir=out}
B 5 -22.5 -122.5 -17.5 -117.5 {name=BLX dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=BLXB dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=BLY dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=BLYB dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VDD dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
T {BLPB} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {WE} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {WDATA} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {WMASK} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {SAE} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {RD} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {PHASE} -115 54 0 0 0.2 0.2 {}
L 4 -20 -120 -20 -100 {}
T {BLX} -26 -95 1 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {BLXB} -6 -95 1 0 0.2 0.2 {}
L 4 20 -120 20 -100 {}
T {BLY} 14 -95 1 0 0.2 0.2 {}
L 4 40 -120 40 -100 {}
T {BLYB} 34 -95 1 0 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {RDATA} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
T {RMASK} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {ERROR} 115 14 0 1 0.2 0.2 {}
L 4 0 120 0 100 {}
T {VDD} -6 95 3 0 0.2 0.2 {}
L 4 20 120 20 100 {}
T {VSS} 14 95 3 0 0.2 0.2 {}
T {tcam_bitline_nor_rx} -110 -140 0 0 0.3 0.3 {}
T {@name} 110 -140 0 1 0.3 0.3 {}
