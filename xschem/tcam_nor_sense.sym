v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=VDD dir=inout}
B 5 -82.5 -142.5 -77.5 -137.5 {name=VSS dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=PREB dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=WL dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ML dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=MLS dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WL_REPLICA dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ML_REPLICA dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=MLS_REPLICA dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=SL_B0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=SLB_B0 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=BLX_B0 dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=BLXB_B0 dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=BLY_B0 dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=BLYB_B0 dir=inout}
B 5 -82.5 137.5 -77.5 142.5 {name=SL_B1 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=SLB_B1 dir=in}
B 5 77.5 -142.5 82.5 -137.5 {name=BLX_B1 dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=BLXB_B1 dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=BLY_B1 dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=BLYB_B1 dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=SL_B2 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=SLB_B2 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=BLX_B2 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=BLXB_B2 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=BLY_B2 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=BLYB_B2 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=SL_B3 dir=in}
B 5 77.5 77.5 82.5 82.5 {name=SLB_B3 dir=in}
B 5 77.5 97.5 82.5 102.5 {name=BLX_B3 dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=BLXB_B3 dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=BLY_B3 dir=inout}
B 5 77.5 157.5 82.5 162.5 {name=BLYB_B3 dir=inout}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
L 4 -80 -160 -60 -160 {}
T {VDD} -55 -166 0 0 0.2 0.2 {}
L 4 -80 -140 -60 -140 {}
T {VSS} -55 -146 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
T {PREB} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
T {WL} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
T {ML} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
T {MLS} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {WL_REPLICA} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {ML_REPLICA} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {MLS_REPLICA} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {SL_B0} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {SLB_B0} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {BLX_B0} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {BLXB_B0} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
T {BLY_B0} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
T {BLYB_B0} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
T {SL_B1} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
T {SLB_B1} -55 154 0 0 0.2 0.2 {}
L 4 80 -140 60 -140 {}
T {BLX_B1} 55 -146 0 1 0.2 0.2 {}
L 4 80 -120 60 -120 {}
T {BLXB_B1} 55 -126 0 1 0.2 0.2 {}
L 4 80 -100 60 -100 {}
T {BLY_B1} 55 -106 0 1 0.2 0.2 {}
L 4 80 -80 60 -80 {}
T {BLYB_B1} 55 -86 0 1 0.2 0.2 {}
L 4 80 -60 60 -60 {}
T {SL_B2} 55 -66 0 1 0.2 0.2 {}
L 4 80 -40 60 -40 {}
T {SLB_B2} 55 -46 0 1 0.2 0.2 {}
L 4 80 -20 60 -20 {}
T {BLX_B2} 55 -26 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
T {BLXB_B2} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {BLY_B2} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
T {BLYB_B2} 55 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
T {SL_B3} 55 54 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
T {SLB_B3} 55 74 0 1 0.2 0.2 {}
L 4 80 100 60 100 {}
T {BLX_B3} 55 94 0 1 0.2 0.2 {}
L 4 80 120 60 120 {}
T {BLXB_B3} 55 114 0 1 0.2 0.2 {}
L 4 80 140 60 140 {}
T {BLY_B3} 55 134 0 1 0.2 0.2 {}
L 4 80 160 60 160 {}
T {BLYB_B3} 55 154 0 1 0.2 0.2 {}
T {tcam_nor_sense} -50 -240 0 0 0.3 0.3 {}
T {@name} 50 -240 0 1 0.3 0.3 {}
