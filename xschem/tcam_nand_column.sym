v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=A0 dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=A1 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=A2 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=SEL dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=PHASE dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=RD dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=WE dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=BLPB dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=WDATA dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=WMASK dir=in}
B 5 137.5 -402.5 142.5 -397.5 {name=SAE dir=out}
B 5 137.5 -382.5 142.5 -377.5 {name=RDATA dir=out}
B 5 137.5 -362.5 142.5 -357.5 {name=RMASK dir=out}
B 5 137.5 -342.5 142.5 -337.5 {name=WL0_R0 dir=out}
B 5 137.5 -322.5 142.5 -317.5 {name=WL1_R0 dir=out}
B 5 137.5 -302.5 142.5 -297.5 {name=WL0_R1 dir=out}
B 5 137.5 -282.5 142.5 -277.5 {name=WL1_R1 dir=out}
B 5 137.5 -262.5 142.5 -257.5 {name=WL0_R2 dir=out}
B 5 137.5 -242.5 142.5 -237.5 {name=WL1_R2 dir=out}
B 5 137.5 -222.5 142.5 -217.5 {name=WL0_R3 dir=out}
B 5 137.5 -202.5 142.5 -197.5 {name=WL1_R3 dir=out}
B 5 137.5 -182.5 142.5 -177.5 {name=SL dir=inout}
B 5 137.5 -162.5 142.5 -157.5 {name=SLB dir=inout}
B 5 137.5 -142.5 142.5 -137.5 {name=BLV dir=inout}
B 5 137.5 -122.5 142.5 -117.5 {name=BLVB dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=BLM dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=BLMB dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=PCHB_R0 dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=ML0L_R0 dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=ML0R_R0 dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=ML1L_R0 dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=ML1R_R0 dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=PCHB_R1 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=ML0L_R1 dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=ML0R_R1 dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=ML1L_R1 dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=ML1R_R1 dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=PCHB_R2 dir=in}
B 5 137.5 97.5 142.5 102.5 {name=ML0L_R2 dir=inout}
B 5 137.5 117.5 142.5 122.5 {name=ML0R_R2 dir=inout}
B 5 137.5 137.5 142.5 142.5 {name=ML1L_R2 dir=inout}
B 5 137.5 157.5 142.5 162.5 {name=ML1R_R2 dir=inout}
B 5 -142.5 117.5 -137.5 122.5 {name=PCHB_R3 dir=in}
B 5 137.5 177.5 142.5 182.5 {name=ML0L_R3 dir=inout}
B 5 137.5 197.5 142.5 202.5 {name=ML0R_R3 dir=inout}
B 5 137.5 217.5 142.5 222.5 {name=ML1L_R3 dir=inout}
B 5 137.5 237.5 142.5 242.5 {name=ML1R_R3 dir=inout}
B 5 -142.5 137.5 -137.5 142.5 {name=PCHB_R4 dir=in}
B 5 137.5 257.5 142.5 262.5 {name=ML0L_R4 dir=inout}
B 5 137.5 277.5 142.5 282.5 {name=ML0R_R4 dir=inout}
B 5 137.5 297.5 142.5 302.5 {name=ML1L_R4 dir=inout}
B 5 137.5 317.5 142.5 322.5 {name=ML1R_R4 dir=inout}
B 5 -142.5 157.5 -137.5 162.5 {name=PCHB_R5 dir=in}
B 5 137.5 337.5 142.5 342.5 {name=ML0L_R5 dir=inout}
B 5 137.5 357.5 142.5 362.5 {name=ML0R_R5 dir=inout}
B 5 137.5 377.5 142.5 382.5 {name=ML1L_R5 dir=inout}
B 5 137.5 397.5 142.5 402.5 {name=ML1R_R5 dir=inout}
B 5 -2.5 457.5 2.5 462.5 {name=VDD dir=inout}
B 5 17.5 457.5 22.5 462.5 {name=VSS dir=inout}
L 4 -120 -440 120 -440 {}
L 4 120 -440 120 440 {}
L 4 120 440 -120 440 {}
L 4 -120 440 -120 -440 {}
L 4 -140 -140 -120 -140 {}
T {A0} -115 -146 0 0 0.2 0.2 {}
L 4 -140 -120 -120 -120 {}
T {A1} -115 -126 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
T {A2} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
T {SEL} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {PHASE} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {RD} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {WE} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {BLPB} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {WDATA} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {WMASK} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {PCHB_R0} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {PCHB_R1} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {PCHB_R2} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {PCHB_R3} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {PCHB_R4} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
T {PCHB_R5} -115 154 0 0 0.2 0.2 {}
L 4 140 -400 120 -400 {}
T {SAE} 115 -406 0 1 0.2 0.2 {}
L 4 140 -380 120 -380 {}
T {RDATA} 115 -386 0 1 0.2 0.2 {}
L 4 140 -360 120 -360 {}
T {RMASK} 115 -366 0 1 0.2 0.2 {}
L 4 140 -340 120 -340 {}
T {WL0_R0} 115 -346 0 1 0.2 0.2 {}
L 4 140 -320 120 -320 {}
T {WL1_R0} 115 -326 0 1 0.2 0.2 {}
L 4 140 -300 120 -300 {}
T {WL0_R1} 115 -306 0 1 0.2 0.2 {}
L 4 140 -280 120 -280 {}
T {WL1_R1} 115 -286 0 1 0.2 0.2 {}
L 4 140 -260 120 -260 {}
T {WL0_R2} 115 -266 0 1 0.2 0.2 {}
L 4 140 -240 120 -240 {}
T {WL1_R2} 115 -246 0 1 0.2 0.2 {}
L 4 140 -220 120 -220 {}
T {WL0_R3} 115 -226 0 1 0.2 0.2 {}
L 4 140 -200 120 -200 {}
T {WL1_R3} 115 -206 0 1 0.2 0.2 {}
L 4 140 -180 120 -180 {}
T {SL} 115 -186 0 1 0.2 0.2 {}
L 4 140 -160 120 -160 {}
T {SLB} 115 -166 0 1 0.2 0.2 {}
L 4 140 -140 120 -140 {}
T {BLV} 115 -146 0 1 0.2 0.2 {}
L 4 140 -120 120 -120 {}
T {BLVB} 115 -126 0 1 0.2 0.2 {}
L 4 140 -100 120 -100 {}
T {BLM} 115 -106 0 1 0.2 0.2 {}
L 4 140 -80 120 -80 {}
T {BLMB} 115 -86 0 1 0.2 0.2 {}
L 4 140 -60 120 -60 {}
T {ML0L_R0} 115 -66 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
T {ML0R_R0} 115 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {ML1L_R0} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
T {ML1R_R0} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {ML0L_R1} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
T {ML0R_R1} 115 34 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
T {ML1L_R1} 115 54 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
T {ML1R_R1} 115 74 0 1 0.2 0.2 {}
L 4 140 100 120 100 {}
T {ML0L_R2} 115 94 0 1 0.2 0.2 {}
L 4 140 120 120 120 {}
T {ML0R_R2} 115 114 0 1 0.2 0.2 {}
L 4 140 140 120 140 {}
T {ML1L_R2} 115 134 0 1 0.2 0.2 {}
L 4 140 160 120 160 {}
T {ML1R_R2} 115 154 0 1 0.2 0.2 {}
L 4 140 180 120 180 {}
T {ML0L_R3} 115 174 0 1 0.2 0.2 {}
L 4 140 200 120 200 {}
T {ML0R_R3} 115 194 0 1 0.2 0.2 {}
L 4 140 220 120 220 {}
T {ML1L_R3} 115 214 0 1 0.2 0.2 {}
L 4 140 240 120 240 {}
T {ML1R_R3} 115 234 0 1 0.2 0.2 {}
L 4 140 260 120 260 {}
T {ML0L_R4} 115 254 0 1 0.2 0.2 {}
L 4 140 280 120 280 {}
T {ML0R_R4} 115 274 0 1 0.2 0.2 {}
L 4 140 300 120 300 {}
T {ML1L_R4} 115 294 0 1 0.2 0.2 {}
L 4 140 320 120 320 {}
T {ML1R_R4} 115 314 0 1 0.2 0.2 {}
L 4 140 340 120 340 {}
T {ML0L_R5} 115 334 0 1 0.2 0.2 {}
L 4 140 360 120 360 {}
T {ML0R_R5} 115 354 0 1 0.2 0.2 {}
L 4 140 380 120 380 {}
T {ML1L_R5} 115 374 0 1 0.2 0.2 {}
L 4 140 400 120 400 {}
T {ML1R_R5} 115 394 0 1 0.2 0.2 {}
L 4 0 460 0 440 {}
T {VDD} -6 435 3 0 0.2 0.2 {}
L 4 20 460 20 440 {}
T {VSS} 14 435 3 0 0.2 0.2 {}
T {tcam_nand_column} -110 -480 0 0 0.3 0.3 {}
T {@name} 110 -480 0 1 0.3 0.3 {}
