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
C {sky130_fd_pr/pfet_01v8.sym} 1380 560 0 0 {name=MWGPA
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
N 1400 560 1440 560 {lab=VDD}
C {devices/lab_pin.sym} 1440 560 0 1 {name=l6 lab=VDD}
N 1400 530 1400 510 {lab=VDD}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1620 560 0 0 {name=MWGPB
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
N 1640 560 1680 560 {lab=VDD}
C {devices/lab_pin.sym} 1680 560 0 1 {name=l8 lab=VDD}
N 1640 530 1640 510 {lab=VDD}
C {devices/lab_pin.sym} 1640 510 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 680 0 0 {name=MWGNA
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
N 1400 680 1440 680 {lab=VSS}
C {devices/lab_pin.sym} 1440 680 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 780 0 0 {name=MWGNB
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
N 1400 780 1440 780 {lab=VSS}
C {devices/lab_pin.sym} 1440 780 0 1 {name=l11 lab=VSS}
N 1400 810 1400 830 {lab=VSS}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l12 lab=VSS}
N 1400 590 1400 650 {lab=RWLB}
N 1640 590 1640 620 {lab=RWLB}
N 1640 620 1400 620 {lab=RWLB}
N 1400 710 1400 750 {lab=N1}
C {devices/lab_wire.sym} 1400 730 0 0 {name=l13 lab=N1}
N 1360 560 1340 560 {lab=QB}
N 1360 680 1340 680 {lab=QB}
N 1340 560 1340 680 {lab=QB}
N 1360 780 1300 780 {lab=PHASE}
N 1300 780 1300 860 {lab=PHASE}
N 1300 860 1560 860 {lab=PHASE}
N 1560 860 1560 560 {lab=PHASE}
N 1560 560 1600 560 {lab=PHASE}
N 1340 620 420 620 {lab=QB}
N 1300 780 1260 780 {lab=PHASE}
C {devices/lab_pin.sym} 1260 780 0 1 {name=l14 lab=PHASE}
N 1640 620 2040 620 {lab=RWLB}
C {sky130_fd_pr/pfet_01v8.sym} 1380 980 0 0 {name=MWL0P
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
N 1400 980 1440 980 {lab=VDD}
C {devices/lab_pin.sym} 1440 980 0 1 {name=l15 lab=VDD}
N 1400 950 1400 930 {lab=VDD}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1100 0 0 {name=MWL0N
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
N 1400 1100 1440 1100 {lab=VSS}
C {devices/lab_pin.sym} 1440 1100 0 1 {name=l17 lab=VSS}
N 1400 1130 1400 1150 {lab=VSS}
C {devices/lab_pin.sym} 1400 1150 0 1 {name=l18 lab=VSS}
N 1400 1010 1400 1070 {lab=RWL}
N 1360 980 1340 980 {lab=RWLB}
N 1360 1100 1340 1100 {lab=RWLB}
N 1340 980 1340 1100 {lab=RWLB}
N 1340 1040 660 1040 {lab=RWLB}
N 1400 1040 2080 1040 {lab=RWL}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1400 0 0 {name=MWL1P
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
N 1400 1400 1440 1400 {lab=VDD}
C {devices/lab_pin.sym} 1440 1400 0 1 {name=l19 lab=VDD}
N 1400 1370 1400 1350 {lab=VDD}
C {devices/lab_pin.sym} 1400 1350 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1520 0 0 {name=MWL1N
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
N 1400 1520 1440 1520 {lab=VSS}
C {devices/lab_pin.sym} 1440 1520 0 1 {name=l21 lab=VSS}
N 1400 1550 1400 1570 {lab=VSS}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l22 lab=VSS}
N 1400 1430 1400 1490 {lab=RWL}
N 1360 1400 1340 1400 {lab=RWLB}
N 1360 1520 1340 1520 {lab=RWLB}
N 1340 1400 1340 1520 {lab=RWLB}
N 1340 1460 660 1460 {lab=RWLB}
N 1400 1460 2080 1460 {lab=RWL}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1880 0 0 {name=MPC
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
N 1400 1880 1440 1880 {lab=VDD}
C {devices/lab_pin.sym} 1440 1880 0 1 {name=l23 lab=VDD}
N 1400 1850 1400 1830 {lab=VDD}
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l24 lab=VDD}
N 1360 1880 1320 1880 {lab=BLPB}
C {devices/lab_pin.sym} 1320 1880 0 1 {name=l25 lab=BLPB}
N 1400 1910 2120 1910 {lab=RBL}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2240 0 0 {name=MSKP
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
C {devices/lab_pin.sym} 1440 2240 0 1 {name=l26 lab=VDD}
N 1400 2210 1400 2190 {lab=VDD}
C {devices/lab_pin.sym} 1400 2190 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2360 0 0 {name=MSKN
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
C {devices/lab_pin.sym} 1440 2360 0 1 {name=l28 lab=VSS}
N 1400 2390 1400 2410 {lab=VSS}
C {devices/lab_pin.sym} 1400 2410 0 1 {name=l29 lab=VSS}
N 1400 2270 1400 2330 {lab=S}
N 1360 2240 1340 2240 {lab=RBL}
N 1360 2360 1340 2360 {lab=RBL}
N 1340 2240 1340 2360 {lab=RBL}
N 1340 2300 580 2300 {lab=RBL}
N 1400 2300 2160 2300 {lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2680 0 0 {name=MRSPB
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
N 1400 2680 1440 2680 {lab=VDD}
C {devices/lab_pin.sym} 1440 2680 0 1 {name=l30 lab=VDD}
N 1400 2650 1400 2630 {lab=VDD}
C {devices/lab_pin.sym} 1400 2630 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2760 0 0 {name=MRSPA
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
N 1400 2760 1440 2760 {lab=VDD}
C {devices/lab_pin.sym} 1440 2760 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2880 0 0 {name=MRSNA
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
N 1400 2880 1440 2880 {lab=VSS}
C {devices/lab_pin.sym} 1440 2880 0 1 {name=l33 lab=VSS}
N 1400 2910 1400 2930 {lab=VSS}
C {devices/lab_pin.sym} 1400 2930 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 2880 0 0 {name=MRSNB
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
N 1640 2880 1680 2880 {lab=VSS}
C {devices/lab_pin.sym} 1680 2880 0 1 {name=l35 lab=VSS}
N 1640 2910 1640 2930 {lab=VSS}
C {devices/lab_pin.sym} 1640 2930 0 1 {name=l36 lab=VSS}
N 1400 2790 1400 2850 {lab=R}
N 1640 2850 1640 2820 {lab=R}
N 1640 2820 1400 2820 {lab=R}
N 1400 2710 1400 2730 {lab=P1}
C {devices/lab_wire.sym} 1400 2720 0 0 {name=l37 lab=P1}
N 1360 2760 1340 2760 {lab=RDB}
N 1360 2880 1340 2880 {lab=RDB}
N 1340 2760 1340 2880 {lab=RDB}
N 1360 2680 1300 2680 {lab=S}
N 1300 2680 1300 2580 {lab=S}
N 1300 2580 1560 2580 {lab=S}
N 1560 2580 1560 2880 {lab=S}
N 1560 2880 1600 2880 {lab=S}
N 1340 2820 700 2820 {lab=RDB}
N 1300 2680 540 2680 {lab=S}
N 1640 2820 2200 2820 {lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3300 0 0 {name=MQBPB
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
N 1400 3300 1440 3300 {lab=VDD}
C {devices/lab_pin.sym} 1440 3300 0 1 {name=l38 lab=VDD}
N 1400 3270 1400 3250 {lab=VDD}
C {devices/lab_pin.sym} 1400 3250 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3380 0 0 {name=MQBPA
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
N 1400 3380 1440 3380 {lab=VDD}
C {devices/lab_pin.sym} 1440 3380 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3500 0 0 {name=MQBNA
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
N 1400 3500 1440 3500 {lab=VSS}
C {devices/lab_pin.sym} 1440 3500 0 1 {name=l41 lab=VSS}
N 1400 3530 1400 3550 {lab=VSS}
C {devices/lab_pin.sym} 1400 3550 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 3500 0 0 {name=MQBNB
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
N 1640 3500 1680 3500 {lab=VSS}
C {devices/lab_pin.sym} 1680 3500 0 1 {name=l43 lab=VSS}
N 1640 3530 1640 3550 {lab=VSS}
C {devices/lab_pin.sym} 1640 3550 0 1 {name=l44 lab=VSS}
N 1400 3410 1400 3470 {lab=QB}
N 1640 3470 1640 3440 {lab=QB}
N 1640 3440 1400 3440 {lab=QB}
N 1400 3330 1400 3350 {lab=P2}
C {devices/lab_wire.sym} 1400 3340 0 0 {name=l45 lab=P2}
N 1360 3380 1340 3380 {lab=Q}
N 1360 3500 1340 3500 {lab=Q}
N 1340 3380 1340 3500 {lab=Q}
N 1360 3300 1300 3300 {lab=S}
N 1300 3300 1300 3200 {lab=S}
N 1300 3200 1560 3200 {lab=S}
N 1560 3200 1560 3500 {lab=S}
N 1560 3500 1600 3500 {lab=S}
N 1340 3440 460 3440 {lab=Q}
N 1300 3300 540 3300 {lab=S}
N 1640 3440 2280 3440 {lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3920 0 0 {name=MQPB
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
N 1400 3920 1440 3920 {lab=VDD}
C {devices/lab_pin.sym} 1440 3920 0 1 {name=l46 lab=VDD}
N 1400 3890 1400 3870 {lab=VDD}
C {devices/lab_pin.sym} 1400 3870 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 4000 0 0 {name=MQPA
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
N 1400 4000 1440 4000 {lab=VDD}
C {devices/lab_pin.sym} 1440 4000 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4120 0 0 {name=MQNA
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
N 1400 4120 1440 4120 {lab=VSS}
C {devices/lab_pin.sym} 1440 4120 0 1 {name=l49 lab=VSS}
N 1400 4150 1400 4170 {lab=VSS}
C {devices/lab_pin.sym} 1400 4170 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 4120 0 0 {name=MQNB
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
N 1640 4120 1680 4120 {lab=VSS}
C {devices/lab_pin.sym} 1680 4120 0 1 {name=l51 lab=VSS}
N 1640 4150 1640 4170 {lab=VSS}
C {devices/lab_pin.sym} 1640 4170 0 1 {name=l52 lab=VSS}
N 1400 4030 1400 4090 {lab=Q}
N 1640 4090 1640 4060 {lab=Q}
N 1640 4060 1400 4060 {lab=Q}
N 1400 3950 1400 3970 {lab=P3}
C {devices/lab_wire.sym} 1400 3960 0 0 {name=l53 lab=P3}
N 1360 4000 1340 4000 {lab=QB}
N 1360 4120 1340 4120 {lab=QB}
N 1340 4000 1340 4120 {lab=QB}
N 1360 3920 1300 3920 {lab=R}
N 1300 3920 1300 3820 {lab=R}
N 1300 3820 1560 3820 {lab=R}
N 1560 3820 1560 4120 {lab=R}
N 1560 4120 1600 4120 {lab=R}
N 1340 4060 420 4060 {lab=QB}
N 1300 3920 500 3920 {lab=R}
N 1640 4060 2240 4060 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1380 4420 0 0 {name=MQXP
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
N 1400 4420 1440 4420 {lab=VDD}
C {devices/lab_pin.sym} 1440 4420 0 1 {name=l54 lab=VDD}
N 1400 4390 1400 4370 {lab=VDD}
C {devices/lab_pin.sym} 1400 4370 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4540 0 0 {name=MQXN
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
N 1400 4540 1440 4540 {lab=VSS}
C {devices/lab_pin.sym} 1440 4540 0 1 {name=l56 lab=VSS}
N 1400 4570 1400 4590 {lab=VSS}
C {devices/lab_pin.sym} 1400 4590 0 1 {name=l57 lab=VSS}
N 1400 4450 1400 4510 {lab=QX}
N 1360 4420 1340 4420 {lab=Q}
N 1360 4540 1340 4540 {lab=Q}
N 1340 4420 1340 4540 {lab=Q}
N 1340 4480 460 4480 {lab=Q}
N 1400 4480 2320 4480 {lab=QX}
C {sky130_fd_pr/pfet_01v8.sym} 1380 4840 0 0 {name=MSE0P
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
N 1400 4840 1440 4840 {lab=VDD}
C {devices/lab_pin.sym} 1440 4840 0 1 {name=l58 lab=VDD}
N 1400 4810 1400 4790 {lab=VDD}
C {devices/lab_pin.sym} 1400 4790 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4960 0 0 {name=MSE0N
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
N 1400 4960 1440 4960 {lab=VSS}
C {devices/lab_pin.sym} 1440 4960 0 1 {name=l60 lab=VSS}
N 1400 4990 1400 5010 {lab=VSS}
C {devices/lab_pin.sym} 1400 5010 0 1 {name=l61 lab=VSS}
N 1400 4870 1400 4930 {lab=SAE}
N 1360 4840 1340 4840 {lab=QX}
N 1360 4960 1340 4960 {lab=QX}
N 1340 4840 1340 4960 {lab=QX}
N 1340 4900 380 4900 {lab=QX}
N 1400 4900 1460 4900 {lab=SAE}
C {devices/lab_pin.sym} 1460 4900 0 0 {name=l62 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1380 5260 0 0 {name=MSE1P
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
N 1400 5260 1440 5260 {lab=VDD}
C {devices/lab_pin.sym} 1440 5260 0 1 {name=l63 lab=VDD}
N 1400 5230 1400 5210 {lab=VDD}
C {devices/lab_pin.sym} 1400 5210 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 5380 0 0 {name=MSE1N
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
N 1400 5380 1440 5380 {lab=VSS}
C {devices/lab_pin.sym} 1440 5380 0 1 {name=l65 lab=VSS}
N 1400 5410 1400 5430 {lab=VSS}
C {devices/lab_pin.sym} 1400 5430 0 1 {name=l66 lab=VSS}
N 1400 5290 1400 5350 {lab=SAE}
N 1360 5260 1340 5260 {lab=QX}
N 1360 5380 1340 5380 {lab=QX}
N 1340 5260 1340 5380 {lab=QX}
N 1340 5320 380 5320 {lab=QX}
N 1400 5320 1460 5320 {lab=SAE}
C {devices/lab_pin.sym} 1460 5320 0 0 {name=l67 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1380 5680 0 0 {name=MSE2P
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
N 1400 5680 1440 5680 {lab=VDD}
C {devices/lab_pin.sym} 1440 5680 0 1 {name=l68 lab=VDD}
N 1400 5650 1400 5630 {lab=VDD}
C {devices/lab_pin.sym} 1400 5630 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 5800 0 0 {name=MSE2N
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
N 1400 5800 1440 5800 {lab=VSS}
C {devices/lab_pin.sym} 1440 5800 0 1 {name=l70 lab=VSS}
N 1400 5830 1400 5850 {lab=VSS}
C {devices/lab_pin.sym} 1400 5850 0 1 {name=l71 lab=VSS}
N 1400 5710 1400 5770 {lab=SAE}
N 1360 5680 1340 5680 {lab=QX}
N 1360 5800 1340 5800 {lab=QX}
N 1340 5680 1340 5800 {lab=QX}
N 1340 5740 380 5740 {lab=QX}
N 1400 5740 1460 5740 {lab=SAE}
C {devices/lab_pin.sym} 1460 5740 0 0 {name=l72 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1380 6100 0 0 {name=MSE3P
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
N 1400 6100 1440 6100 {lab=VDD}
C {devices/lab_pin.sym} 1440 6100 0 1 {name=l73 lab=VDD}
N 1400 6070 1400 6050 {lab=VDD}
C {devices/lab_pin.sym} 1400 6050 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 6220 0 0 {name=MSE3N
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
N 1400 6220 1440 6220 {lab=VSS}
C {devices/lab_pin.sym} 1440 6220 0 1 {name=l75 lab=VSS}
N 1400 6250 1400 6270 {lab=VSS}
C {devices/lab_pin.sym} 1400 6270 0 1 {name=l76 lab=VSS}
N 1400 6130 1400 6190 {lab=SAE}
N 1360 6100 1340 6100 {lab=QX}
N 1360 6220 1340 6220 {lab=QX}
N 1340 6100 1340 6220 {lab=QX}
N 1340 6160 380 6160 {lab=QX}
N 1400 6160 1460 6160 {lab=SAE}
C {devices/lab_pin.sym} 1460 6160 0 0 {name=l77 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1380 6520 0 0 {name=MSE4P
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
N 1400 6520 1440 6520 {lab=VDD}
C {devices/lab_pin.sym} 1440 6520 0 1 {name=l78 lab=VDD}
N 1400 6490 1400 6470 {lab=VDD}
C {devices/lab_pin.sym} 1400 6470 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 6640 0 0 {name=MSE4N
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
N 1400 6640 1440 6640 {lab=VSS}
C {devices/lab_pin.sym} 1440 6640 0 1 {name=l80 lab=VSS}
N 1400 6670 1400 6690 {lab=VSS}
C {devices/lab_pin.sym} 1400 6690 0 1 {name=l81 lab=VSS}
N 1400 6550 1400 6610 {lab=SAE}
N 1360 6520 1340 6520 {lab=QX}
N 1360 6640 1340 6640 {lab=QX}
N 1340 6520 1340 6640 {lab=QX}
N 1340 6580 380 6580 {lab=QX}
N 1400 6580 1460 6580 {lab=SAE}
C {devices/lab_pin.sym} 1460 6580 0 0 {name=l82 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1380 6940 0 0 {name=MSE5P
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
N 1400 6940 1440 6940 {lab=VDD}
C {devices/lab_pin.sym} 1440 6940 0 1 {name=l83 lab=VDD}
N 1400 6910 1400 6890 {lab=VDD}
C {devices/lab_pin.sym} 1400 6890 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 7060 0 0 {name=MSE5N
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
N 1400 7060 1440 7060 {lab=VSS}
C {devices/lab_pin.sym} 1440 7060 0 1 {name=l85 lab=VSS}
N 1400 7090 1400 7110 {lab=VSS}
C {devices/lab_pin.sym} 1400 7110 0 1 {name=l86 lab=VSS}
N 1400 6970 1400 7030 {lab=SAE}
N 1360 6940 1340 6940 {lab=QX}
N 1360 7060 1340 7060 {lab=QX}
N 1340 6940 1340 7060 {lab=QX}
N 1340 7000 380 7000 {lab=QX}
N 1400 7000 1460 7000 {lab=SAE}
C {devices/lab_pin.sym} 1460 7000 0 0 {name=l87 lab=SAE}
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
C {devices/lab_pin.sym} 2640 100 0 1 {name=l88 lab=VSS}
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
C {devices/lab_pin.sym} 2640 220 0 1 {name=l89 lab=VSS}
N 2600 250 2600 270 {lab=VSS}
C {devices/lab_pin.sym} 2600 270 0 1 {name=l90 lab=VSS}
N 2600 130 2600 190 {lab=N0}
N 2560 100 2080 100 {lab=RWL}
N 2600 70 2120 70 {lab=RBL}
N 2560 220 2520 220 {lab=VDD}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l91 lab=VDD}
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
C {devices/lab_pin.sym} 2640 400 0 1 {name=l92 lab=VSS}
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
C {devices/lab_pin.sym} 2640 520 0 1 {name=l93 lab=VSS}
N 2600 550 2600 570 {lab=VSS}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l94 lab=VSS}
N 2600 430 2600 490 {lab=N1}
N 2560 400 2080 400 {lab=RWL}
N 2600 370 2120 370 {lab=RBL}
N 2560 520 2520 520 {lab=VDD}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l95 lab=VDD}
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
C {devices/lab_pin.sym} 2640 700 0 1 {name=l96 lab=VSS}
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
C {devices/lab_pin.sym} 2640 820 0 1 {name=l97 lab=VSS}
N 2600 850 2600 870 {lab=VSS}
C {devices/lab_pin.sym} 2600 870 0 1 {name=l98 lab=VSS}
N 2600 730 2600 790 {lab=N2}
N 2560 700 2080 700 {lab=RWL}
N 2600 670 2120 670 {lab=RBL}
N 2560 820 2520 820 {lab=VDD}
C {devices/lab_pin.sym} 2520 820 0 1 {name=l99 lab=VDD}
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
C {devices/lab_pin.sym} 2640 1000 0 1 {name=l100 lab=VSS}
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
C {devices/lab_pin.sym} 2640 1120 0 1 {name=l101 lab=VSS}
N 2600 1150 2600 1170 {lab=VSS}
C {devices/lab_pin.sym} 2600 1170 0 1 {name=l102 lab=VSS}
N 2600 1030 2600 1090 {lab=N3}
N 2560 1000 2080 1000 {lab=RWL}
N 2600 970 2120 970 {lab=RBL}
N 2560 1120 2520 1120 {lab=VDD}
C {devices/lab_pin.sym} 2520 1120 0 1 {name=l103 lab=VDD}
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
C {devices/lab_pin.sym} 2640 1300 0 1 {name=l104 lab=VSS}
N 2600 1330 2600 1350 {lab=VSS}
C {devices/lab_pin.sym} 2600 1350 0 1 {name=l105 lab=VSS}
N 2600 1270 2120 1270 {lab=RBL}
N 2560 1300 2520 1300 {lab=VSS}
C {devices/lab_pin.sym} 2520 1300 0 1 {name=l106 lab=VSS}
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
C {devices/lab_pin.sym} 2640 1500 0 1 {name=l107 lab=VSS}
N 2600 1530 2600 1550 {lab=VSS}
C {devices/lab_pin.sym} 2600 1550 0 1 {name=l108 lab=VSS}
N 2600 1470 2120 1470 {lab=RBL}
N 2560 1500 2520 1500 {lab=VSS}
C {devices/lab_pin.sym} 2520 1500 0 1 {name=l109 lab=VSS}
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
C {devices/lab_pin.sym} 2640 1700 0 1 {name=l110 lab=VSS}
N 2600 1730 2600 1750 {lab=VSS}
C {devices/lab_pin.sym} 2600 1750 0 1 {name=l111 lab=VSS}
N 2600 1670 2120 1670 {lab=RBL}
N 2560 1700 2520 1700 {lab=VSS}
C {devices/lab_pin.sym} 2520 1700 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1900 0 0 {name=ML3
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
N 2600 1900 2640 1900 {lab=VSS}
C {devices/lab_pin.sym} 2640 1900 0 1 {name=l113 lab=VSS}
N 2600 1930 2600 1950 {lab=VSS}
C {devices/lab_pin.sym} 2600 1950 0 1 {name=l114 lab=VSS}
N 2600 1870 2120 1870 {lab=RBL}
N 2560 1900 2520 1900 {lab=VSS}
C {devices/lab_pin.sym} 2520 1900 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 2100 0 0 {name=ML4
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
N 2600 2100 2640 2100 {lab=VSS}
C {devices/lab_pin.sym} 2640 2100 0 1 {name=l116 lab=VSS}
N 2600 2130 2600 2150 {lab=VSS}
C {devices/lab_pin.sym} 2600 2150 0 1 {name=l117 lab=VSS}
N 2600 2070 2120 2070 {lab=RBL}
N 2560 2100 2520 2100 {lab=VSS}
C {devices/lab_pin.sym} 2520 2100 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 2300 0 0 {name=ML5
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
N 2600 2300 2640 2300 {lab=VSS}
C {devices/lab_pin.sym} 2640 2300 0 1 {name=l119 lab=VSS}
N 2600 2330 2600 2350 {lab=VSS}
C {devices/lab_pin.sym} 2600 2350 0 1 {name=l120 lab=VSS}
N 2600 2270 2120 2270 {lab=RBL}
N 2560 2300 2520 2300 {lab=VSS}
C {devices/lab_pin.sym} 2520 2300 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 2500 0 0 {name=ML6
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
N 2600 2500 2640 2500 {lab=VSS}
C {devices/lab_pin.sym} 2640 2500 0 1 {name=l122 lab=VSS}
N 2600 2530 2600 2550 {lab=VSS}
C {devices/lab_pin.sym} 2600 2550 0 1 {name=l123 lab=VSS}
N 2600 2470 2120 2470 {lab=RBL}
N 2560 2500 2520 2500 {lab=VSS}
C {devices/lab_pin.sym} 2520 2500 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 2700 0 0 {name=ML7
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
N 2600 2700 2640 2700 {lab=VSS}
C {devices/lab_pin.sym} 2640 2700 0 1 {name=l125 lab=VSS}
N 2600 2730 2600 2750 {lab=VSS}
C {devices/lab_pin.sym} 2600 2750 0 1 {name=l126 lab=VSS}
N 2600 2670 2120 2670 {lab=RBL}
N 2560 2700 2520 2700 {lab=VSS}
C {devices/lab_pin.sym} 2520 2700 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 2900 0 0 {name=ML8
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
N 2600 2900 2640 2900 {lab=VSS}
C {devices/lab_pin.sym} 2640 2900 0 1 {name=l128 lab=VSS}
N 2600 2930 2600 2950 {lab=VSS}
C {devices/lab_pin.sym} 2600 2950 0 1 {name=l129 lab=VSS}
N 2600 2870 2120 2870 {lab=RBL}
N 2560 2900 2520 2900 {lab=VSS}
C {devices/lab_pin.sym} 2520 2900 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 3100 0 0 {name=ML9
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
N 2600 3100 2640 3100 {lab=VSS}
C {devices/lab_pin.sym} 2640 3100 0 1 {name=l131 lab=VSS}
N 2600 3130 2600 3150 {lab=VSS}
C {devices/lab_pin.sym} 2600 3150 0 1 {name=l132 lab=VSS}
N 2600 3070 2120 3070 {lab=RBL}
N 2560 3100 2520 3100 {lab=VSS}
C {devices/lab_pin.sym} 2520 3100 0 1 {name=l133 lab=VSS}
N 700 -200 700 2820 {lab=RDB}
N 660 -240 660 1040 {lab=RWLB}
N 660 1040 660 1460 {lab=RWLB}
N 580 -320 580 2300 {lab=RBL}
N 540 -360 540 2680 {lab=S}
N 540 2680 540 3300 {lab=S}
N 500 -400 500 3920 {lab=R}
N 460 -440 460 3440 {lab=Q}
N 460 3440 460 4480 {lab=Q}
N 420 -480 420 620 {lab=QB}
N 420 620 420 4060 {lab=QB}
N 380 -520 380 4900 {lab=QX}
N 380 4900 380 5320 {lab=QX}
N 380 5320 380 5740 {lab=QX}
N 380 5740 380 6160 {lab=QX}
N 380 6160 380 6580 {lab=QX}
N 380 6580 380 7000 {lab=QX}
N 2000 -200 2000 100 {lab=RDB}
N 2040 -240 2040 620 {lab=RWLB}
N 2080 -280 2080 100 {lab=RWL}
N 2080 100 2080 400 {lab=RWL}
N 2080 400 2080 700 {lab=RWL}
N 2080 700 2080 1000 {lab=RWL}
N 2080 1000 2080 1040 {lab=RWL}
N 2080 1040 2080 1460 {lab=RWL}
N 2120 -320 2120 70 {lab=RBL}
N 2120 70 2120 370 {lab=RBL}
N 2120 370 2120 670 {lab=RBL}
N 2120 670 2120 970 {lab=RBL}
N 2120 970 2120 1270 {lab=RBL}
N 2120 1270 2120 1470 {lab=RBL}
N 2120 1470 2120 1670 {lab=RBL}
N 2120 1670 2120 1870 {lab=RBL}
N 2120 1870 2120 1910 {lab=RBL}
N 2120 1910 2120 2070 {lab=RBL}
N 2120 2070 2120 2270 {lab=RBL}
N 2120 2270 2120 2470 {lab=RBL}
N 2120 2470 2120 2670 {lab=RBL}
N 2120 2670 2120 2870 {lab=RBL}
N 2120 2870 2120 3070 {lab=RBL}
N 2160 -360 2160 2300 {lab=S}
N 2200 -400 2200 2820 {lab=R}
N 2240 -440 2240 4060 {lab=Q}
N 2280 -480 2280 3440 {lab=QB}
N 2320 -520 2320 4480 {lab=QX}
N 700 -200 2000 -200 {lab=RDB}
C {devices/lab_wire.sym} 1350 -200 0 0 {name=l134 lab=RDB}
N 660 -240 2040 -240 {lab=RWLB}
C {devices/lab_wire.sym} 1350 -240 0 0 {name=l135 lab=RWLB}
N 620 -280 2080 -280 {lab=RWL}
C {devices/lab_wire.sym} 1350 -280 0 0 {name=l136 lab=RWL}
N 580 -320 2120 -320 {lab=RBL}
C {devices/lab_wire.sym} 1350 -320 0 0 {name=l137 lab=RBL}
N 540 -360 2160 -360 {lab=S}
C {devices/lab_wire.sym} 1350 -360 0 0 {name=l138 lab=S}
N 500 -400 2200 -400 {lab=R}
C {devices/lab_wire.sym} 1350 -400 0 0 {name=l139 lab=R}
N 460 -440 2240 -440 {lab=Q}
C {devices/lab_wire.sym} 1350 -440 0 0 {name=l140 lab=Q}
N 420 -480 2280 -480 {lab=QB}
C {devices/lab_wire.sym} 1350 -480 0 0 {name=l141 lab=QB}
N 380 -520 2320 -520 {lab=QX}
C {devices/lab_wire.sym} 1350 -520 0 0 {name=l142 lab=QX}
C {devices/ipin.sym} -200 100 0 0 {name=p143 lab=RD}
N -200 100 -140 100 {lab=RD}
C {devices/lab_pin.sym} -140 100 0 1 {name=l144 lab=RD}
C {devices/ipin.sym} -200 140 0 0 {name=p145 lab=PHASE}
N -200 140 -140 140 {lab=PHASE}
C {devices/lab_pin.sym} -140 140 0 1 {name=l146 lab=PHASE}
C {devices/ipin.sym} -200 180 0 0 {name=p147 lab=BLPB}
N -200 180 -140 180 {lab=BLPB}
C {devices/lab_pin.sym} -140 180 0 1 {name=l148 lab=BLPB}
C {devices/ipin.sym} -200 220 0 0 {name=p149 lab=WE}
N -200 220 -140 220 {lab=WE}
C {devices/lab_pin.sym} -140 220 0 1 {name=l150 lab=WE}
C {devices/opin.sym} -200 260 0 0 {name=p151 lab=SAE}
N -200 260 -140 260 {lab=SAE}
C {devices/lab_pin.sym} -140 260 0 1 {name=l152 lab=SAE}
C {devices/iopin.sym} -200 340 0 1 {name=p153 lab=VDD}
N -200 340 -140 340 {lab=VDD}
C {devices/lab_pin.sym} -140 340 0 1 {name=l154 lab=VDD}
C {devices/iopin.sym} -200 380 0 1 {name=p155 lab=VSS}
N -200 380 -140 380 {lab=VSS}
C {devices/lab_pin.sym} -140 380 0 1 {name=l156 lab=VSS}
