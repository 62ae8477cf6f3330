v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -560 0 0 {name=p1 lab=WL0}
C {devices/ipin.sym} -240 -530 0 0 {name=p2 lab=WL1}
C {devices/ipin.sym} -240 -500 0 0 {name=p3 lab=PCHB}
C {devices/ipin.sym} -240 -470 0 0 {name=p4 lab=SL}
C {devices/ipin.sym} -240 -440 0 0 {name=p5 lab=SLB}
C {devices/iopin.sym} -240 -410 0 0 {name=p6 lab=BLV}
C {devices/iopin.sym} -240 -380 0 0 {name=p7 lab=BLVB}
C {devices/iopin.sym} -240 -350 0 0 {name=p8 lab=BLM}
C {devices/iopin.sym} -240 -320 0 0 {name=p9 lab=BLMB}
C {devices/iopin.sym} -240 -290 0 0 {name=p10 lab=ML0L}
C {devices/iopin.sym} -240 -260 0 0 {name=p11 lab=ML0R}
C {devices/iopin.sym} -240 -230 0 0 {name=p12 lab=ML1L}
C {devices/iopin.sym} -240 -200 0 0 {name=p13 lab=ML1R}
C {devices/iopin.sym} -240 -170 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -240 -140 0 0 {name=p15 lab=VSS}
T {column 0} 0 -640 0 0 0.6 0.6 {}
T {value cell} 0 -540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -420 0 0 {name=MVPU0A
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
N 100 -420 120 -420 {lab=VDD}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 80 -300 0 0 {name=MVPD0A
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
N 100 -300 120 -300 {lab=VSS}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 100 -450 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l4 lab=VSS}
N 100 -390 100 -360 {lab=V0}
N 100 -360 100 -330 {lab=V0}
N 100 -360 160 -360 {lab=V0}
C {devices/lab_pin.sym} 160 -360 0 1 {name=l5 lab=V0}
N 60 -420 60 -360 {lab=VB0}
N 60 -360 60 -300 {lab=VB0}
N 20 -360 60 -360 {lab=VB0}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l6 lab=VB0}
C {sky130_fd_pr/pfet_01v8.sym} 320 -420 0 0 {name=MVPU0B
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
N 340 -420 360 -420 {lab=VDD}
C {devices/lab_pin.sym} 360 -420 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=MVPD0B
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
N 340 -300 360 -300 {lab=VSS}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l10 lab=VSS}
N 340 -390 340 -360 {lab=VB0}
N 340 -360 340 -330 {lab=VB0}
N 340 -360 400 -360 {lab=VB0}
C {devices/lab_pin.sym} 400 -360 0 1 {name=l11 lab=VB0}
N 300 -420 300 -360 {lab=V0}
N 300 -360 300 -300 {lab=V0}
N 260 -360 300 -360 {lab=V0}
C {devices/lab_pin.sym} 260 -360 0 0 {name=l12 lab=V0}
C {sky130_fd_pr/nfet_01v8.sym} 580 -400 0 0 {name=MVAC0A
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
N 600 -400 620 -400 {lab=VSS}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l14 lab=BLV}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l15 lab=WL0}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l16 lab=V0}
C {sky130_fd_pr/nfet_01v8.sym} 580 -240 0 0 {name=MVAC0B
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
N 600 -240 620 -240 {lab=VSS}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l18 lab=BLVB}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l19 lab=WL0}
C {devices/lab_pin.sym} 600 -210 0 1 {name=l20 lab=VB0}
T {mask cell} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 40 0 0 {name=MMPU0A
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
N 100 40 120 40 {lab=VDD}
C {devices/lab_pin.sym} 120 40 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=MMPD0A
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
N 100 160 120 160 {lab=VSS}
C {devices/lab_pin.sym} 120 160 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 100 10 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 100 190 0 1 {name=l24 lab=VSS}
N 100 70 100 100 {lab=M0}
N 100 100 100 130 {lab=M0}
N 100 100 160 100 {lab=M0}
C {devices/lab_pin.sym} 160 100 0 1 {name=l25 lab=M0}
N 60 40 60 100 {lab=MB0}
N 60 100 60 160 {lab=MB0}
N 20 100 60 100 {lab=MB0}
C {devices/lab_pin.sym} 20 100 0 0 {name=l26 lab=MB0}
C {sky130_fd_pr/pfet_01v8.sym} 320 40 0 0 {name=MMPU0B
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
N 340 40 360 40 {lab=VDD}
C {devices/lab_pin.sym} 360 40 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 160 0 0 {name=MMPD0B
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
N 340 160 360 160 {lab=VSS}
C {devices/lab_pin.sym} 360 160 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 340 10 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 340 190 0 1 {name=l30 lab=VSS}
N 340 70 340 100 {lab=MB0}
N 340 100 340 130 {lab=MB0}
N 340 100 400 100 {lab=MB0}
C {devices/lab_pin.sym} 400 100 0 1 {name=l31 lab=MB0}
N 300 40 300 100 {lab=M0}
N 300 100 300 160 {lab=M0}
N 260 100 300 100 {lab=M0}
C {devices/lab_pin.sym} 260 100 0 0 {name=l32 lab=M0}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=MMAC0A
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
N 600 60 620 60 {lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 600 30 0 1 {name=l34 lab=BLM}
C {devices/lab_pin.sym} 560 60 0 0 {name=l35 lab=WL0}
C {devices/lab_pin.sym} 600 90 0 1 {name=l36 lab=M0}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=MMAC0B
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
N 600 220 620 220 {lab=VSS}
C {devices/lab_pin.sym} 620 220 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 600 190 0 1 {name=l38 lab=BLMB}
C {devices/lab_pin.sym} 560 220 0 0 {name=l39 lab=WL0}
C {devices/lab_pin.sym} 600 250 0 1 {name=l40 lab=MB0}
T {compare} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 500 0 0 {name=MCSN0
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
N 100 500 120 500 {lab=VSS}
C {devices/lab_pin.sym} 120 500 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 100 470 0 1 {name=l42 lab=SL}
C {devices/lab_pin.sym} 60 500 0 0 {name=l43 lab=V0}
C {devices/lab_pin.sym} 100 530 0 1 {name=l44 lab=G0}
C {sky130_fd_pr/pfet_01v8.sym} 80 660 0 0 {name=MCSP0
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
N 100 660 120 660 {lab=VDD}
C {devices/lab_pin.sym} 120 660 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 100 630 0 1 {name=l46 lab=G0}
C {devices/lab_pin.sym} 60 660 0 0 {name=l47 lab=VB0}
C {devices/lab_pin.sym} 100 690 0 1 {name=l48 lab=SL}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=MCBN0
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
N 340 500 360 500 {lab=VSS}
C {devices/lab_pin.sym} 360 500 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 340 470 0 1 {name=l50 lab=SLB}
C {devices/lab_pin.sym} 300 500 0 0 {name=l51 lab=VB0}
C {devices/lab_pin.sym} 340 530 0 1 {name=l52 lab=G0}
C {sky130_fd_pr/pfet_01v8.sym} 320 660 0 0 {name=MCBP0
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
N 340 660 360 660 {lab=VDD}
C {devices/lab_pin.sym} 360 660 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 340 630 0 1 {name=l54 lab=G0}
C {devices/lab_pin.sym} 300 660 0 0 {name=l55 lab=V0}
C {devices/lab_pin.sym} 340 690 0 1 {name=l56 lab=SLB}
T {match chain} 0 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 940 0 0 {name=MMAT0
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
N 100 940 120 940 {lab=VSS}
C {devices/lab_pin.sym} 120 940 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 940 0 0 {name=MDC0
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
N 300 940 320 940 {lab=VSS}
C {devices/lab_pin.sym} 320 940 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 60 940 0 0 {name=l59 lab=G0}
C {devices/lab_pin.sym} 260 940 0 0 {name=l60 lab=M0}
N 100 910 100 880 {lab=ML0L}
N 300 910 300 880 {lab=ML0L}
N 100 880 300 880 {lab=ML0L}
N 40 880 100 880 {lab=ML0L}
C {devices/lab_pin.sym} 40 880 0 0 {name=l61 lab=ML0L}
N 100 970 100 1000 {lab=ML0R}
N 300 970 300 1000 {lab=ML0R}
N 100 1000 300 1000 {lab=ML0R}
N 300 1000 440 1000 {lab=ML0R}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l62 lab=ML0R}
C {sky130_fd_pr/pfet_01v8.sym} 580 940 0 0 {name=MPCH0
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
N 600 940 620 940 {lab=VDD}
C {devices/lab_pin.sym} 620 940 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 600 910 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 560 940 0 0 {name=l65 lab=PCHB}
C {devices/lab_pin.sym} 600 970 0 1 {name=l66 lab=ML0R}
T {column 1} 900 -640 0 0 0.6 0.6 {}
T {value cell} 900 -540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -420 0 0 {name=MVPU1A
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
N 1000 -420 1020 -420 {lab=VDD}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=MVPD1A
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
N 1000 -300 1020 -300 {lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l70 lab=VSS}
N 1000 -390 1000 -360 {lab=V1}
N 1000 -360 1000 -330 {lab=V1}
N 1000 -360 1060 -360 {lab=V1}
C {devices/lab_pin.sym} 1060 -360 0 1 {name=l71 lab=V1}
N 960 -420 960 -360 {lab=VB1}
N 960 -360 960 -300 {lab=VB1}
N 920 -360 960 -360 {lab=VB1}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l72 lab=VB1}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -420 0 0 {name=MVPU1B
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
N 1240 -420 1260 -420 {lab=VDD}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -300 0 0 {name=MVPD1B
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
N 1240 -300 1260 -300 {lab=VSS}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1240 -450 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=l76 lab=VSS}
N 1240 -390 1240 -360 {lab=VB1}
N 1240 -360 1240 -330 {lab=VB1}
N 1240 -360 1300 -360 {lab=VB1}
C {devices/lab_pin.sym} 1300 -360 0 1 {name=l77 lab=VB1}
N 1200 -420 1200 -360 {lab=V1}
N 1200 -360 1200 -300 {lab=V1}
N 1160 -360 1200 -360 {lab=V1}
C {devices/lab_pin.sym} 1160 -360 0 0 {name=l78 lab=V1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -400 0 0 {name=MVAC1A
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
N 1500 -400 1520 -400 {lab=VSS}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l80 lab=BLV}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l81 lab=WL1}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l82 lab=V1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -240 0 0 {name=MVAC1B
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
N 1500 -240 1520 -240 {lab=VSS}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l84 lab=BLVB}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l85 lab=WL1}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l86 lab=VB1}
T {mask cell} 900 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 40 0 0 {name=MMPU1A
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
N 1000 40 1020 40 {lab=VDD}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 0 {name=MMPD1A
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
N 1000 160 1020 160 {lab=VSS}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1000 10 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l90 lab=VSS}
N 1000 70 1000 100 {lab=M1}
N 1000 100 1000 130 {lab=M1}
N 1000 100 1060 100 {lab=M1}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l91 lab=M1}
N 960 40 960 100 {lab=MB1}
N 960 100 960 160 {lab=MB1}
N 920 100 960 100 {lab=MB1}
C {devices/lab_pin.sym} 920 100 0 0 {name=l92 lab=MB1}
C {sky130_fd_pr/pfet_01v8.sym} 1220 40 0 0 {name=MMPU1B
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
N 1240 40 1260 40 {lab=VDD}
C {devices/lab_pin.sym} 1260 40 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 160 0 0 {name=MMPD1B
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
N 1240 160 1260 160 {lab=VSS}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1240 10 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1240 190 0 1 {name=l96 lab=VSS}
N 1240 70 1240 100 {lab=MB1}
N 1240 100 1240 130 {lab=MB1}
N 1240 100 1300 100 {lab=MB1}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l97 lab=MB1}
N 1200 40 1200 100 {lab=M1}
N 1200 100 1200 160 {lab=M1}
N 1160 100 1200 100 {lab=M1}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l98 lab=M1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 60 0 0 {name=MMAC1A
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
N 1500 60 1520 60 {lab=VSS}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l100 lab=BLM}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l101 lab=WL1}
C {devices/lab_pin.sym} 1500 90 0 1 {name=l102 lab=M1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 220 0 0 {name=MMAC1B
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
N 1500 220 1520 220 {lab=VSS}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l104 lab=BLMB}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l105 lab=WL1}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l106 lab=MB1}
T {compare} 900 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=MCSN1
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
N 1000 500 1020 500 {lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l108 lab=SL}
C {devices/lab_pin.sym} 960 500 0 0 {name=l109 lab=V1}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l110 lab=G1}
C {sky130_fd_pr/pfet_01v8.sym} 980 660 0 0 {name=MCSP1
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
N 1000 660 1020 660 {lab=VDD}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l112 lab=G1}
C {devices/lab_pin.sym} 960 660 0 0 {name=l113 lab=VB1}
C {devices/lab_pin.sym} 1000 690 0 1 {name=l114 lab=SL}
C {sky130_fd_pr/nfet_01v8.sym} 1220 500 0 0 {name=MCBN1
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
N 1240 500 1260 500 {lab=VSS}
C {devices/lab_pin.sym} 1260 500 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l116 lab=SLB}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l117 lab=VB1}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l118 lab=G1}
C {sky130_fd_pr/pfet_01v8.sym} 1220 660 0 0 {name=MCBP1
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
N 1240 660 1260 660 {lab=VDD}
C {devices/lab_pin.sym} 1260 660 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1240 630 0 1 {name=l120 lab=G1}
C {devices/lab_pin.sym} 1200 660 0 0 {name=l121 lab=V1}
C {devices/lab_pin.sym} 1240 690 0 1 {name=l122 lab=SLB}
T {match chain} 900 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 940 0 0 {name=MMAT1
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
N 1000 940 1020 940 {lab=VSS}
C {devices/lab_pin.sym} 1020 940 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 940 0 0 {name=MDC1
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
N 1200 940 1220 940 {lab=VSS}
C {devices/lab_pin.sym} 1220 940 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 960 940 0 0 {name=l125 lab=G1}
C {devices/lab_pin.sym} 1160 940 0 0 {name=l126 lab=M1}
N 1000 910 1000 880 {lab=ML1L}
N 1200 910 1200 880 {lab=ML1L}
N 1000 880 1200 880 {lab=ML1L}
N 940 880 1000 880 {lab=ML1L}
C {devices/lab_pin.sym} 940 880 0 0 {name=l127 lab=ML1L}
N 1000 970 1000 1000 {lab=ML1R}
N 1200 970 1200 1000 {lab=ML1R}
N 1000 1000 1200 1000 {lab=ML1R}
N 1200 1000 1340 1000 {lab=ML1R}
C {devices/lab_pin.sym} 1340 1000 0 1 {name=l128 lab=ML1R}
C {sky130_fd_pr/pfet_01v8.sym} 1480 940 0 0 {name=MPCH1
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
N 1500 940 1520 940 {lab=VDD}
C {devices/lab_pin.sym} 1520 940 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1500 910 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1460 940 0 0 {name=l131 lab=PCHB}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l132 lab=ML1R}
