v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=ML0_R0C0 dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=ML1_R0C0 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=STB1_R0C0 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=CLK_R0C0 dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=BEN0_R0C0 dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=BEN1_R0C0 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=BEN2_R0C0 dir=out}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ML0_R0C1 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ML1_R0C1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=STB1_R0C1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=CLK_R0C1 dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=BEN0_R0C1 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=BEN1_R0C1 dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=BEN2_R0C1 dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=ML0_R1C0 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=ML1_R1C0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=STB1_R1C0 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=CLK_R1C0 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=BEN0_R1C0 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=BEN1_R1C0 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=BEN2_R1C0 dir=out}
B 5 -142.5 97.5 -137.5 102.5 {name=ML0_R1C1 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=ML1_R1C1 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=STB1_R1C1 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=CLK_R1C1 dir=in}
B 5 137.5 77.5 142.5 82.5 {name=BEN0_R1C1 dir=out}
B 5 137.5 97.5 142.5 102.5 {name=BEN1_R1C1 dir=out}
B 5 137.5 117.5 142.5 122.5 {name=BEN2_R1C1 dir=out}
B 5 -2.5 197.5 2.5 202.5 {name=VDD dir=inout}
B 5 17.5 197.5 22.5 202.5 {name=VSS dir=inout}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 -140 -140 -120 -140 {}
T {ML0_R0C0} -115 -146 0 0 0.2 0.2 {}
L 4 -140 -120 -120 -120 {}
T {ML1_R0C0} -115 -126 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
T {STB1_R0C0} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
T {CLK_R0C0} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {ML0_R0C1} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {ML1_R0C1} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {STB1_R0C1} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {CLK_R0C1} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {ML0_R1C0} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {ML1_R1C0} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {STB1_R1C0} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {CLK_R1C0} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {ML0_R1C1} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {ML1_R1C1} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {STB1_R1C1} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
T {CLK_R1C1} -115 154 0 0 0.2 0.2 {}
L 4 140 -100 120 -100 {}
T {BEN0_R0C0} 115 -106 0 1 0.2 0.2 {}
L 4 140 -80 120 -80 {}
T {BEN1_R0C0} 115 -86 0 1 0.2 0.2 {}
L 4 140 -60 120 -60 {}
T {BEN2_R0C0} 115 -66 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
T {BEN0_R0C1} 115 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {BEN1_R0C1} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
T {BEN2_R0C1} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {BEN0_R1C0} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
T {BEN1_R1C0} 115 34 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
T {BEN2_R1C0} 115 54 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
T {BEN0_R1C1} 115 74 0 1 0.2 0.2 {}
L 4 140 100 120 100 {}
T {BEN1_R1C1} 115 94 0 1 0.2 0.2 {}
L 4 140 120 120 120 {}
T {BEN2_R1C1} 115 114 0 1 0.2 0.2 {}
L 4 0 200 0 180 {}
T {VDD} -6 175 3 0 0.2 0.2 {}
L 4 20 200 20 180 {}
T {VSS} 14 175 3 0 0.2 0.2 {}
T {tcam_bank_enable_2x2} -110 -220 0 0 0.3 0.3 {}
T {@name} 110 -220 0 1 0.3 0.3 {}
