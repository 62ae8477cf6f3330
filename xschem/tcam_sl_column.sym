v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=KEY dir=in}
B 5 -142.5 -202.5 -137.5 -197.5 {name=EN dir=in}
B 5 137.5 -282.5 142.5 -277.5 {name=SL dir=out}
B 5 137.5 -262.5 142.5 -257.5 {name=SLB dir=out}
B 5 -22.5 -342.5 -17.5 -337.5 {name=BLV dir=inout}
B 5 -2.5 -342.5 2.5 -337.5 {name=BLVB dir=inout}
B 5 17.5 -342.5 22.5 -337.5 {name=BLM dir=inout}
B 5 37.5 -342.5 42.5 -337.5 {name=BLMB dir=inout}
B 5 -142.5 -182.5 -137.5 -177.5 {name=WL0_R0 dir=in}
B 5 -142.5 -162.5 -137.5 -157.5 {name=WL1_R0 dir=in}
B 5 -142.5 -142.5 -137.5 -137.5 {name=PCHB_R0 dir=in}
B 5 137.5 -242.5 142.5 -237.5 {name=ML0L_R0 dir=inout}
B 5 137.5 -222.5 142.5 -217.5 {name=ML0R_R0 dir=inout}
B 5 137.5 -202.5 142.5 -197.5 {name=ML1L_R0 dir=inout}
B 5 137.5 -182.5 142.5 -177.5 {name=ML1R_R0 dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=WL0_R1 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=WL1_R1 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=PCHB_R1 dir=in}
B 5 137.5 -162.5 142.5 -157.5 {name=ML0L_R1 dir=inout}
B 5 137.5 -142.5 142.5 -137.5 {name=ML0R_R1 dir=inout}
B 5 137.5 -122.5 142.5 -117.5 {name=ML1L_R1 dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=ML1R_R1 dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=WL0_R2 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=WL1_R2 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=PCHB_R2 dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=ML0L_R2 dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=ML0R_R2 dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=ML1L_R2 dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=ML1R_R2 dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=WL0_R3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=WL1_R3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=PCHB_R3 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=ML0L_R3 dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=ML0R_R3 dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=ML1L_R3 dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=ML1R_R3 dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=WL0_R4 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=WL1_R4 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=PCHB_R4 dir=in}
B 5 137.5 77.5 142.5 82.5 {name=ML0L_R4 dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=ML0R_R4 dir=inout}
B 5 137.5 117.5 142.5 122.5 {name=ML1L_R4 dir=inout}
B 5 137.5 137.5 142.5 142.5 {name=ML1R_R4 dir=inout}
B 5 -142.5 117.5 -137.5 122.5 {name=WL0_R5 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=WL1_R5 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=PCHB_R5 dir=in}
B 5 137.5 157.5 142.5 162.5 {name=ML0L_R5 dir=inout}
B 5 137.5 177.5 142.5 182.5 {name=ML0R_R5 dir=inout}
B 5 137.5 197.5 142.5 202.5 {name=ML1L_R5 dir=inout}
B 5 137.5 217.5 142.5 222.5 {name=ML1R_R5 dir=inout}
B 5 -142.5 177.5 -137.5 182.5 {name=WL0_R6 dir=in}
B 5 -142.5 197.5 -137.5 202.5 {name=WL1_R6 dir=in}
B 5 -142.5 217.5 -137.5 222.5 {name=PCHB_R6 dir=in}
B 5 137.5 237.5 142.5 242.5 {name=ML0L_R6 dir=inout}
B 5 137.5 257.5 142.5 262.5 {name=ML0R_R6 dir=inout}
B 5 137.5 277.5 142.5 282.5 {name=ML1L_R6 dir=inout}
B 5 137.5 297.5 142.5 302.5 {name=ML1R_R6 dir=inout}
B 5 -2.5 337.5 2.5 342.5 {name=VDD dir=inout}
B 5 17.5 337.5 22.5 342.5 {name=VSS dir=inout}
L 4 -120 -320 120 -320 {}
L 4 120 -320 120 320 {}
L 4 120 320 -120 320 {}
L 4 -120 320 -120 -320 {}
L 4 -140 -220 -120 -220 {}
T {KEY} -115 -226 0 0 0.2 0.2 {}
L 4 -140 -200 -120 -200 {}
T {EN} -115 -206 0 0 0.2 0.2 {}
L 4 -140 -180 -120 -180 {}
T {WL0_R0} -115 -186 0 0 0.2 0.2 {}
L 4 -140 -160 -120 -160 {}
T {WL1_R0} -115 -166 0 0 0.2 0.2 {}
L 4 -140 -140 -120 -140 {}
T {PCHB_R0} -115 -146 0 0 0.2 0.2 {}
L 4 -140 -120 -120 -120 {}
T {WL0_R1} -115 -126 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
T {WL1_R1} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
T {PCHB_R1} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {WL0_R2} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {WL1_R2} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {PCHB_R2} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {WL0_R3} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {WL1_R3} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {PCHB_R3} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {WL0_R4} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {WL1_R4} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {PCHB_R4} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {WL0_R5} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {WL1_R5} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
T {PCHB_R5} -115 154 0 0 0.2 0.2 {}
L 4 -140 180 -120 180 {}
T {WL0_R6} -115 174 0 0 0.2 0.2 {}
L 4 -140 200 -120 200 {}
T {WL1_R6} -115 194 0 0 0.2 0.2 {}
L 4 -140 220 -120 220 {}
T {PCHB_R6} -115 214 0 0 0.2 0.2 {}
L 4 -20 -340 -20 -320 {}
T {BLV} -26 -315 1 0 0.2 0.2 {}
L 4 0 -340 0 -320 {}
T {BLVB} -6 -315 1 0 0.2 0.2 {}
L 4 20 -340 20 -320 {}
T {BLM} 14 -315 1 0 0.2 0.2 {}
L 4 40 -340 40 -320 {}
T {BLMB} 34 -315 1 0 0.2 0.2 {}
L 4 140 -280 120 -280 {}
T {SL} 115 -286 0 1 0.2 0.2 {}
L 4 140 -260 120 -260 {}
T {SLB} 115 -266 0 1 0.2 0.2 {}
L 4 140 -240 120 -240 {}
T {ML0L_R0} 115 -246 0 1 0.2 0.2 {}
L 4 140 -220 120 -220 {}
T {ML0R_R0} 115 -226 0 1 0.2 0.2 {}
L 4 140 -200 120 -200 {}
T {ML1L_R0} 115 -206 0 1 0.2 0.2 {}
L 4 140 -180 120 -180 {}
T {ML1R_R0} 115 -186 0 1 0.2 0.2 {}
L 4 140 -160 120 -160 {}
T {ML0L_R1} 115 -166 0 1 0.2 0.2 {}
L 4 140 -140 120 -140 {}
T {ML0R_R1} 115 -146 0 1 0.2 0.2 {}
L 4 140 -120 120 -120 {}
T {ML1L_R1} 115 -126 0 1 0.2 0.2 {}
L 4 140 -100 120 -100 {}
T {ML1R_R1} 115 -106 0 1 0.2 0.2 {}
L 4 140 -80 120 -80 {}
T {ML0L_R2} 115 -86 0 1 0.2 0.2 {}
L 4 140 -60 120 -60 {}
T {ML0R_R2} 115 -66 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
T {ML1L_R2} 115 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {ML1R_R2} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
T {ML0L_R3} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {ML0R_R3} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
T {ML1L_R3} 115 34 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
T {ML1R_R3} 115 54 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
T {ML0L_R4} 115 74 0 1 0.2 0.2 {}
L 4 140 100 120 100 {}
T {ML0R_R4} 115 94 0 1 0.2 0.2 {}
L 4 140 120 120 120 {}
T {ML1L_R4} 115 114 0 1 0.2 0.2 {}
L 4 140 140 120 140 {}
T {ML1R_R4} 115 134 0 1 0.2 0.2 {}
L 4 140 160 120 160 {}
T {ML0L_R5} 115 154 0 1 0.2 0.2 {}
L 4 140 180 120 180 {}
T {ML0R_R5} 115 174 0 1 0.2 0.2 {}
L 4 140 200 120 200 {}
T {ML1L_R5} 115 194 0 1 0.2 0.2 {}
L 4 140 220 120 220 {}
T {ML1R_R5} 115 214 0 1 0.2 0.2 {}
L 4 140 240 120 240 {}
T {ML0L_R6} 115 234 0 1 0.2 0.2 {}
L 4 140 260 120 260 {}
T {ML0R_R6} 115 254 0 1 0.2 0.2 {}
L 4 140 280 120 280 {}
T {ML1L_R6} 115 274 0 1 0.2 0.2 {}
L 4 140 300 120 300 {}
T {ML1R_R6} 115 294 0 1 0.2 0.2 {}
L 4 0 340 0 320 {}
T {VDD} -6 315 3 0 0.2 0.2 {}
L 4 20 340 20 320 {}
T {VSS} 14 315 3 0 0.2 0.2 {}
T {tcam_sl_column} -110 -360 0 0 0.3 0.3 {}
T {@name} 110 -360 0 1 0.3 0.3 {}
