v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -222.5 -62.5 -217.5 -57.5 {name=BLPB dir=in}
B 5 -222.5 -42.5 -217.5 -37.5 {name=WE dir=in}
B 5 -222.5 -22.5 -217.5 -17.5 {name=SAE dir=in}
B 5 -222.5 -2.5 -217.5 2.5 {name=WDATA_B0 dir=in}
B 5 -222.5 17.5 -217.5 22.5 {name=WMASK_B0 dir=in}
B 5 -222.5 37.5 -217.5 42.5 {name=WDATA_B1 dir=in}
B 5 -222.5 57.5 -217.5 62.5 {name=WMASK_B1 dir=in}
B 5 217.5 -22.5 222.5 -17.5 {name=RDATA_B0 dir=out}
B 5 217.5 -2.5 222.5 2.5 {name=RMASK_B0 dir=out}
B 5 217.5 17.5 222.5 22.5 {name=RDATA_B1 dir=out}
B 5 217.5 37.5 222.5 42.5 {name=RMASK_B1 dir=out}
B 5 -62.5 -122.5 -57.5 -117.5 {name=BLV_B0 dir=inout}
B 5 -42.5 -122.5 -37.5 -117.5 {name=BLVB_B0 dir=inout}
B 5 -22.5 -122.5 -17.5 -117.5 {name=BLM_B0 dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=BLMB_B0 dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=BLV_B1 dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=BLVB_B1 dir=inout}
B 5 57.5 -122.5 62.5 -117.5 {name=BLM_B1 dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=BLMB_B1 dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VDD dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
L 4 -200 -100 200 -100 {}
L 4 200 -100 200 100 {}
L 4 200 100 -200 100 {}
L 4 -200 100 -200 -100 {}
L 4 -220 -60 -200 -60 {}
T {BLPB} -195 -66 0 0 0.2 0.2 {}
L 4 -220 -40 -200 -40 {}
T {WE} -195 -46 0 0 0.2 0.2 {}
L 4 -220 -20 -200 -20 {}
T {SAE} -195 -26 0 0 0.2 0.2 {}
L 4 -220 0 -200 0 {}
T {WDATA_B0} -195 -6 0 0 0.2 0.2 {}
L 4 -220 20 -200 20 {}
T {WMASK_B0} -195 14 0 0 0.2 0.2 {}
L 4 -220 40 -200 40 {}
T {WDATA_B1} -195 34 0 0 0.2 0.2 {}
L 4 -220 60 -200 60 {}
T {WMASK_B1} -195 54 0 0 0.2 0.2 {}
L 4 -60 -120 -60 -100 {}
T {BLV_B0} -66 -95 1 0 0.2 0.2 {}
L 4 -40 -120 -40 -100 {}
T {BLVB_B0} -46 -95 1 0 0.2 0.2 {}
L 4 -20 -120 -20 -100 {}
T {BLM_B0} -26 -95 1 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {BLMB_B0} -6 -95 1 0 0.2 0.2 {}
L 4 20 -120 20 -100 {}
T {BLV_B1} 14 -95 1 0 0.2 0.2 {}
L 4 40 -120 40 -100 {}
T {BLVB_B1} 34 -95 1 0 0.2 0.2 {}
L 4 60 -120 60 -100 {}
T {BLM_B1} 54 -95 1 0 0.2 0.2 {}
L 4 80 -120 80 -100 {}
T {BLMB_B1} 74 -95 1 0 0.2 0.2 {}
L 4 220 -20 200 -20 {}
T {RDATA_B0} 195 -26 0 1 0.2 0.2 {}
L 4 220 0 200 0 {}
T {RMASK_B0} 195 -6 0 1 0.2 0.2 {}
L 4 220 20 200 20 {}
T {RDATA_B1} 195 14 0 1 0.2 0.2 {}
L 4 220 40 200 40 {}
T {RMASK_B1} 195 34 0 1 0.2 0.2 {}
L 4 0 120 0 100 {}
T {VDD} -6 95 3 0 0.2 0.2 {}
L 4 20 120 20 100 {}
T {VSS} 14 95 3 0 0.2 0.2 {}
T {tcam_bitline_nand_x2} -190 -140 0 0 0.3 0.3 {}
T {@name} 190 -140 0 1 0.3 0.3 {}
