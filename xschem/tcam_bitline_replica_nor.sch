v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/bitline_replica.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 40 0 0 {name=MRDP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 40 1440 40 {lab=VDD}
C {devices/lab_pin.sym} 1440 40 0 1 {name=l1 lab=VDD}
N 1400 10 1400 -10 {lab=VDD}
C {devices/lab_pin.sym} 1400 -10 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 160 0 0 {name=MRDN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 160 1440 160 {lab=VSS}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l3 lab=VSS}
N 1400 190 1400 210 {lab=VSS}
C {devices/lab_pin.sym} 1400 210 0 1 {name=l4 lab=VSS}
N 1400 70 1400 130 {lab=RDB}
N 1360 40 1340 40 {lab=RD}
N 1360 160 1340 160 {lab=RD}
N 1340 40 1340 160 {lab=RD}
N 1340 100 1300 100 {lab=RD}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l5 lab=RD}
N 1400 100 2000 100 {lab=RDB}
C {sky130_fd_pr/pfet_01v8.sym} 1380 460 0 0 {name=MWL0P
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 460 1440 460 {lab=VDD}
C {devices/lab_pin.sym} 1440 460 0 1 {name=l6 lab=VDD}
N 1400 430 1400 410 {lab=VDD}
C {devices/lab_pin.sym} 1400 410 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 580 0 0 {name=MWL0N
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 580 1440 580 {lab=VSS}
C {devices/lab_pin.sym} 1440 580 0 1 {name=l8 lab=VSS}
N 1400 610 1400 630 {lab=VSS}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l9 lab=VSS}
N 1400 490 1400 550 {lab=RWL}
N 1360 460 1340 460 {lab=RDB}
N 1360 580 1340 580 {lab=RDB}
N 1340 460 1340 580 {lab=RDB}
N 1340 520 700 520 {lab=RDB}
N 1400 520 2040 520 {lab=RWL}
C {sky130_fd_pr/pfet_01v8.sym} 1380 880 0 0 {name=MWL1P
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 880 1440 880 {lab=VDD}
C {devices/lab_pin.sym} 1440 880 0 1 {name=l10 lab=VDD}
N 1400 850 1400 830 {lab=VDD}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1000 0 0 {name=MWL1N
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 1000 1440 1000 {lab=VSS}
C {devices/lab_pin.sym} 1440 1000 0 1 {name=l12 lab=VSS}
N 1400 1030 1400 1050 {lab=VSS}
C {devices/lab_pin.sym} 1400 1050 0 1 {name=l13 lab=VSS}
N 1400 910 1400 970 {lab=RWL}
N 1360 880 1340 880 {lab=RDB}
N 1360 1000 1340 1000 {lab=RDB}
N 1340 880 1340 1000 {lab=RDB}
N 1340 940 700 940 {lab=RDB}
N 1400 940 2040 940 {lab=RWL}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1360 0 0 {name=MPC
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 1360 1440 1360 {lab=VDD}
C {devices/lab_pin.sym} 1440 1360 0 1 {name=l14 lab=VDD}
N 1400 1330 1400 1310 {lab=VDD}
C {devices/lab_pin.sym} 1400 1310 0 1 {name=l15 lab=VDD}
N 1360 1360 1320 1360 {lab=BLPB}
C {devices/lab_pin.sym} 1320 1360 0 1 {name=l16 lab=BLPB}
N 1400 1390 2080 1390 {lab=RBL}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1720 0 0 {name=MSKP
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 1720 1440 1720 {lab=VDD}
C {devices/lab_pin.sym} 1440 1720 0 1 {name=l17 lab=VDD}
N 1400 1690 1400 1670 {lab=VDD}
C {devices/lab_pin.sym} 1400 1670 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1840 0 0 {name=MSKN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 1840 1440 1840 {lab=VSS}
C {devices/lab_pin.sym} 1440 1840 0 1 {name=l19 lab=VSS}
N 1400 1870 1400 1890 {lab=VSS}
C {devices/lab_pin.sym} 1400 1890 0 1 {name=l20 lab=VSS}
N 1400 1750 1400 1810 {lab=S}
N 1360 1720 1340 1720 {lab=RBL}
N 1360 1840 1340 1840 {lab=RBL}
N 1340 1720 1340 1840 {lab=RBL}
N 1340 1780 620 1780 {lab=RBL}
N 1400 1780 2120 1780 {lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2160 0 0 {name=MRSPB
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 2160 1440 2160 {lab=VDD}
C {devices/lab_pin.sym} 1440 2160 0 1 {name=l21 lab=VDD}
N 1400 2130 1400 2110 {lab=VDD}
C {devices/lab_pin.sym} 1400 2110 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2240 0 0 {name=MRSPA
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 2240 1440 2240 {lab=VDD}
C {devices/lab_pin.sym} 1440 2240 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2360 0 0 {name=MRSNA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 2360 1440 2360 {lab=VSS}
C {devices/lab_pin.sym} 1440 2360 0 1 {name=l24 lab=VSS}
N 1400 2390 1400 2410 {lab=VSS}
C {devices/lab_pin.sym} 1400 2410 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 2360 0 0 {name=MRSNB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1640 2360 1680 2360 {lab=VSS}
C {devices/lab_pin.sym} 1680 2360 0 1 {name=l26 lab=VSS}
N 1640 2390 1640 2410 {lab=VSS}
C {devices/lab_pin.sym} 1640 2410 0 1 {name=l27 lab=VSS}
N 1400 2270 1400 2330 {lab=R}
N 1640 2330 1640 2300 {lab=R}
N 1640 2300 1400 2300 {lab=R}
N 1400 2190 1400 2210 {lab=P1}
C {devices/lab_wire.sym} 1400 2200 0 0 {name=l28 lab=P1}
N 1360 2240 1340 2240 {lab=RDB}
N 1360 2360 1340 2360 {lab=RDB}
N 1340 2240 1340 2360 {lab=RDB}
N 1360 2160 1300 2160 {lab=S}
N 1300 2160 1300 2060 {lab=S}
N 1300 2060 1560 2060 {lab=S}
N 1560 2060 1560 2360 {lab=S}
N 1560 2360 1600 2360 {lab=S}
N 1340 2300 700 2300 {lab=RDB}
N 1300 2160 580 2160 {lab=S}
N 1640 2300 2160 2300 {lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2780 0 0 {name=MQBPB
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 2780 1440 2780 {lab=VDD}
C {devices/lab_pin.sym} 1440 2780 0 1 {name=l29 lab=VDD}
N 1400 2750 1400 2730 {lab=VDD}
C {devices/lab_pin.sym} 1400 2730 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2860 0 0 {name=MQBPA
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 2860 1440 2860 {lab=VDD}
C {devices/lab_pin.sym} 1440 2860 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2980 0 0 {name=MQBNA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 2980 1440 2980 {lab=VSS}
C {devices/lab_pin.sym} 1440 2980 0 1 {name=l32 lab=VSS}
N 1400 3010 1400 3030 {lab=VSS}
C {devices/lab_pin.sym} 1400 3030 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 2980 0 0 {name=MQBNB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1640 2980 1680 2980 {lab=VSS}
C {devices/lab_pin.sym} 1680 2980 0 1 {name=l34 lab=VSS}
N 1640 3010 1640 3030 {lab=VSS}
C {devices/lab_pin.sym} 1640 3030 0 1 {name=l35 lab=VSS}
N 1400 2890 1400 2950 {lab=QB}
N 1640 2950 1640 2920 {lab=QB}
N 1640 2920 1400 2920 {lab=QB}
N 1400 2810 1400 2830 {lab=P2}
C {devices/lab_wire.sym} 1400 2820 0 0 {name=l36 lab=P2}
N 1360 2860 1340 2860 {lab=Q}
N 1360 2980 1340 2980 {lab=Q}
N 1340 2860 1340 2980 {lab=Q}
N 1360 2780 1300 2780 {lab=S}
N 1300 2780 1300 2680 {lab=S}
N 1300 2680 1560 2680 {lab=S}
N 1560 2680 1560 2980 {lab=S}
N 1560 2980 1600 2980 {lab=S}
N 1340 2920 500 2920 {lab=Q}
N 1300 2780 580 2780 {lab=S}
N 1640 2920 2240 2920 {lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3400 0 0 {name=MQPB
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 3400 1440 3400 {lab=VDD}
C {devices/lab_pin.sym} 1440 3400 0 1 {name=l37 lab=VDD}
N 1400 3370 1400 3350 {lab=VDD}
C {devices/lab_pin.sym} 1400 3350 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3480 0 0 {name=MQPA
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 3480 1440 3480 {lab=VDD}
C {devices/lab_pin.sym} 1440 3480 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3600 0 0 {name=MQNA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 3600 1440 3600 {lab=VSS}
C {devices/lab_pin.sym} 1440 3600 0 1 {name=l40 lab=VSS}
N 1400 3630 1400 3650 {lab=VSS}
C {devices/lab_pin.sym} 1400 3650 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 3600 0 0 {name=MQNB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1640 3600 1680 3600 {lab=VSS}
C {devices/lab_pin.sym} 1680 3600 0 1 {name=l42 lab=VSS}
N 1640 3630 1640 3650 {lab=VSS}
C {devices/lab_pin.sym} 1640 3650 0 1 {name=l43 lab=VSS}
N 1400 3510 1400 3570 {lab=Q}
N 1640 3570 1640 3540 {lab=Q}
N 1640 3540 1400 3540 {lab=Q}
N 1400 3430 1400 3450 {lab=P3}
C {devices/lab_wire.sym} 1400 3440 0 0 {name=l44 lab=P3}
N 1360 3480 1340 3480 {lab=QB}
N 1360 3600 1340 3600 {lab=QB}
N 1340 3480 1340 3600 {lab=QB}
N 1360 3400 1300 3400 {lab=R}
N 1300 3400 1300 3300 {lab=R}
N 1300 3300 1560 3300 {lab=R}
N 1560 3300 1560 3600 {lab=R}
N 1560 3600 1600 3600 {lab=R}
N 1340 3540 460 3540 {lab=QB}
N 1300 3400 540 3400 {lab=R}
N 1640 3540 2200 3540 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3900 0 0 {name=MSE0P
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 3900 1440 3900 {lab=VDD}
C {devices/lab_pin.sym} 1440 3900 0 1 {name=l45 lab=VDD}
N 1400 3870 1400 3850 {lab=VDD}
C {devices/lab_pin.sym} 1400 3850 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4020 0 0 {name=MSE0N
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 4020 1440 4020 {lab=VSS}
C {devices/lab_pin.sym} 1440 4020 0 1 {name=l47 lab=VSS}
N 1400 4050 1400 4070 {lab=VSS}
C {devices/lab_pin.sym} 1400 4070 0 1 {name=l48 lab=VSS}
N 1400 3930 1400 3990 {lab=SAE}
N 1360 3900 1340 3900 {lab=QB}
N 1360 4020 1340 4020 {lab=QB}
N 1340 3900 1340 4020 {lab=QB}
N 1340 3960 460 3960 {lab=QB}
N 1400 3960 1460 3960 {lab=SAE}
C {devices/lab_pin.sym} 1460 3960 0 0 {name=l49 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1380 4320 0 0 {name=MSE1P
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 4320 1440 4320 {lab=VDD}
C {devices/lab_pin.sym} 1440 4320 0 1 {name=l50 lab=VDD}
N 1400 4290 1400 4270 {lab=VDD}
C {devices/lab_pin.sym} 1400 4270 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4440 0 0 {name=MSE1N
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 4440 1440 4440 {lab=VSS}
C {devices/lab_pin.sym} 1440 4440 0 1 {name=l52 lab=VSS}
N 1400 4470 1400 4490 {lab=VSS}
C {devices/lab_pin.sym} 1400 4490 0 1 {name=l53 lab=VSS}
N 1400 4350 1400 4410 {lab=SAE}
N 1360 4320 1340 4320 {lab=QB}
N 1360 4440 1340 4440 {lab=QB}
N 1340 4320 1340 4440 {lab=QB}
N 1340 4380 460 4380 {lab=QB}
N 1400 4380 1460 4380 {lab=SAE}
C {devices/lab_pin.sym} 1460 4380 0 0 {name=l54 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1380 4740 0 0 {name=MSE2P
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 4740 1440 4740 {lab=VDD}
C {devices/lab_pin.sym} 1440 4740 0 1 {name=l55 lab=VDD}
N 1400 4710 1400 4690 {lab=VDD}
C {devices/lab_pin.sym} 1400 4690 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4860 0 0 {name=MSE2N
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 4860 1440 4860 {lab=VSS}
C {devices/lab_pin.sym} 1440 4860 0 1 {name=l57 lab=VSS}
N 1400 4890 1400 4910 {lab=VSS}
C {devices/lab_pin.sym} 1400 4910 0 1 {name=l58 lab=VSS}
N 1400 4770 1400 4830 {lab=SAE}
N 1360 4740 1340 4740 {lab=QB}
N 1360 4860 1340 4860 {lab=QB}
N 1340 4740 1340 4860 {lab=QB}
N 1340 4800 460 4800 {lab=QB}
N 1400 4800 1460 4800 {lab=SAE}
C {devices/lab_pin.sym} 1460 4800 0 0 {name=l59 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1380 5160 0 0 {name=MSE3P
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1400 5160 1440 5160 {lab=VDD}
C {devices/lab_pin.sym} 1440 5160 0 1 {name=l60 lab=VDD}
N 1400 5130 1400 5110 {lab=VDD}
C {devices/lab_pin.sym} 1400 5110 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 5280 0 0 {name=MSE3N
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1400 5280 1440 5280 {lab=VSS}
C {devices/lab_pin.sym} 1440 5280 0 1 {name=l62 lab=VSS}
N 1400 5310 1400 5330 {lab=VSS}
C {devices/lab_pin.sym} 1400 5330 0 1 {name=l63 lab=VSS}
N 1400 5190 1400 5250 {lab=SAE}
N 1360 5160 1340 5160 {lab=QB}
N 1360 5280 1340 5280 {lab=QB}
N 1340 5160 1340 5280 {lab=QB}
N 1340 5220 460 5220 {lab=QB}
N 1400 5220 1460 5220 {lab=SAE}
C {devices/lab_pin.sym} 1460 5220 0 0 {name=l64 lab=SAE}
T {replica read stacks} 2400 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 100 0 0 {name=MA0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 100 2640 100 {lab=VSS}
C {devices/lab_pin.sym} 2640 100 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 220 0 0 {name=MD0
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 220 2640 220 {lab=VSS}
C {devices/lab_pin.sym} 2640 220 0 1 {name=l66 lab=VSS}
N 2600 250 2600 270 {lab=VSS}
C {devices/lab_pin.sym} 2600 270 0 1 {name=l67 lab=VSS}
N 2600 130 2600 190 {lab=N0}
N 2560 100 2040 100 {lab=RWL}
N 2600 70 2080 70 {lab=RBL}
N 2560 220 2520 220 {lab=VDD}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2580 400 0 0 {name=MA1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 400 2640 400 {lab=VSS}
C {devices/lab_pin.sym} 2640 400 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 520 0 0 {name=MD1
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 520 2640 520 {lab=VSS}
C {devices/lab_pin.sym} 2640 520 0 1 {name=l70 lab=VSS}
N 2600 550 2600 570 {lab=VSS}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l71 lab=VSS}
N 2600 430 2600 490 {lab=N1}
N 2560 400 2040 400 {lab=RWL}
N 2600 370 2080 370 {lab=RBL}
N 2560 520 2520 520 {lab=VDD}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2580 700 0 0 {name=MA2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 700 2640 700 {lab=VSS}
C {devices/lab_pin.sym} 2640 700 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 820 0 0 {name=MD2
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 820 2640 820 {lab=VSS}
C {devices/lab_pin.sym} 2640 820 0 1 {name=l74 lab=VSS}
N 2600 850 2600 870 {lab=VSS}
C {devices/lab_pin.sym} 2600 870 0 1 {name=l75 lab=VSS}
N 2600 730 2600 790 {lab=N2}
N 2560 700 2040 700 {lab=RWL}
N 2600 670 2080 670 {lab=RBL}
N 2560 820 2520 820 {lab=VDD}
C {devices/lab_pin.sym} 2520 820 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1000 0 0 {name=MA3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 1000 2640 1000 {lab=VSS}
C {devices/lab_pin.sym} 2640 1000 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1120 0 0 {name=MD3
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 1120 2640 1120 {lab=VSS}
C {devices/lab_pin.sym} 2640 1120 0 1 {name=l78 lab=VSS}
N 2600 1150 2600 1170 {lab=VSS}
C {devices/lab_pin.sym} 2600 1170 0 1 {name=l79 lab=VSS}
N 2600 1030 2600 1090 {lab=N3}
N 2560 1000 2040 1000 {lab=RWL}
N 2600 970 2080 970 {lab=RBL}
N 2560 1120 2520 1120 {lab=VDD}
C {devices/lab_pin.sym} 2520 1120 0 1 {name=l80 lab=VDD}
T {bitline loads} 2400 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1300 0 0 {name=ML0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 1300 2640 1300 {lab=VSS}
C {devices/lab_pin.sym} 2640 1300 0 1 {name=l81 lab=VSS}
N 2600 1330 2600 1350 {lab=VSS}
C {devices/lab_pin.sym} 2600 1350 0 1 {name=l82 lab=VSS}
N 2600 1270 2080 1270 {lab=RBL}
N 2560 1300 2520 1300 {lab=VSS}
C {devices/lab_pin.sym} 2520 1300 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1500 0 0 {name=ML1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 1500 2640 1500 {lab=VSS}
C {devices/lab_pin.sym} 2640 1500 0 1 {name=l84 lab=VSS}
N 2600 1530 2600 1550 {lab=VSS}
C {devices/lab_pin.sym} 2600 1550 0 1 {name=l85 lab=VSS}
N 2600 1470 2080 1470 {lab=RBL}
N 2560 1500 2520 1500 {lab=VSS}
C {devices/lab_pin.sym} 2520 1500 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1700 0 0 {name=ML2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 1700 2640 1700 {lab=VSS}
C {devices/lab_pin.sym} 2640 1700 0 1 {name=l87 lab=VSS}
N 2600 1730 2600 1750 {lab=VSS}
C {devices/lab_pin.sym} 2600 1750 0 1 {name=l88 lab=VSS}
N 2600 1670 2080 1670 {lab=RBL}
N 2560 1700 2520 1700 {lab=VSS}
C {devices/lab_pin.sym} 2520 1700 0 1 {name=l89 lab=VSS}
N 700 -200 700 520 {lab=RDB}
N 700 520 700 940 {lab=RDB}
N 700 940 700 2300 {lab=RDB}
N 620 -280 620 1780 {lab=RBL}
N 580 -320 580 2160 {lab=S}
N 580 2160 580 2780 {lab=S}
N 540 -360 540 3400 {lab=R}
N 500 -400 500 2920 {lab=Q}
N 460 -440 460 3540 {lab=QB}
N 460 3540 460 3960 {lab=QB}
N 460 3960 460 4380 {lab=QB}
N 460 4380 460 4800 {lab=QB}
N 460 4800 460 5220 {lab=QB}
N 2000 -200 2000 100 {lab=RDB}
N 2040 -240 2040 100 {lab=RWL}
N 2040 100 2040 400 {lab=RWL}
N 2040 400 2040 520 {lab=RWL}
N 2040 520 2040 700 {lab=RWL}
N 2040 700 2040 940 {lab=RWL}
N 2040 940 2040 1000 {lab=RWL}
N 2080 -280 2080 70 {lab=RBL}
N 2080 70 2080 370 {lab=RBL}
N 2080 370 2080 670 {lab=RBL}
N 2080 670 2080 970 {lab=RBL}
N 2080 970 2080 1270 {lab=RBL}
N 2080 1270 2080 1390 {lab=RBL}
N 2080 1390 2080 1470 {lab=RBL}
N 2080 1470 2080 1670 {lab=RBL}
N 2120 -320 2120 1780 {lab=S}
N 2160 -360 2160 2300 {lab=R}
N 2200 -400 2200 3540 {lab=Q}
N 2240 -440 2240 2920 {lab=QB}
N 700 -200 2000 -200 {lab=RDB}
N 660 -240 2040 -240 {lab=RWL}
N 620 -280 2080 -280 {lab=RBL}
N 580 -320 2120 -320 {lab=S}
N 540 -360 2160 -360 {lab=R}
N 500 -400 2200 -400 {lab=Q}
N 460 -440 2240 -440 {lab=QB}
C {devices/ipin.sym} -200 100 0 0 {name=p90 lab=RD}
N -200 100 -140 100 {lab=RD}
C {devices/lab_pin.sym} -140 100 0 1 {name=l91 lab=RD}
C {devices/ipin.sym} -200 140 0 0 {name=p92 lab=BLPB}
N -200 140 -140 140 {lab=BLPB}
C {devices/lab_pin.sym} -140 140 0 1 {name=l93 lab=BLPB}
C {devices/ipin.sym} -200 180 0 0 {name=p94 lab=WE}
N -200 180 -140 180 {lab=WE}
C {devices/lab_pin.sym} -140 180 0 1 {name=l95 lab=WE}
C {devices/opin.sym} -200 220 0 0 {name=p96 lab=SAE}
N -200 220 -140 220 {lab=SAE}
C {devices/lab_pin.sym} -140 220 0 1 {name=l97 lab=SAE}
C {devices/iopin.sym} -200 300 0 1 {name=p98 lab=VDD}
N -200 300 -140 300 {lab=VDD}
C {devices/lab_pin.sym} -140 300 0 1 {name=l99 lab=VDD}
C {devices/iopin.sym} -200 340 0 1 {name=p100 lab=VSS}
N -200 340 -140 340 {lab=VSS}
C {devices/lab_pin.sym} -140 340 0 1 {name=l101 lab=VSS}
