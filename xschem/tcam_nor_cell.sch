v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -560 0 0 {name=p1 lab=WL}
C {devices/ipin.sym} -240 -530 0 0 {name=p2 lab=SL}
C {devices/ipin.sym} -240 -500 0 0 {name=p3 lab=SLB}
C {devices/iopin.sym} -240 -470 0 0 {name=p4 lab=BLX}
C {devices/iopin.sym} -240 -440 0 0 {name=p5 lab=BLXB}
C {devices/iopin.sym} -240 -410 0 0 {name=p6 lab=BLY}
C {devices/iopin.sym} -240 -380 0 0 {name=p7 lab=BLYB}
C {devices/iopin.sym} -240 -350 0 0 {name=p8 lab=ML}
C {devices/iopin.sym} -240 -320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -240 -290 0 0 {name=p10 lab=VSS}
T {X latch} 0 -540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -420 0 0 {name=MXPUA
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
C {sky130_fd_pr/nfet_01v8.sym} 80 -300 0 0 {name=MXPDA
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
N 100 -390 100 -360 {lab=X}
N 100 -360 100 -330 {lab=X}
N 100 -360 160 -360 {lab=X}
C {devices/lab_pin.sym} 160 -360 0 1 {name=l5 lab=X}
N 60 -420 60 -360 {lab=XB}
N 60 -360 60 -300 {lab=XB}
N 20 -360 60 -360 {lab=XB}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l6 lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 320 -420 0 0 {name=MXPUB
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
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=MXPDB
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
N 340 -390 340 -360 {lab=XB}
N 340 -360 340 -330 {lab=XB}
N 340 -360 400 -360 {lab=XB}
C {devices/lab_pin.sym} 400 -360 0 1 {name=l11 lab=XB}
N 300 -420 300 -360 {lab=X}
N 300 -360 300 -300 {lab=X}
N 260 -360 300 -360 {lab=X}
C {devices/lab_pin.sym} 260 -360 0 0 {name=l12 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -400 0 0 {name=MXACA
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
C {devices/lab_pin.sym} 600 -430 0 1 {name=l14 lab=BLX}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l15 lab=WL}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l16 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -240 0 0 {name=MXACB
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
C {devices/lab_pin.sym} 600 -270 0 1 {name=l18 lab=BLXB}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l19 lab=WL}
C {devices/lab_pin.sym} 600 -210 0 1 {name=l20 lab=XB}
T {Y latch} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 40 0 0 {name=MYPUA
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
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=MYPDA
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
N 100 70 100 100 {lab=Y}
N 100 100 100 130 {lab=Y}
N 100 100 160 100 {lab=Y}
C {devices/lab_pin.sym} 160 100 0 1 {name=l25 lab=Y}
N 60 40 60 100 {lab=YB}
N 60 100 60 160 {lab=YB}
N 20 100 60 100 {lab=YB}
C {devices/lab_pin.sym} 20 100 0 0 {name=l26 lab=YB}
C {sky130_fd_pr/pfet_01v8.sym} 320 40 0 0 {name=MYPUB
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
C {sky130_fd_pr/nfet_01v8.sym} 320 160 0 0 {name=MYPDB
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
N 340 70 340 100 {lab=YB}
N 340 100 340 130 {lab=YB}
N 340 100 400 100 {lab=YB}
C {devices/lab_pin.sym} 400 100 0 1 {name=l31 lab=YB}
N 300 40 300 100 {lab=Y}
N 300 100 300 160 {lab=Y}
N 260 100 300 100 {lab=Y}
C {devices/lab_pin.sym} 260 100 0 0 {name=l32 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=MYACA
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
C {devices/lab_pin.sym} 600 30 0 1 {name=l34 lab=BLY}
C {devices/lab_pin.sym} 560 60 0 0 {name=l35 lab=WL}
C {devices/lab_pin.sym} 600 90 0 1 {name=l36 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=MYACB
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
C {devices/lab_pin.sym} 600 190 0 1 {name=l38 lab=BLYB}
C {devices/lab_pin.sym} 560 220 0 0 {name=l39 lab=WL}
C {devices/lab_pin.sym} 600 250 0 1 {name=l40 lab=YB}
T {match-line stacks} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 500 0 0 {name=MSL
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
C {devices/lab_pin.sym} 100 470 0 1 {name=l42 lab=ML}
C {devices/lab_pin.sym} 60 500 0 0 {name=l43 lab=SL}
N 100 530 100 560 {lab=NSL}
N 100 560 100 590 {lab=NSL}
N 100 560 160 560 {lab=NSL}
C {devices/lab_pin.sym} 160 560 0 1 {name=l44 lab=NSL}
C {sky130_fd_pr/nfet_01v8.sym} 80 620 0 0 {name=MSX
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
N 100 620 120 620 {lab=VSS}
C {devices/lab_pin.sym} 120 620 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 60 620 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 100 650 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=MSLB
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
C {devices/lab_pin.sym} 360 500 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 340 470 0 1 {name=l49 lab=ML}
C {devices/lab_pin.sym} 300 500 0 0 {name=l50 lab=SLB}
N 340 530 340 560 {lab=NSLB}
N 340 560 340 590 {lab=NSLB}
N 340 560 400 560 {lab=NSLB}
C {devices/lab_pin.sym} 400 560 0 1 {name=l51 lab=NSLB}
C {sky130_fd_pr/nfet_01v8.sym} 320 620 0 0 {name=MSY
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
N 340 620 360 620 {lab=VSS}
C {devices/lab_pin.sym} 360 620 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 300 620 0 0 {name=l53 lab=Y}
C {devices/lab_pin.sym} 340 650 0 1 {name=l54 lab=VSS}
