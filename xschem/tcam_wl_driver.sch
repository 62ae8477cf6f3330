v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/wl_driver.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 240 0 0 {name=MP00
L=0.15
W=2.52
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
N 400 240 440 240 {lab=VDD}
C {devices/lab_pin.sym} 440 240 0 1 {name=l1 lab=VDD}
N 400 210 400 190 {lab=VDD}
C {devices/lab_pin.sym} 400 190 0 1 {name=l2 lab=VDD}
N 400 270 400 300 {lab=WLB0}
N 360 240 340 240 {lab=PHASE}
N 340 240 340 160 {lab=PHASE}
N 340 160 100 160 {lab=PHASE}
C {sky130_fd_pr/pfet_01v8.sym} 580 240 0 0 {name=MP01
L=0.15
W=2.52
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
N 600 240 640 240 {lab=VDD}
C {devices/lab_pin.sym} 640 240 0 1 {name=l3 lab=VDD}
N 600 210 600 190 {lab=VDD}
C {devices/lab_pin.sym} 600 190 0 1 {name=l4 lab=VDD}
N 600 270 600 300 {lab=WLB0}
N 560 240 540 240 {lab=ROW}
N 540 240 540 140 {lab=ROW}
N 540 140 140 140 {lab=ROW}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MP02
L=0.15
W=2.52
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
N 800 240 840 240 {lab=VDD}
C {devices/lab_pin.sym} 840 240 0 1 {name=l5 lab=VDD}
N 800 210 800 190 {lab=VDD}
C {devices/lab_pin.sym} 800 190 0 1 {name=l6 lab=VDD}
N 800 270 800 300 {lab=WLB0}
N 760 240 740 240 {lab=COL0}
N 740 240 740 120 {lab=COL0}
N 740 120 180 120 {lab=COL0}
C {sky130_fd_pr/nfet_01v8.sym} 380 360 0 0 {name=MN000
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
N 400 360 440 360 {lab=VSS}
C {devices/lab_pin.sym} 440 360 0 1 {name=l7 lab=VSS}
N 400 330 400 300 {lab=WLB0}
N 360 360 340 360 {lab=PHASE}
N 340 360 340 410 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 380 460 0 0 {name=MN001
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
N 400 460 440 460 {lab=VSS}
C {devices/lab_pin.sym} 440 460 0 1 {name=l8 lab=VSS}
N 400 390 400 430 {lab=N001}
N 360 460 340 460 {lab=ROW}
N 340 460 340 510 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 380 560 0 0 {name=MN002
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
N 400 560 440 560 {lab=VSS}
C {devices/lab_pin.sym} 440 560 0 1 {name=l9 lab=VSS}
N 400 590 400 610 {lab=VSS}
C {devices/lab_pin.sym} 400 610 0 1 {name=l10 lab=VSS}
N 400 490 400 530 {lab=N002}
N 360 560 340 560 {lab=COL0}
N 340 560 340 640 {lab=COL0}
C {sky130_fd_pr/nfet_01v8.sym} 580 360 0 0 {name=MN010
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
N 600 360 640 360 {lab=VSS}
C {devices/lab_pin.sym} 640 360 0 1 {name=l11 lab=VSS}
N 600 330 600 300 {lab=WLB0}
N 560 360 540 360 {lab=PHASE}
N 540 360 540 410 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 580 460 0 0 {name=MN011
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
N 600 460 640 460 {lab=VSS}
C {devices/lab_pin.sym} 640 460 0 1 {name=l12 lab=VSS}
N 600 390 600 430 {lab=N011}
N 560 460 540 460 {lab=ROW}
N 540 460 540 510 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 580 560 0 0 {name=MN012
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
N 600 560 640 560 {lab=VSS}
C {devices/lab_pin.sym} 640 560 0 1 {name=l13 lab=VSS}
N 600 590 600 610 {lab=VSS}
C {devices/lab_pin.sym} 600 610 0 1 {name=l14 lab=VSS}
N 600 490 600 530 {lab=N012}
N 560 560 540 560 {lab=COL0}
N 540 560 540 640 {lab=COL0}
C {sky130_fd_pr/nfet_01v8.sym} 780 360 0 0 {name=MN020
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
N 800 360 840 360 {lab=VSS}
C {devices/lab_pin.sym} 840 360 0 1 {name=l15 lab=VSS}
N 800 330 800 300 {lab=WLB0}
N 760 360 740 360 {lab=PHASE}
N 740 360 740 410 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 780 460 0 0 {name=MN021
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
N 800 460 840 460 {lab=VSS}
C {devices/lab_pin.sym} 840 460 0 1 {name=l16 lab=VSS}
N 800 390 800 430 {lab=N021}
N 760 460 740 460 {lab=ROW}
N 740 460 740 510 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 780 560 0 0 {name=MN022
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
N 800 560 840 560 {lab=VSS}
C {devices/lab_pin.sym} 840 560 0 1 {name=l17 lab=VSS}
N 800 590 800 610 {lab=VSS}
C {devices/lab_pin.sym} 800 610 0 1 {name=l18 lab=VSS}
N 800 490 800 530 {lab=N022}
N 760 560 740 560 {lab=COL0}
N 740 560 740 640 {lab=COL0}
C {sky130_fd_pr/nfet_01v8.sym} 980 360 0 0 {name=MN030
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
N 1000 360 1040 360 {lab=VSS}
C {devices/lab_pin.sym} 1040 360 0 1 {name=l19 lab=VSS}
N 1000 330 1000 300 {lab=WLB0}
N 960 360 940 360 {lab=PHASE}
N 940 360 940 410 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 980 460 0 0 {name=MN031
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
N 1000 460 1040 460 {lab=VSS}
C {devices/lab_pin.sym} 1040 460 0 1 {name=l20 lab=VSS}
N 1000 390 1000 430 {lab=N031}
N 960 460 940 460 {lab=ROW}
N 940 460 940 510 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 980 560 0 0 {name=MN032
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
N 1000 560 1040 560 {lab=VSS}
C {devices/lab_pin.sym} 1040 560 0 1 {name=l21 lab=VSS}
N 1000 590 1000 610 {lab=VSS}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l22 lab=VSS}
N 1000 490 1000 530 {lab=N032}
N 960 560 940 560 {lab=COL0}
N 940 560 940 640 {lab=COL0}
C {sky130_fd_pr/nfet_01v8.sym} 1180 360 0 0 {name=MN040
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
N 1200 360 1240 360 {lab=VSS}
C {devices/lab_pin.sym} 1240 360 0 1 {name=l23 lab=VSS}
N 1200 330 1200 300 {lab=WLB0}
N 1160 360 1140 360 {lab=PHASE}
N 1140 360 1140 410 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 1180 460 0 0 {name=MN041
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
N 1200 460 1240 460 {lab=VSS}
C {devices/lab_pin.sym} 1240 460 0 1 {name=l24 lab=VSS}
N 1200 390 1200 430 {lab=N041}
N 1160 460 1140 460 {lab=ROW}
N 1140 460 1140 510 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 1180 560 0 0 {name=MN042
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
N 1200 560 1240 560 {lab=VSS}
C {devices/lab_pin.sym} 1240 560 0 1 {name=l25 lab=VSS}
N 1200 590 1200 610 {lab=VSS}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l26 lab=VSS}
N 1200 490 1200 530 {lab=N042}
N 1160 560 1140 560 {lab=COL0}
N 1140 560 1140 640 {lab=COL0}
C {sky130_fd_pr/nfet_01v8.sym} 1380 360 0 0 {name=MN050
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
N 1400 360 1440 360 {lab=VSS}
C {devices/lab_pin.sym} 1440 360 0 1 {name=l27 lab=VSS}
N 1400 330 1400 300 {lab=WLB0}
N 1360 360 1340 360 {lab=PHASE}
N 1340 360 1340 410 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 1380 460 0 0 {name=MN051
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
N 1400 460 1440 460 {lab=VSS}
C {devices/lab_pin.sym} 1440 460 0 1 {name=l28 lab=VSS}
N 1400 390 1400 430 {lab=N051}
N 1360 460 1340 460 {lab=ROW}
N 1340 460 1340 510 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 1380 560 0 0 {name=MN052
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
N 1400 560 1440 560 {lab=VSS}
C {devices/lab_pin.sym} 1440 560 0 1 {name=l29 lab=VSS}
N 1400 590 1400 610 {lab=VSS}
C {devices/lab_pin.sym} 1400 610 0 1 {name=l30 lab=VSS}
N 1400 490 1400 530 {lab=N052}
N 1360 560 1340 560 {lab=COL0}
N 1340 560 1340 640 {lab=COL0}
N 100 410 1340 410 {lab=PHASE}
N 140 510 1340 510 {lab=ROW}
N 180 640 1340 640 {lab=COL0}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=MO0P
L=0.15
W=9.6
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
N 1700 240 1740 240 {lab=VDD}
C {devices/lab_pin.sym} 1740 240 0 1 {name=l31 lab=VDD}
N 1700 210 1700 190 {lab=VDD}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=MO0N
L=0.15
W=3.36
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
N 1700 360 1740 360 {lab=VSS}
C {devices/lab_pin.sym} 1740 360 0 1 {name=l33 lab=VSS}
N 1700 390 1700 410 {lab=VSS}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l34 lab=VSS}
N 1700 270 1700 330 {lab=WL0}
N 1660 240 1640 240 {lab=WLB0}
N 1660 360 1640 360 {lab=WLB0}
N 1640 240 1640 360 {lab=WLB0}
N 400 300 1640 300 {lab=WLB0}
C {devices/lab_wire.sym} 1500 300 0 0 {name=l35 lab=WLB0}
N 1700 300 1860 300 {lab=WL0}
C {devices/opin.sym} 1860 300 0 0 {name=p36 lab=WL0}
C {sky130_fd_pr/pfet_01v8.sym} 380 1040 0 0 {name=MP10
L=0.15
W=2.52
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
N 400 1040 440 1040 {lab=VDD}
C {devices/lab_pin.sym} 440 1040 0 1 {name=l37 lab=VDD}
N 400 1010 400 990 {lab=VDD}
C {devices/lab_pin.sym} 400 990 0 1 {name=l38 lab=VDD}
N 400 1070 400 1100 {lab=WLB1}
N 360 1040 340 1040 {lab=PHASE}
N 340 1040 340 960 {lab=PHASE}
N 340 960 100 960 {lab=PHASE}
C {sky130_fd_pr/pfet_01v8.sym} 580 1040 0 0 {name=MP11
L=0.15
W=2.52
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
N 600 1040 640 1040 {lab=VDD}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l39 lab=VDD}
N 600 1010 600 990 {lab=VDD}
C {devices/lab_pin.sym} 600 990 0 1 {name=l40 lab=VDD}
N 600 1070 600 1100 {lab=WLB1}
N 560 1040 540 1040 {lab=ROW}
N 540 1040 540 940 {lab=ROW}
N 540 940 140 940 {lab=ROW}
C {sky130_fd_pr/pfet_01v8.sym} 780 1040 0 0 {name=MP12
L=0.15
W=2.52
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
N 800 1040 840 1040 {lab=VDD}
C {devices/lab_pin.sym} 840 1040 0 1 {name=l41 lab=VDD}
N 800 1010 800 990 {lab=VDD}
C {devices/lab_pin.sym} 800 990 0 1 {name=l42 lab=VDD}
N 800 1070 800 1100 {lab=WLB1}
N 760 1040 740 1040 {lab=COL1}
N 740 1040 740 920 {lab=COL1}
N 740 920 220 920 {lab=COL1}
C {sky130_fd_pr/nfet_01v8.sym} 380 1160 0 0 {name=MN100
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
N 400 1160 440 1160 {lab=VSS}
C {devices/lab_pin.sym} 440 1160 0 1 {name=l43 lab=VSS}
N 400 1130 400 1100 {lab=WLB1}
N 360 1160 340 1160 {lab=PHASE}
N 340 1160 340 1210 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 380 1260 0 0 {name=MN101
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
N 400 1260 440 1260 {lab=VSS}
C {devices/lab_pin.sym} 440 1260 0 1 {name=l44 lab=VSS}
N 400 1190 400 1230 {lab=N101}
N 360 1260 340 1260 {lab=ROW}
N 340 1260 340 1310 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 380 1360 0 0 {name=MN102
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
N 400 1360 440 1360 {lab=VSS}
C {devices/lab_pin.sym} 440 1360 0 1 {name=l45 lab=VSS}
N 400 1390 400 1410 {lab=VSS}
C {devices/lab_pin.sym} 400 1410 0 1 {name=l46 lab=VSS}
N 400 1290 400 1330 {lab=N102}
N 360 1360 340 1360 {lab=COL1}
N 340 1360 340 1440 {lab=COL1}
C {sky130_fd_pr/nfet_01v8.sym} 580 1160 0 0 {name=MN110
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
N 600 1160 640 1160 {lab=VSS}
C {devices/lab_pin.sym} 640 1160 0 1 {name=l47 lab=VSS}
N 600 1130 600 1100 {lab=WLB1}
N 560 1160 540 1160 {lab=PHASE}
N 540 1160 540 1210 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 580 1260 0 0 {name=MN111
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
N 600 1260 640 1260 {lab=VSS}
C {devices/lab_pin.sym} 640 1260 0 1 {name=l48 lab=VSS}
N 600 1190 600 1230 {lab=N111}
N 560 1260 540 1260 {lab=ROW}
N 540 1260 540 1310 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 580 1360 0 0 {name=MN112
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
N 600 1360 640 1360 {lab=VSS}
C {devices/lab_pin.sym} 640 1360 0 1 {name=l49 lab=VSS}
N 600 1390 600 1410 {lab=VSS}
C {devices/lab_pin.sym} 600 1410 0 1 {name=l50 lab=VSS}
N 600 1290 600 1330 {lab=N112}
N 560 1360 540 1360 {lab=COL1}
N 540 1360 540 1440 {lab=COL1}
C {sky130_fd_pr/nfet_01v8.sym} 780 1160 0 0 {name=MN120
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
N 800 1160 840 1160 {lab=VSS}
C {devices/lab_pin.sym} 840 1160 0 1 {name=l51 lab=VSS}
N 800 1130 800 1100 {lab=WLB1}
N 760 1160 740 1160 {lab=PHASE}
N 740 1160 740 1210 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 780 1260 0 0 {name=MN121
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
N 800 1260 840 1260 {lab=VSS}
C {devices/lab_pin.sym} 840 1260 0 1 {name=l52 lab=VSS}
N 800 1190 800 1230 {lab=N121}
N 760 1260 740 1260 {lab=ROW}
N 740 1260 740 1310 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 780 1360 0 0 {name=MN122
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
N 800 1360 840 1360 {lab=VSS}
C {devices/lab_pin.sym} 840 1360 0 1 {name=l53 lab=VSS}
N 800 1390 800 1410 {lab=VSS}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l54 lab=VSS}
N 800 1290 800 1330 {lab=N122}
N 760 1360 740 1360 {lab=COL1}
N 740 1360 740 1440 {lab=COL1}
C {sky130_fd_pr/nfet_01v8.sym} 980 1160 0 0 {name=MN130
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
N 1000 1160 1040 1160 {lab=VSS}
C {devices/lab_pin.sym} 1040 1160 0 1 {name=l55 lab=VSS}
N 1000 1130 1000 1100 {lab=WLB1}
N 960 1160 940 1160 {lab=PHASE}
N 940 1160 940 1210 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 980 1260 0 0 {name=MN131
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
N 1000 1260 1040 1260 {lab=VSS}
C {devices/lab_pin.sym} 1040 1260 0 1 {name=l56 lab=VSS}
N 1000 1190 1000 1230 {lab=N131}
N 960 1260 940 1260 {lab=ROW}
N 940 1260 940 1310 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 980 1360 0 0 {name=MN132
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
N 1000 1360 1040 1360 {lab=VSS}
C {devices/lab_pin.sym} 1040 1360 0 1 {name=l57 lab=VSS}
N 1000 1390 1000 1410 {lab=VSS}
C {devices/lab_pin.sym} 1000 1410 0 1 {name=l58 lab=VSS}
N 1000 1290 1000 1330 {lab=N132}
N 960 1360 940 1360 {lab=COL1}
N 940 1360 940 1440 {lab=COL1}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1160 0 0 {name=MN140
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
N 1200 1160 1240 1160 {lab=VSS}
C {devices/lab_pin.sym} 1240 1160 0 1 {name=l59 lab=VSS}
N 1200 1130 1200 1100 {lab=WLB1}
N 1160 1160 1140 1160 {lab=PHASE}
N 1140 1160 1140 1210 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1260 0 0 {name=MN141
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
N 1200 1260 1240 1260 {lab=VSS}
C {devices/lab_pin.sym} 1240 1260 0 1 {name=l60 lab=VSS}
N 1200 1190 1200 1230 {lab=N141}
N 1160 1260 1140 1260 {lab=ROW}
N 1140 1260 1140 1310 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1360 0 0 {name=MN142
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
N 1200 1360 1240 1360 {lab=VSS}
C {devices/lab_pin.sym} 1240 1360 0 1 {name=l61 lab=VSS}
N 1200 1390 1200 1410 {lab=VSS}
C {devices/lab_pin.sym} 1200 1410 0 1 {name=l62 lab=VSS}
N 1200 1290 1200 1330 {lab=N142}
N 1160 1360 1140 1360 {lab=COL1}
N 1140 1360 1140 1440 {lab=COL1}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1160 0 0 {name=MN150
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
N 1400 1160 1440 1160 {lab=VSS}
C {devices/lab_pin.sym} 1440 1160 0 1 {name=l63 lab=VSS}
N 1400 1130 1400 1100 {lab=WLB1}
N 1360 1160 1340 1160 {lab=PHASE}
N 1340 1160 1340 1210 {lab=PHASE}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1260 0 0 {name=MN151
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
N 1400 1260 1440 1260 {lab=VSS}
C {devices/lab_pin.sym} 1440 1260 0 1 {name=l64 lab=VSS}
N 1400 1190 1400 1230 {lab=N151}
N 1360 1260 1340 1260 {lab=ROW}
N 1340 1260 1340 1310 {lab=ROW}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1360 0 0 {name=MN152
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
N 1400 1360 1440 1360 {lab=VSS}
C {devices/lab_pin.sym} 1440 1360 0 1 {name=l65 lab=VSS}
N 1400 1390 1400 1410 {lab=VSS}
C {devices/lab_pin.sym} 1400 1410 0 1 {name=l66 lab=VSS}
N 1400 1290 1400 1330 {lab=N152}
N 1360 1360 1340 1360 {lab=COL1}
N 1340 1360 1340 1440 {lab=COL1}
N 100 1210 1340 1210 {lab=PHASE}
N 140 1310 1340 1310 {lab=ROW}
N 220 1440 1340 1440 {lab=COL1}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1040 0 0 {name=MO1P
L=0.15
W=9.6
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
N 1700 1040 1740 1040 {lab=VDD}
C {devices/lab_pin.sym} 1740 1040 0 1 {name=l67 lab=VDD}
N 1700 1010 1700 990 {lab=VDD}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1160 0 0 {name=MO1N
L=0.15
W=3.36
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
N 1700 1160 1740 1160 {lab=VSS}
C {devices/lab_pin.sym} 1740 1160 0 1 {name=l69 lab=VSS}
N 1700 1190 1700 1210 {lab=VSS}
C {devices/lab_pin.sym} 1700 1210 0 1 {name=l70 lab=VSS}
N 1700 1070 1700 1130 {lab=WL1}
N 1660 1040 1640 1040 {lab=WLB1}
N 1660 1160 1640 1160 {lab=WLB1}
N 1640 1040 1640 1160 {lab=WLB1}
N 400 1100 1640 1100 {lab=WLB1}
C {devices/lab_wire.sym} 1500 1100 0 0 {name=l71 lab=WLB1}
N 1700 1100 1860 1100 {lab=WL1}
C {devices/opin.sym} 1860 1100 0 0 {name=p72 lab=WL1}
C {devices/ipin.sym} 0 40 0 0 {name=p73 lab=PHASE}
N 0 40 100 40 {lab=PHASE}
N 100 40 100 1210 {lab=PHASE}
C {devices/ipin.sym} 0 60 0 0 {name=p74 lab=ROW}
N 0 60 140 60 {lab=ROW}
N 140 60 140 1310 {lab=ROW}
C {devices/ipin.sym} 0 80 0 0 {name=p75 lab=COL0}
N 0 80 180 80 {lab=COL0}
N 180 80 180 640 {lab=COL0}
C {devices/ipin.sym} 0 100 0 0 {name=p76 lab=COL1}
N 0 100 220 100 {lab=COL1}
N 220 100 220 1440 {lab=COL1}
C {devices/iopin.sym} 0 1900 0 1 {name=p77 lab=VDD}
N 0 1900 60 1900 {lab=VDD}
C {devices/lab_pin.sym} 60 1900 0 1 {name=l78 lab=VDD}
C {devices/iopin.sym} 0 1940 0 1 {name=p79 lab=VSS}
N 0 1940 60 1940 {lab=VSS}
C {devices/lab_pin.sym} 60 1940 0 1 {name=l80 lab=VSS}
