v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -402.5 -77.5 -397.5 {name=VDD dir=inout}
B 5 -82.5 -382.5 -77.5 -377.5 {name=VSS dir=inout}
B 5 -82.5 -362.5 -77.5 -357.5 {name=WL0 dir=in}
B 5 -82.5 -342.5 -77.5 -337.5 {name=WL1 dir=in}
B 5 -82.5 -322.5 -77.5 -317.5 {name=PCHB dir=in}
B 5 -82.5 -302.5 -77.5 -297.5 {name=EVAL dir=in}
B 5 -82.5 -282.5 -77.5 -277.5 {name=STB2 dir=in}
B 5 -82.5 -262.5 -77.5 -257.5 {name=CLR dir=in}
B 5 -82.5 -242.5 -77.5 -237.5 {name=MLOUT0 dir=out}
B 5 -82.5 -222.5 -77.5 -217.5 {name=MLOUT1 dir=out}
B 5 -82.5 -202.5 -77.5 -197.5 {name=P0 dir=out}
B 5 -82.5 -182.5 -77.5 -177.5 {name=P1 dir=out}
B 5 -82.5 -162.5 -77.5 -157.5 {name=SL_B0 dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=SLB_B0 dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=BLV_B0 dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=BLVB_B0 dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=BLM_B0 dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=BLMB_B0 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SL_B1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SLB_B1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=BLV_B1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=BLVB_B1 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=BLM_B1 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=BLMB_B1 dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=SL_B2 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=SLB_B2 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=BLV_B2 dir=inout}
B 5 -82.5 137.5 -77.5 142.5 {name=BLVB_B2 dir=inout}
B 5 -82.5 157.5 -77.5 162.5 {name=BLM_B2 dir=inout}
B 5 -82.5 177.5 -77.5 182.5 {name=BLMB_B2 dir=inout}
B 5 -82.5 197.5 -77.5 202.5 {name=SL_B3 dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=SLB_B3 dir=in}
B 5 -82.5 237.5 -77.5 242.5 {name=BLV_B3 dir=inout}
B 5 -82.5 257.5 -77.5 262.5 {name=BLVB_B3 dir=inout}
B 5 -82.5 277.5 -77.5 282.5 {name=BLM_B3 dir=inout}
B 5 -82.5 297.5 -77.5 302.5 {name=BLMB_B3 dir=inout}
B 5 -82.5 317.5 -77.5 322.5 {name=SL_B4 dir=in}
B 5 -82.5 337.5 -77.5 342.5 {name=SLB_B4 dir=in}
B 5 -82.5 357.5 -77.5 362.5 {name=BLV_B4 dir=inout}
B 5 -82.5 377.5 -77.5 382.5 {name=BLVB_B4 dir=inout}
B 5 -82.5 397.5 -77.5 402.5 {name=BLM_B4 dir=inout}
B 5 -82.5 417.5 -77.5 422.5 {name=BLMB_B4 dir=inout}
B 5 77.5 -402.5 82.5 -397.5 {name=SL_B5 dir=in}
B 5 77.5 -382.5 82.5 -377.5 {name=SLB_B5 dir=in}
B 5 77.5 -362.5 82.5 -357.5 {name=BLV_B5 dir=inout}
B 5 77.5 -342.5 82.5 -337.5 {name=BLVB_B5 dir=inout}
B 5 77.5 -322.5 82.5 -317.5 {name=BLM_B5 dir=inout}
B 5 77.5 -302.5 82.5 -297.5 {name=BLMB_B5 dir=inout}
B 5 77.5 -282.5 82.5 -277.5 {name=SL_B6 dir=in}
B 5 77.5 -262.5 82.5 -257.5 {name=SLB_B6 dir=in}
B 5 77.5 -242.5 82.5 -237.5 {name=BLV_B6 dir=inout}
B 5 77.5 -222.5 82.5 -217.5 {name=BLVB_B6 dir=inout}
B 5 77.5 -202.5 82.5 -197.5 {name=BLM_B6 dir=inout}
B 5 77.5 -182.5 82.5 -177.5 {name=BLMB_B6 dir=inout}
B 5 77.5 -162.5 82.5 -157.5 {name=SL_B7 dir=in}
B 5 77.5 -142.5 82.5 -137.5 {name=SLB_B7 dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=BLV_B7 dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=BLVB_B7 dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=BLM_B7 dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=BLMB_B7 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=SL_B8 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=SLB_B8 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=BLV_B8 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=BLVB_B8 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=BLM_B8 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=BLMB_B8 dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=SL_B9 dir=in}
B 5 77.5 97.5 82.5 102.5 {name=SLB_B9 dir=in}
B 5 77.5 117.5 82.5 122.5 {name=BLV_B9 dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=BLVB_B9 dir=inout}
B 5 77.5 157.5 82.5 162.5 {name=BLM_B9 dir=inout}
B 5 77.5 177.5 82.5 182.5 {name=BLMB_B9 dir=inout}
B 5 77.5 197.5 82.5 202.5 {name=SL_B10 dir=in}
B 5 77.5 217.5 82.5 222.5 {name=SLB_B10 dir=in}
B 5 77.5 237.5 82.5 242.5 {name=BLV_B10 dir=inout}
B 5 77.5 257.5 82.5 262.5 {name=BLVB_B10 dir=inout}
B 5 77.5 277.5 82.5 282.5 {name=BLM_B10 dir=inout}
B 5 77.5 297.5 82.5 302.5 {name=BLMB_B10 dir=inout}
B 5 77.5 317.5 82.5 322.5 {name=SL_B11 dir=in}
B 5 77.5 337.5 82.5 342.5 {name=SLB_B11 dir=in}
B 5 77.5 357.5 82.5 362.5 {name=BLV_B11 dir=inout}
B 5 77.5 377.5 82.5 382.5 {name=BLVB_B11 dir=inout}
B 5 77.5 397.5 82.5 402.5 {name=BLM_B11 dir=inout}
B 5 77.5 417.5 82.5 422.5 {name=BLMB_B11 dir=inout}
L 4 -60 -440 60 -440 {}
L 4 60 -440 60 440 {}
L 4 60 440 -60 440 {}
L 4 -60 440 -60 -440 {}
L 4 -80 -400 -60 -400 {}
T {VDD} -55 -406 0 0 0.2 0.2 {}
L 4 -80 -380 -60 -380 {}
T {VSS} -55 -386 0 0 0.2 0.2 {}
L 4 -80 -360 -60 -360 {}
T {WL0} -55 -366 0 0 0.2 0.2 {}
L 4 -80 -340 -60 -340 {}
T {WL1} -55 -346 0 0 0.2 0.2 {}
L 4 -80 -320 -60 -320 {}
T {PCHB} -55 -326 0 0 0.2 0.2 {}
L 4 -80 -300 -60 -300 {}
T {EVAL} -55 -306 0 0 0.2 0.2 {}
L 4 -80 -280 -60 -280 {}
T {STB2} -55 -286 0 0 0.2 0.2 {}
L 4 -80 -260 -60 -260 {}
T {CLR} -55 -266 0 0 0.2 0.2 {}
L 4 -80 -240 -60 -240 {}
T {MLOUT0} -55 -246 0 0 0.2 0.2 {}
L 4 -80 -220 -60 -220 {}
T {MLOUT1} -55 -226 0 0 0.2 0.2 {}
L 4 -80 -200 -60 -200 {}
T {P0} -55 -206 0 0 0.2 0.2 {}
L 4 -80 -180 -60 -180 {}
T {P1} -55 -186 0 0 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
T {SL_B0} -55 -166 0 0 0.2 0.2 {}
L 4 -80 -140 -60 -140 {}
T {SLB_B0} -55 -146 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
T {BLV_B0} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
T {BLVB_B0} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
T {BLM_B0} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
T {BLMB_B0} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {SL_B1} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {SLB_B1} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {BLV_B1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {BLVB_B1} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {BLM_B1} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {BLMB_B1} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {SL_B2} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
T {SLB_B2} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
T {BLV_B2} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
T {BLVB_B2} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
T {BLM_B2} -55 154 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
T {BLMB_B2} -55 174 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
T {SL_B3} -55 194 0 0 0.2 0.2 {}
L 4 -80 220 -60 220 {}
T {SLB_B3} -55 214 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
T {BLV_B3} -55 234 0 0 0.2 0.2 {}
L 4 -80 260 -60 260 {}
T {BLVB_B3} -55 254 0 0 0.2 0.2 {}
L 4 -80 280 -60 280 {}
T {BLM_B3} -55 274 0 0 0.2 0.2 {}
L 4 -80 300 -60 300 {}
T {BLMB_B3} -55 294 0 0 0.2 0.2 {}
L 4 -80 320 -60 320 {}
T {SL_B4} -55 314 0 0 0.2 0.2 {}
L 4 -80 340 -60 340 {}
T {SLB_B4} -55 334 0 0 0.2 0.2 {}
L 4 -80 360 -60 360 {}
T {BLV_B4} -55 354 0 0 0.2 0.2 {}
L 4 -80 380 -60 380 {}
T {BLVB_B4} -55 374 0 0 0.2 0.2 {}
L 4 -80 400 -60 400 {}
T {BLM_B4} -55 394 0 0 0.2 0.2 {}
L 4 -80 420 -60 420 {}
T {BLMB_B4} -55 414 0 0 0.2 0.2 {}
L 4 80 -400 60 -400 {}
T {SL_B5} 55 -406 0 1 0.2 0.2 {}
L 4 80 -380 60 -380 {}
T {SLB_B5} 55 -386 0 1 0.2 0.2 {}
L 4 80 -360 60 -360 {}
T {BLV_B5} 55 -366 0 1 0.2 0.2 {}
L 4 80 -340 60 -340 {}
T {BLVB_B5} 55 -346 0 1 0.2 0.2 {}
L 4 80 -320 60 -320 {}
T {BLM_B5} 55 -326 0 1 0.2 0.2 {}
L 4 80 -300 60 -300 {}
T {BLMB_B5} 55 -306 0 1 0.2 0.2 {}
L 4 80 -280 60 -280 {}
T {SL_B6} 55 -286 0 1 0.2 0.2 {}
L 4 80 -260 60 -260 {}
T {SLB_B6} 55 -266 0 1 0.2 0.2 {}
L 4 80 -240 60 -240 {}
T {BLV_B6} 55 -246 0 1 0.2 0.2 {}
L 4 80 -220 60 -220 {}
T {BLVB_B6} 55 -226 0 1 0.2 0.2 {}
L 4 80 -200 60 -200 {}
T {BLM_B6} 55 -206 0 1 0.2 0.2 {}
L 4 80 -180 60 -180 {}
T {BLMB_B6} 55 -186 0 1 0.2 0.2 {}
L 4 80 -160 60 -160 {}
T {SL_B7} 55 -166 0 1 0.2 0.2 {}
L 4 80 -140 60 -140 {}
T {SLB_B7} 55 -146 0 1 0.2 0.2 {}
L 4 80 -120 60 -120 {}
T {BLV_B7} 55 -126 0 1 0.2 0.2 {}
L 4 80 -100 60 -100 {}
T {BLVB_B7} 55 -106 0 1 0.2 0.2 {}
L 4 80 -80 60 -80 {}
T {BLM_B7} 55 -86 0 1 0.2 0.2 {}
L 4 80 -60 60 -60 {}
T {BLMB_B7} 55 -66 0 1 0.2 0.2 {}
L 4 80 -40 60 -40 {}
T {SL_B8} 55 -46 0 1 0.2 0.2 {}
L 4 80 -20 60 -20 {}
T {SLB_B8} 55 -26 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
T {BLV_B8} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {BLVB_B8} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
T {BLM_B8} 55 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
T {BLMB_B8} 55 54 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
T {SL_B9} 55 74 0 1 0.2 0.2 {}
L 4 80 100 60 100 {}
T {SLB_B9} 55 94 0 1 0.2 0.2 {}
L 4 80 120 60 120 {}
T {BLV_B9} 55 114 0 1 0.2 0.2 {}
L 4 80 140 60 140 {}
T {BLVB_B9} 55 134 0 1 0.2 0.2 {}
L 4 80 160 60 160 {}
T {BLM_B9} 55 154 0 1 0.2 0.2 {}
L 4 80 180 60 180 {}
T {BLMB_B9} 55 174 0 1 0.2 0.2 {}
L 4 80 200 60 200 {}
T {SL_B10} 55 194 0 1 0.2 0.2 {}
L 4 80 220 60 220 {}
T {SLB_B10} 55 214 0 1 0.2 0.2 {}
L 4 80 240 60 240 {}
T {BLV_B10} 55 234 0 1 0.2 0.2 {}
L 4 80 260 60 260 {}
T {BLVB_B10} 55 254 0 1 0.2 0.2 {}
L 4 80 280 60 280 {}
T {BLM_B10} 55 274 0 1 0.2 0.2 {}
L 4 80 300 60 300 {}
T {BLMB_B10} 55 294 0 1 0.2 0.2 {}
L 4 80 320 60 320 {}
T {SL_B11} 55 314 0 1 0.2 0.2 {}
L 4 80 340 60 340 {}
T {SLB_B11} 55 334 0 1 0.2 0.2 {}
L 4 80 360 60 360 {}
T {BLV_B11} 55 354 0 1 0.2 0.2 {}
L 4 80 380 60 380 {}
T {BLVB_B11} 55 374 0 1 0.2 0.2 {}
L 4 80 400 60 400 {}
T {BLM_B11} 55 394 0 1 0.2 0.2 {}
L 4 80 420 60 420 {}
T {BLMB_B11} 55 414 0 1 0.2 0.2 {}
T {tcam_nand_replica_row6} -50 -480 0 0 0.3 0.3 {}
T {@name} 50 -480 0 1 0.3 0.3 {}
