v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/logic_latch.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 120 0 0 {name=MGBP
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
N 140 120 180 120 {lab=VDD}
C {devices/lab_pin.sym} 180 120 0 1 {name=l1 lab=VDD}
N 140 90 140 70 {lab=VDD}
C {devices/lab_pin.sym} 140 70 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 240 0 0 {name=MGBN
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
N 140 240 180 240 {lab=VSS}
C {devices/lab_pin.sym} 180 240 0 1 {name=l3 lab=VSS}
N 140 270 140 290 {lab=VSS}
C {devices/lab_pin.sym} 140 290 0 1 {name=l4 lab=VSS}
N 140 150 140 210 {lab=GB}
N 100 120 80 120 {lab=G}
N 100 240 80 240 {lab=G}
N 80 120 80 240 {lab=G}
N 0 180 80 180 {lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 280 500 0 0 {name=MINPD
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
N 300 500 340 500 {lab=VDD}
C {devices/lab_pin.sym} 340 500 0 1 {name=l5 lab=VDD}
N 300 470 300 450 {lab=VDD}
C {devices/lab_pin.sym} 300 450 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 580 0 0 {name=MINPC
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
N 300 580 340 580 {lab=VDD}
C {devices/lab_pin.sym} 340 580 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 700 0 0 {name=MINNC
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
N 300 700 340 700 {lab=VSS}
C {devices/lab_pin.sym} 340 700 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 780 0 0 {name=MINND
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
N 300 780 340 780 {lab=VSS}
C {devices/lab_pin.sym} 340 780 0 1 {name=l9 lab=VSS}
N 300 810 300 830 {lab=VSS}
C {devices/lab_pin.sym} 300 830 0 1 {name=l10 lab=VSS}
N 300 610 300 670 {lab=X}
N 300 530 300 550 {lab=IP}
N 300 730 300 750 {lab=IN}
C {devices/lab_wire.sym} 300 540 0 0 {name=l11 lab=IP}
C {devices/lab_wire.sym} 300 740 0 0 {name=l12 lab=IN}
N 260 500 240 500 {lab=D}
N 260 780 240 780 {lab=D}
N 240 500 240 780 {lab=D}
N 260 580 220 580 {lab=GB}
N 260 700 220 700 {lab=G}
N 0 640 240 640 {lab=D}
C {devices/lab_pin.sym} 220 700 0 0 {name=l13 lab=G}
N 140 180 220 180 {lab=GB}
N 220 180 220 580 {lab=GB}
C {sky130_fd_pr/pfet_01v8.sym} 540 500 0 0 {name=MSPB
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
N 560 500 600 500 {lab=VDD}
C {devices/lab_pin.sym} 600 500 0 1 {name=l14 lab=VDD}
N 560 470 560 450 {lab=VDD}
C {devices/lab_pin.sym} 560 450 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 540 580 0 0 {name=MSPA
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
N 560 580 600 580 {lab=VDD}
C {devices/lab_pin.sym} 600 580 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 540 700 0 0 {name=MSNA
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
N 560 700 600 700 {lab=VSS}
C {devices/lab_pin.sym} 600 700 0 1 {name=l17 lab=VSS}
N 560 730 560 750 {lab=VSS}
C {devices/lab_pin.sym} 560 750 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 700 0 0 {name=MSNB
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
N 800 700 840 700 {lab=VSS}
C {devices/lab_pin.sym} 840 700 0 1 {name=l19 lab=VSS}
N 800 730 800 750 {lab=VSS}
C {devices/lab_pin.sym} 800 750 0 1 {name=l20 lab=VSS}
N 560 610 560 670 {lab=S}
N 800 670 800 640 {lab=S}
N 800 640 560 640 {lab=S}
N 560 530 560 550 {lab=SP}
C {devices/lab_wire.sym} 560 540 0 0 {name=l21 lab=SP}
N 520 580 500 580 {lab=X}
N 520 700 500 700 {lab=X}
N 500 580 500 700 {lab=X}
N 520 500 460 500 {lab=CLR}
N 460 500 460 400 {lab=CLR}
N 460 400 720 400 {lab=CLR}
N 720 400 720 700 {lab=CLR}
N 720 700 760 700 {lab=CLR}
C {sky130_fd_pr/pfet_01v8.sym} 580 920 0 1 {name=MFBPD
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
N 560 920 520 920 {lab=VDD}
C {devices/lab_pin.sym} 520 920 0 0 {name=l22 lab=VDD}
N 560 890 560 870 {lab=VDD}
C {devices/lab_pin.sym} 560 870 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 1000 0 1 {name=MFBPC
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
N 560 1000 520 1000 {lab=VDD}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 1120 0 1 {name=MFBNC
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
N 560 1120 520 1120 {lab=VSS}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 1200 0 1 {name=MFBND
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
N 560 1200 520 1200 {lab=VSS}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l26 lab=VSS}
N 560 1230 560 1250 {lab=VSS}
C {devices/lab_pin.sym} 560 1250 0 0 {name=l27 lab=VSS}
N 560 1030 560 1090 {lab=X}
N 560 950 560 970 {lab=FP}
N 560 1150 560 1170 {lab=FN}
C {devices/lab_wire.sym} 560 960 0 0 {name=l28 lab=FP}
C {devices/lab_wire.sym} 560 1160 0 0 {name=l29 lab=FN}
N 600 920 620 920 {lab=S}
N 600 1200 620 1200 {lab=S}
N 620 920 620 1200 {lab=S}
N 600 1000 640 1000 {lab=G}
N 600 1120 640 1120 {lab=GB}
N 300 640 500 640 {lab=X}
N 400 640 400 1060 {lab=X}
N 400 1060 560 1060 {lab=X}
N 800 640 860 640 {lab=S}
N 860 640 860 1060 {lab=S}
N 860 1060 620 1060 {lab=S}
C {devices/lab_wire.sym} 350 640 0 0 {name=l30 lab=X}
C {devices/lab_wire.sym} 860 850 0 0 {name=l31 lab=S}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l32 lab=G}
N 220 340 920 340 {lab=GB}
N 920 340 920 1120 {lab=GB}
N 920 1120 640 1120 {lab=GB}
C {devices/lab_wire.sym} 220 420 0 0 {name=l33 lab=GB}
C {sky130_fd_pr/pfet_01v8.sym} 980 580 0 0 {name=MSBP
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
N 1000 580 1040 580 {lab=VDD}
C {devices/lab_pin.sym} 1040 580 0 1 {name=l34 lab=VDD}
N 1000 550 1000 530 {lab=VDD}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=MSBN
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
N 1000 700 1040 700 {lab=VSS}
C {devices/lab_pin.sym} 1040 700 0 1 {name=l36 lab=VSS}
N 1000 730 1000 750 {lab=VSS}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l37 lab=VSS}
N 1000 610 1000 670 {lab=SB}
N 960 580 940 580 {lab=S}
N 960 700 940 700 {lab=S}
N 940 580 940 700 {lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 1140 580 0 0 {name=MQP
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
N 1160 580 1200 580 {lab=VDD}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l38 lab=VDD}
N 1160 550 1160 530 {lab=VDD}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 700 0 0 {name=MQN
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
N 1160 700 1200 700 {lab=VSS}
C {devices/lab_pin.sym} 1200 700 0 1 {name=l40 lab=VSS}
N 1160 730 1160 750 {lab=VSS}
C {devices/lab_pin.sym} 1160 750 0 1 {name=l41 lab=VSS}
N 1160 610 1160 670 {lab=Q}
N 1120 580 1100 580 {lab=SB}
N 1120 700 1100 700 {lab=SB}
N 1100 580 1100 700 {lab=SB}
N 860 640 940 640 {lab=S}
N 1000 640 1100 640 {lab=SB}
C {devices/lab_wire.sym} 1050 640 0 0 {name=l42 lab=SB}
N 1160 640 1280 640 {lab=Q}
C {devices/lab_pin.sym} 460 500 0 0 {name=l43 lab=CLR}
N 0 1420 60 1420 {lab=CLR}
C {devices/lab_pin.sym} 60 1420 0 1 {name=l44 lab=CLR}
C {devices/ipin.sym} 0 640 0 0 {name=p45 lab=D}
C {devices/ipin.sym} 0 180 0 0 {name=p46 lab=G}
C {devices/ipin.sym} 0 1420 0 0 {name=p47 lab=CLR}
C {devices/opin.sym} 1280 640 0 0 {name=p48 lab=Q}
C {devices/iopin.sym} 0 1500 0 1 {name=p49 lab=VDD}
N 0 1500 60 1500 {lab=VDD}
C {devices/lab_pin.sym} 60 1500 0 1 {name=l50 lab=VDD}
C {devices/iopin.sym} 0 1540 0 1 {name=p51 lab=VSS}
N 0 1540 60 1540 {lab=VSS}
C {devices/lab_pin.sym} 60 1540 0 1 {name=l52 lab=VSS}
