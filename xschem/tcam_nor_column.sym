v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=A0 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=A1 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=A2 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SEL dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=PHASE dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=RD dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=WE dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=BLPB dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=WDATA dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=WMASK dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=SAE dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=RDATA dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=RMASK dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=ERROR dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=WL_R0 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=WL_R1 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=SL dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=SLB dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=BLX dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=BLXB dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=BLY dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=BLYB dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=ML_R0 dir=inout}
B 5 137.5 117.5 142.5 122.5 {name=ML_R1 dir=inout}
B 5 137.5 137.5 142.5 142.5 {name=ML_R2 dir=inout}
B 5 137.5 157.5 142.5 162.5 {name=ML_R3 dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VDD dir=inout}
B 5 17.5 197.5 22.5 202.5 {name=VSS dir=inout}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 -140 -80 -120 -80 {}
T {A0} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {A1} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {A2} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {SEL} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {PHASE} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {RD} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {WE} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {BLPB} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {WDATA} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {WMASK} -115 94 0 0 0.2 0.2 {}
L 4 140 -140 120 -140 {}
T {SAE} 115 -146 0 1 0.2 0.2 {}
L 4 140 -120 120 -120 {}
T {RDATA} 115 -126 0 1 0.2 0.2 {}
L 4 140 -100 120 -100 {}
T {RMASK} 115 -106 0 1 0.2 0.2 {}
L 4 140 -80 120 -80 {}
T {ERROR} 115 -86 0 1 0.2 0.2 {}
L 4 140 -60 120 -60 {}
T {WL_R0} 115 -66 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
T {WL_R1} 115 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {SL} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
T {SLB} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {BLX} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
T {BLXB} 115 34 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
T {BLY} 115 54 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
T {BLYB} 115 74 0 1 0.2 0.2 {}
L 4 140 100 120 100 {}
T {ML_R0} 115 94 0 1 0.2 0.2 {}
L 4 140 120 120 120 {}
T {ML_R1} 115 114 0 1 0.2 0.2 {}
L 4 140 140 120 140 {}
T {ML_R2} 115 134 0 1 0.2 0.2 {}
L 4 140 160 120 160 {}
T {ML_R3} 115 154 0 1 0.2 0.2 {}
L 4 0 200 0 180 {}
T {VDD} -6 175 3 0 0.2 0.2 {}
L 4 20 200 20 180 {}
T {VSS} 14 175 3 0 0.2 0.2 {}
T {tcam_nor_column} -110 -220 0 0 0.3 0.3 {}
T {@name} 110 -220 0 1 0.3 0.3 {}
