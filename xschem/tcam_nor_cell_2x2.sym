v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -282.5 -202.5 -277.5 -197.5 {name=WL_R0 dir=in}
B 5 277.5 -202.5 282.5 -197.5 {name=ML_R0 dir=inout}
B 5 -282.5 37.5 -277.5 42.5 {name=WL_R1 dir=in}
B 5 277.5 37.5 282.5 42.5 {name=ML_R1 dir=inout}
B 5 -222.5 -262.5 -217.5 -257.5 {name=SL_B0 dir=in}
B 5 -182.5 -262.5 -177.5 -257.5 {name=SLB_B0 dir=in}
B 5 -142.5 -262.5 -137.5 -257.5 {name=BLX_B0 dir=inout}
B 5 -102.5 -262.5 -97.5 -257.5 {name=BLXB_B0 dir=inout}
B 5 -62.5 -262.5 -57.5 -257.5 {name=BLY_B0 dir=inout}
B 5 -22.5 -262.5 -17.5 -257.5 {name=BLYB_B0 dir=inout}
B 5 37.5 -262.5 42.5 -257.5 {name=SL_B1 dir=in}
B 5 77.5 -262.5 82.5 -257.5 {name=SLB_B1 dir=in}
B 5 117.5 -262.5 122.5 -257.5 {name=BLX_B1 dir=inout}
B 5 157.5 -262.5 162.5 -257.5 {name=BLXB_B1 dir=inout}
B 5 197.5 -262.5 202.5 -257.5 {name=BLY_B1 dir=inout}
B 5 237.5 -262.5 242.5 -257.5 {name=BLYB_B1 dir=inout}
B 5 -42.5 257.5 -37.5 262.5 {name=VDD dir=inout}
B 5 37.5 257.5 42.5 262.5 {name=VSS dir=inout}
L 4 -260 -240 260 -240 {}
L 4 260 -240 260 240 {}
L 4 260 240 -260 240 {}
L 4 -260 240 -260 -240 {}
L 4 -280 -200 -260 -200 {}
T {WL_R0} -255 -206 0 0 0.2 0.2 {}
L 4 260 -200 280 -200 {}
T {ML_R0} 255 -206 0 1 0.2 0.2 {}
L 4 -280 40 -260 40 {}
T {WL_R1} -255 34 0 0 0.2 0.2 {}
L 4 260 40 280 40 {}
T {ML_R1} 255 34 0 1 0.2 0.2 {}
L 4 -220 -260 -220 -240 {}
T {SL_B0} -226 -235 1 0 0.2 0.2 {}
L 4 -180 -260 -180 -240 {}
T {SLB_B0} -186 -235 1 0 0.2 0.2 {}
L 4 -140 -260 -140 -240 {}
T {BLX_B0} -146 -235 1 0 0.2 0.2 {}
L 4 -100 -260 -100 -240 {}
T {BLXB_B0} -106 -235 1 0 0.2 0.2 {}
L 4 -60 -260 -60 -240 {}
T {BLY_B0} -66 -235 1 0 0.2 0.2 {}
L 4 -20 -260 -20 -240 {}
T {BLYB_B0} -26 -235 1 0 0.2 0.2 {}
L 4 40 -260 40 -240 {}
T {SL_B1} 34 -235 1 0 0.2 0.2 {}
L 4 80 -260 80 -240 {}
T {SLB_B1} 74 -235 1 0 0.2 0.2 {}
L 4 120 -260 120 -240 {}
T {BLX_B1} 114 -235 1 0 0.2 0.2 {}
L 4 160 -260 160 -240 {}
T {BLXB_B1} 154 -235 1 0 0.2 0.2 {}
L 4 200 -260 200 -240 {}
T {BLY_B1} 194 -235 1 0 0.2 0.2 {}
L 4 240 -260 240 -240 {}
T {BLYB_B1} 234 -235 1 0 0.2 0.2 {}
L 4 -40 240 -40 260 {}
T {VDD} -46 235 3 0 0.2 0.2 {}
L 4 40 240 40 260 {}
T {VSS} 34 235 3 0 0.2 0.2 {}
T {tcam_nor_cell_2x2} -250 -300 0 0 0.3 0.3 {}
T {@name} 250 -300 0 1 0.3 0.3 {}
