v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/main_match.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 600 0 0 {name=p1 lab=P0}
C {devices/ipin.sym} -580 1700 0 0 {name=p2 lab=P1}
C {devices/ipin.sym} 1480 0 0 0 {name=p3 lab=STB2}
C {devices/ipin.sym} 1900 120 0 0 {name=p4 lab=CLR}
C {devices/iopin.sym} -580 2500 0 0 {name=p5 lab=ML0B}
C {devices/iopin.sym} -580 2560 0 0 {name=p6 lab=ML1B}
C {devices/opin.sym} 1560 1160 0 0 {name=p7 lab=MLOUT0}
C {devices/opin.sym} 1560 2260 0 0 {name=p8 lab=MLOUT1}
C {devices/iopin.sym} -580 0 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -580 60 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 580 1 0 {name=MTGM0N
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
C {sky130_fd_pr/pfet_01v8.sym} 160 700 3 0 {name=MTGM0P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 600 3 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 160 680 1 0 {name=l12 lab=VDD}
N 130 600 130 680 {lab=P0}
N 190 600 190 680 {lab=M10}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 1 0 {name=MTGMF0N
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
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 3 0 {name=MTGMF0P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 900 3 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 300 980 1 0 {name=l14 lab=VDD}
N 270 900 270 980 {lab=M10}
N 330 900 330 980 {lab=M30}
C {sky130_fd_pr/pfet_01v8.sym} 420 540 0 0 {name=MINVM0P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MINVM0N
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
C {devices/lab_pin.sym} 440 510 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 440 540 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 440 690 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 440 660 0 1 {name=l18 lab=VSS}
N 440 570 440 630 {lab=M20}
N 400 540 380 540 {lab=M10}
N 380 540 380 660 {lab=M10}
N 380 660 400 660 {lab=M10}
C {sky130_fd_pr/pfet_01v8.sym} 700 760 0 1 {name=MNORM0PB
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
C {sky130_fd_pr/pfet_01v8.sym} 700 840 0 1 {name=MNORM0PA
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
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 1 {name=MNORM0NA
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
C {sky130_fd_pr/nfet_01v8.sym} 540 960 0 0 {name=MNORM0NB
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
C {devices/lab_pin.sym} 680 730 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 680 760 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 680 840 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 680 990 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 680 960 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 560 990 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 560 960 0 1 {name=l25 lab=VSS}
N 680 790 680 810 {lab=NORM0_series}
N 680 870 680 930 {lab=M30}
N 680 930 560 930 {lab=M30}
N 720 840 740 840 {lab=M20}
N 740 840 740 960 {lab=M20}
N 740 960 720 960 {lab=M20}
N 0 600 130 600 {lab=P0}
N 190 600 380 600 {lab=M10}
N 270 900 270 600 {lab=M10}
N 680 900 330 900 {lab=M30}
N 740 600 740 840 {lab=M20}
C {devices/lab_wire.sym} 230 600 0 0 {name=l26 lab=M10}
C {devices/lab_wire.sym} 400 900 0 0 {name=l27 lab=M30}
C {sky130_fd_pr/nfet_01v8.sym} 880 580 1 0 {name=MTGS0N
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
C {sky130_fd_pr/pfet_01v8.sym} 880 700 3 0 {name=MTGS0P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 600 3 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 880 680 1 0 {name=l29 lab=VDD}
N 850 600 850 680 {lab=M20}
N 910 600 910 680 {lab=S10}
C {sky130_fd_pr/nfet_01v8.sym} 1020 880 1 0 {name=MTGSF0N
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 1000 3 0 {name=MTGSF0P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 900 3 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1020 980 1 0 {name=l31 lab=VDD}
N 990 900 990 980 {lab=S10}
N 1050 900 1050 980 {lab=S30}
C {sky130_fd_pr/pfet_01v8.sym} 1180 460 0 0 {name=MNORS0PB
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 540 0 0 {name=MNORS0PA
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 660 0 0 {name=MNORS0NA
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 660 0 1 {name=MNORS0NB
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
C {devices/lab_pin.sym} 1200 430 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1200 460 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1200 540 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1200 690 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1200 660 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l38 lab=VSS}
N 1200 490 1200 510 {lab=NORS0_series}
N 1200 570 1200 630 {lab=S20}
N 1200 630 1320 630 {lab=S20}
N 1160 540 1140 540 {lab=S10}
N 1140 540 1140 660 {lab=S10}
N 1140 660 1160 660 {lab=S10}
C {sky130_fd_pr/pfet_01v8.sym} 1440 840 0 1 {name=MINVS0P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 960 0 1 {name=MINVS0N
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
C {devices/lab_pin.sym} 1420 810 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1420 840 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1420 990 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l42 lab=VSS}
N 1420 870 1420 930 {lab=S30}
N 1460 840 1480 840 {lab=S20}
N 1480 840 1480 960 {lab=S20}
N 1480 960 1460 960 {lab=S20}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MOUTS0P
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 1220 0 0 {name=MOUTS0N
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
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l46 lab=VSS}
N 1220 1130 1220 1190 {lab=MLOUT0}
N 1180 1100 1160 1100 {lab=S30}
N 1160 1100 1160 1220 {lab=S30}
N 1160 1220 1180 1220 {lab=S30}
N 440 600 850 600 {lab=M20}
N 910 600 1140 600 {lab=S10}
N 990 900 990 600 {lab=S10}
N 1200 600 1480 600 {lab=S20}
N 1480 600 1480 840 {lab=S20}
N 1420 900 1050 900 {lab=S30}
N 1160 900 1160 1100 {lab=S30}
N 1220 1160 1560 1160 {lab=MLOUT0}
C {devices/lab_wire.sym} 500 600 0 0 {name=l47 lab=M20}
C {devices/lab_wire.sym} 950 600 0 0 {name=l48 lab=S10}
C {devices/lab_wire.sym} 1260 600 0 0 {name=l49 lab=S20}
C {devices/lab_wire.sym} 1120 900 0 0 {name=l50 lab=S30}
N 160 560 160 320 {lab=CKB}
N 160 720 160 760 {lab=CK}
N 160 760 100 760 {lab=CK}
N 100 760 100 350 {lab=CK}
N 300 860 300 350 {lab=CK}
N 300 1020 300 1060 {lab=CKB}
N 300 1060 70 1060 {lab=CKB}
N 70 1060 70 320 {lab=CKB}
N 880 560 880 350 {lab=CK}
N 880 720 880 760 {lab=CKB}
N 880 760 820 760 {lab=CKB}
N 820 760 820 320 {lab=CKB}
N 1020 860 1020 320 {lab=CKB}
N 1020 1020 1020 1060 {lab=CK}
N 1020 1060 790 1060 {lab=CK}
N 790 1060 790 350 {lab=CK}
N 720 760 720 380 {lab=CLR}
N 520 960 490 960 {lab=CLR}
N 490 960 490 380 {lab=CLR}
N 1160 460 1160 380 {lab=CLR}
N 1360 660 1390 660 {lab=CLR}
N 1390 660 1390 380 {lab=CLR}
N 490 380 2000 380 {lab=CLR}
N 100 350 2030 350 {lab=CK}
N 70 320 2060 320 {lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 160 1680 1 0 {name=MTGM1N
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
C {sky130_fd_pr/pfet_01v8.sym} 160 1800 3 0 {name=MTGM1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 1700 3 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 160 1780 1 0 {name=l52 lab=VDD}
N 130 1700 130 1780 {lab=D1}
N 190 1700 190 1780 {lab=M11}
C {sky130_fd_pr/nfet_01v8.sym} 300 1980 1 0 {name=MTGMF1N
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
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 3 0 {name=MTGMF1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 2000 3 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 300 2080 1 0 {name=l54 lab=VDD}
N 270 2000 270 2080 {lab=M11}
N 330 2000 330 2080 {lab=M31}
C {sky130_fd_pr/pfet_01v8.sym} 420 1640 0 0 {name=MINVM1P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=MINVM1N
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
C {devices/lab_pin.sym} 440 1610 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 440 1640 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 440 1790 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 440 1760 0 1 {name=l58 lab=VSS}
N 440 1670 440 1730 {lab=M21}
N 400 1640 380 1640 {lab=M11}
N 380 1640 380 1760 {lab=M11}
N 380 1760 400 1760 {lab=M11}
C {sky130_fd_pr/pfet_01v8.sym} 700 1860 0 1 {name=MNORM1PB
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
C {sky130_fd_pr/pfet_01v8.sym} 700 1940 0 1 {name=MNORM1PA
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
C {sky130_fd_pr/nfet_01v8.sym} 700 2060 0 1 {name=MNORM1NA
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
C {sky130_fd_pr/nfet_01v8.sym} 540 2060 0 0 {name=MNORM1NB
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
C {devices/lab_pin.sym} 680 1830 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 680 1860 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 680 1940 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 680 2090 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 680 2060 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 560 2090 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 560 2060 0 1 {name=l65 lab=VSS}
N 680 1890 680 1910 {lab=NORM1_series}
N 680 1970 680 2030 {lab=M31}
N 680 2030 560 2030 {lab=M31}
N 720 1940 740 1940 {lab=M21}
N 740 1940 740 2060 {lab=M21}
N 740 2060 720 2060 {lab=M21}
N 0 1700 130 1700 {lab=D1}
N 190 1700 380 1700 {lab=M11}
N 270 2000 270 1700 {lab=M11}
N 680 2000 330 2000 {lab=M31}
N 740 1700 740 1940 {lab=M21}
C {devices/lab_wire.sym} 230 1700 0 0 {name=l66 lab=M11}
C {devices/lab_wire.sym} 400 2000 0 0 {name=l67 lab=M31}
C {sky130_fd_pr/nfet_01v8.sym} 880 1680 1 0 {name=MTGS1N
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
C {sky130_fd_pr/pfet_01v8.sym} 880 1800 3 0 {name=MTGS1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1700 3 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 880 1780 1 0 {name=l69 lab=VDD}
N 850 1700 850 1780 {lab=M21}
N 910 1700 910 1780 {lab=S11}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1980 1 0 {name=MTGSF1N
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 2100 3 0 {name=MTGSF1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2000 3 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1020 2080 1 0 {name=l71 lab=VDD}
N 990 2000 990 2080 {lab=S11}
N 1050 2000 1050 2080 {lab=S31}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1560 0 0 {name=MNORS1PB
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 1640 0 0 {name=MNORS1PA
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 1760 0 0 {name=MNORS1NA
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 1760 0 1 {name=MNORS1NB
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
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1200 1560 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1200 1640 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1200 1790 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1200 1760 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1320 1790 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1320 1760 0 0 {name=l78 lab=VSS}
N 1200 1590 1200 1610 {lab=NORS1_series}
N 1200 1670 1200 1730 {lab=S21}
N 1200 1730 1320 1730 {lab=S21}
N 1160 1640 1140 1640 {lab=S11}
N 1140 1640 1140 1760 {lab=S11}
N 1140 1760 1160 1760 {lab=S11}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1940 0 1 {name=MINVS1P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2060 0 1 {name=MINVS1N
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
C {devices/lab_pin.sym} 1420 1910 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1420 1940 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1420 2090 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1420 2060 0 0 {name=l82 lab=VSS}
N 1420 1970 1420 2030 {lab=S31}
N 1460 1940 1480 1940 {lab=S21}
N 1480 1940 1480 2060 {lab=S21}
N 1480 2060 1460 2060 {lab=S21}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=MOUTS1P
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 2320 0 0 {name=MOUTS1N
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
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1220 2350 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1220 2320 0 1 {name=l86 lab=VSS}
N 1220 2230 1220 2290 {lab=MLOUT1}
N 1180 2200 1160 2200 {lab=S31}
N 1160 2200 1160 2320 {lab=S31}
N 1160 2320 1180 2320 {lab=S31}
N 440 1700 850 1700 {lab=M21}
N 910 1700 1140 1700 {lab=S11}
N 990 2000 990 1700 {lab=S11}
N 1200 1700 1480 1700 {lab=S21}
N 1480 1700 1480 1940 {lab=S21}
N 1420 2000 1050 2000 {lab=S31}
N 1160 2000 1160 2200 {lab=S31}
N 1220 2260 1560 2260 {lab=MLOUT1}
C {devices/lab_wire.sym} 500 1700 0 0 {name=l87 lab=M21}
C {devices/lab_wire.sym} 950 1700 0 0 {name=l88 lab=S11}
C {devices/lab_wire.sym} 1260 1700 0 0 {name=l89 lab=S21}
C {devices/lab_wire.sym} 1120 2000 0 0 {name=l90 lab=S31}
N 160 1660 160 1420 {lab=CKB}
N 160 1820 160 1860 {lab=CK}
N 160 1860 100 1860 {lab=CK}
N 100 1860 100 1450 {lab=CK}
N 300 1960 300 1450 {lab=CK}
N 300 2120 300 2160 {lab=CKB}
N 300 2160 70 2160 {lab=CKB}
N 70 2160 70 1420 {lab=CKB}
N 880 1660 880 1450 {lab=CK}
N 880 1820 880 1860 {lab=CKB}
N 880 1860 820 1860 {lab=CKB}
N 820 1860 820 1420 {lab=CKB}
N 1020 1960 1020 1420 {lab=CKB}
N 1020 2120 1020 2160 {lab=CK}
N 1020 2160 790 2160 {lab=CK}
N 790 2160 790 1450 {lab=CK}
N 720 1860 720 1480 {lab=CLR}
N 520 2060 490 2060 {lab=CLR}
N 490 2060 490 1480 {lab=CLR}
N 1160 1560 1160 1480 {lab=CLR}
N 1360 1760 1390 1760 {lab=CLR}
N 1390 1760 1390 1480 {lab=CLR}
N 490 1480 2000 1480 {lab=CLR}
N 100 1450 2030 1450 {lab=CK}
N 70 1420 2060 1420 {lab=CKB}
C {devices/lab_wire.sym} 60 1700 0 0 {name=l91 lab=D1}
T {column 0} 0 180 0 0 0.5 0.5 {}
T {column 1, D1 = P1 and not P0} -580 1280 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -60 0 0 {name=MINVC1P
L=0.15
W=1.68
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1620 60 0 0 {name=MINVC1N
L=0.15
W=0.84
nf=2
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
C {devices/lab_pin.sym} 1640 -90 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1640 -60 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l95 lab=VSS}
N 1640 -30 1640 30 {lab=CKB}
N 1600 -60 1580 -60 {lab=STB2}
N 1580 -60 1580 60 {lab=STB2}
N 1580 60 1600 60 {lab=STB2}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -60 0 0 {name=MINVC2P
L=0.15
W=1.68
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1820 60 0 0 {name=MINVC2N
L=0.15
W=0.84
nf=2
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
C {devices/lab_pin.sym} 1840 -90 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1840 -60 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1840 90 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l99 lab=VSS}
N 1840 -30 1840 30 {lab=CK}
N 1800 -60 1780 -60 {lab=CKB}
N 1780 -60 1780 60 {lab=CKB}
N 1780 60 1800 60 {lab=CKB}
N 1640 0 1780 0 {lab=CKB}
N 1700 0 1700 -140 {lab=CKB}
N 1700 -140 2060 -140 {lab=CKB}
N 1840 0 2030 0 {lab=CK}
C {devices/lab_wire.sym} 1800 -140 0 0 {name=l100 lab=CKB}
C {devices/lab_wire.sym} 1900 0 0 0 {name=l101 lab=CK}
N 1480 0 1580 0 {lab=STB2}
N 2060 -140 2060 1420 {lab=CKB}
N 2030 0 2030 1450 {lab=CK}
N 1900 120 2000 120 {lab=CLR}
N 2000 120 2000 1480 {lab=CLR}
C {sky130_fd_pr/pfet_01v8.sym} -440 1640 0 0 {name=MINVP1P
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
C {sky130_fd_pr/nfet_01v8.sym} -440 1760 0 0 {name=MINVP1N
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
C {devices/lab_pin.sym} -420 1610 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} -420 1640 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} -420 1790 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} -420 1760 0 1 {name=l105 lab=VSS}
N -420 1670 -420 1730 {lab=P1B}
N -460 1640 -480 1640 {lab=P1}
N -480 1640 -480 1760 {lab=P1}
N -480 1760 -460 1760 {lab=P1}
C {sky130_fd_pr/pfet_01v8.sym} -240 1560 0 0 {name=MNORDPB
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
C {sky130_fd_pr/pfet_01v8.sym} -240 1640 0 0 {name=MNORDPA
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
C {sky130_fd_pr/nfet_01v8.sym} -240 1760 0 0 {name=MNORDNA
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
C {sky130_fd_pr/nfet_01v8.sym} -80 1760 0 1 {name=MNORDNB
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
C {devices/lab_pin.sym} -220 1530 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -220 1560 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} -220 1640 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} -220 1790 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} -220 1760 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} -100 1790 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} -100 1760 0 0 {name=l112 lab=VSS}
N -220 1590 -220 1610 {lab=NORD_series}
N -220 1670 -220 1730 {lab=D1}
N -220 1730 -100 1730 {lab=D1}
N -260 1640 -280 1640 {lab=P0}
N -280 1640 -280 1760 {lab=P0}
N -280 1760 -260 1760 {lab=P0}
N -420 1700 -380 1700 {lab=P1B}
N -380 1560 -380 1860 {lab=P1B}
N -380 1560 -260 1560 {lab=P1B}
N -380 1860 -30 1860 {lab=P1B}
N -30 1860 -30 1760 {lab=P1B}
N -30 1760 -60 1760 {lab=P1B}
C {devices/lab_wire.sym} -380 1780 0 0 {name=l113 lab=P1B}
N -320 1700 -280 1700 {lab=P0}
C {devices/lab_pin.sym} -320 1700 0 0 {name=l114 lab=P0}
N -580 1700 -480 1700 {lab=P1}
N -220 1700 0 1700 {lab=D1}
N -580 2500 -280 2500 {lab=ML0B}
N -580 2560 -280 2560 {lab=ML1B}
T {ML0B and ML1B run through the cell to the partial match} -580 2600 0 0 0.3 0.3 {}
N -580 0 -480 0 {lab=VDD}
C {devices/lab_pin.sym} -480 0 0 1 {name=l115 lab=VDD}
N -580 60 -480 60 {lab=VSS}
C {devices/lab_pin.sym} -480 60 0 1 {name=l116 lab=VSS}
