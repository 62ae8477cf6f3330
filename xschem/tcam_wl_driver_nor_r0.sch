v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/wl_driver.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 240 0 0 {name=MS0PA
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
N 400 240 440 240 {lab=VDD}
C {devices/lab_pin.sym} 440 240 0 1 {name=l1 lab=VDD}
N 400 210 400 190 {lab=VDD}
C {devices/lab_pin.sym} 400 190 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 240 0 0 {name=MS0PB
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
N 640 240 680 240 {lab=VDD}
C {devices/lab_pin.sym} 680 240 0 1 {name=l3 lab=VDD}
N 640 210 640 190 {lab=VDD}
C {devices/lab_pin.sym} 640 190 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 360 0 0 {name=MS0NA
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
C {devices/lab_pin.sym} 440 360 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 460 0 0 {name=MS0NB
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
C {devices/lab_pin.sym} 440 460 0 1 {name=l6 lab=VSS}
N 400 490 400 510 {lab=VSS}
C {devices/lab_pin.sym} 400 510 0 1 {name=l7 lab=VSS}
N 400 270 400 330 {lab=SB0}
N 640 270 640 300 {lab=SB0}
N 640 300 400 300 {lab=SB0}
N 400 390 400 430 {lab=SN0}
C {devices/lab_wire.sym} 400 410 0 0 {name=l8 lab=SN0}
N 360 240 340 240 {lab=ROW0}
N 360 360 340 360 {lab=ROW0}
N 340 240 340 360 {lab=ROW0}
N 360 460 300 460 {lab=COL0}
N 300 460 300 540 {lab=COL0}
N 300 540 560 540 {lab=COL0}
N 560 540 560 240 {lab=COL0}
N 560 240 600 240 {lab=COL0}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MS0P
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
N 800 240 840 240 {lab=VDD}
C {devices/lab_pin.sym} 840 240 0 1 {name=l9 lab=VDD}
N 800 210 800 190 {lab=VDD}
C {devices/lab_pin.sym} 800 190 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 360 0 0 {name=MS0N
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
C {devices/lab_pin.sym} 840 360 0 1 {name=l11 lab=VSS}
N 800 390 800 410 {lab=VSS}
C {devices/lab_pin.sym} 800 410 0 1 {name=l12 lab=VSS}
N 800 270 800 330 {lab=S0}
N 760 240 740 240 {lab=SB0}
N 760 360 740 360 {lab=SB0}
N 740 240 740 360 {lab=SB0}
N 640 300 740 300 {lab=SB0}
N 140 300 340 300 {lab=ROW0}
N 180 460 300 460 {lab=COL0}
N 800 300 920 300 {lab=S0}
N 920 300 920 1040 {lab=S0}
C {sky130_fd_pr/pfet_01v8.sym} 980 740 0 0 {name=MP00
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
N 1000 740 1040 740 {lab=VDD}
C {devices/lab_pin.sym} 1040 740 0 1 {name=l13 lab=VDD}
N 1000 710 1000 690 {lab=VDD}
C {devices/lab_pin.sym} 1000 690 0 1 {name=l14 lab=VDD}
N 1000 770 1000 800 {lab=WLB0}
N 960 740 940 740 {lab=PHASE}
N 940 740 940 660 {lab=PHASE}
N 940 660 100 660 {lab=PHASE}
C {sky130_fd_pr/pfet_01v8.sym} 1180 740 0 0 {name=MP01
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
N 1200 740 1240 740 {lab=VDD}
C {devices/lab_pin.sym} 1240 740 0 1 {name=l15 lab=VDD}
N 1200 710 1200 690 {lab=VDD}
C {devices/lab_pin.sym} 1200 690 0 1 {name=l16 lab=VDD}
N 1200 770 1200 800 {lab=WLB0}
N 1160 740 1140 740 {lab=S0}
N 1140 740 1140 640 {lab=S0}
N 1140 640 920 640 {lab=S0}
C {sky130_fd_pr/nfet_01v8.sym} 980 860 0 0 {name=MN000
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
N 1000 860 1040 860 {lab=VSS}
C {devices/lab_pin.sym} 1040 860 0 1 {name=l17 lab=VSS}
N 1000 830 1000 800 {lab=WLB0}
C {sky130_fd_pr/nfet_01v8.sym} 980 960 0 0 {name=MN001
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
N 1000 960 1040 960 {lab=VSS}
C {devices/lab_pin.sym} 1040 960 0 1 {name=l18 lab=VSS}
N 1000 990 1000 1010 {lab=VSS}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l19 lab=VSS}
N 1000 890 1000 930 {lab=N00}
N 960 860 940 860 {lab=PHASE}
N 940 860 940 910 {lab=PHASE}
N 960 960 940 960 {lab=S0}
N 940 960 940 1040 {lab=S0}
C {sky130_fd_pr/nfet_01v8.sym} 1180 860 0 0 {name=MN010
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
N 1200 860 1240 860 {lab=VSS}
C {devices/lab_pin.sym} 1240 860 0 1 {name=l20 lab=VSS}
N 1200 830 1200 800 {lab=WLB0}
C {sky130_fd_pr/nfet_01v8.sym} 1180 960 0 0 {name=MN011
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
N 1200 960 1240 960 {lab=VSS}
C {devices/lab_pin.sym} 1240 960 0 1 {name=l21 lab=VSS}
N 1200 990 1200 1010 {lab=VSS}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l22 lab=VSS}
N 1200 890 1200 930 {lab=N01}
N 1160 860 1140 860 {lab=PHASE}
N 1140 860 1140 910 {lab=PHASE}
N 1160 960 1140 960 {lab=S0}
N 1140 960 1140 1040 {lab=S0}
C {sky130_fd_pr/nfet_01v8.sym} 1380 860 0 0 {name=MN020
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
N 1400 860 1440 860 {lab=VSS}
C {devices/lab_pin.sym} 1440 860 0 1 {name=l23 lab=VSS}
N 1400 830 1400 800 {lab=WLB0}
C {sky130_fd_pr/nfet_01v8.sym} 1380 960 0 0 {name=MN021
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
N 1400 960 1440 960 {lab=VSS}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l24 lab=VSS}
N 1400 990 1400 1010 {lab=VSS}
C {devices/lab_pin.sym} 1400 1010 0 1 {name=l25 lab=VSS}
N 1400 890 1400 930 {lab=N02}
N 1360 860 1340 860 {lab=PHASE}
N 1340 860 1340 910 {lab=PHASE}
N 1360 960 1340 960 {lab=S0}
N 1340 960 1340 1040 {lab=S0}
C {sky130_fd_pr/nfet_01v8.sym} 1580 860 0 0 {name=MN030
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
N 1600 860 1640 860 {lab=VSS}
C {devices/lab_pin.sym} 1640 860 0 1 {name=l26 lab=VSS}
N 1600 830 1600 800 {lab=WLB0}
C {sky130_fd_pr/nfet_01v8.sym} 1580 960 0 0 {name=MN031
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
N 1600 960 1640 960 {lab=VSS}
C {devices/lab_pin.sym} 1640 960 0 1 {name=l27 lab=VSS}
N 1600 990 1600 1010 {lab=VSS}
C {devices/lab_pin.sym} 1600 1010 0 1 {name=l28 lab=VSS}
N 1600 890 1600 930 {lab=N03}
N 1560 860 1540 860 {lab=PHASE}
N 1540 860 1540 910 {lab=PHASE}
N 1560 960 1540 960 {lab=S0}
N 1540 960 1540 1040 {lab=S0}
C {sky130_fd_pr/nfet_01v8.sym} 1780 860 0 0 {name=MN040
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
N 1800 860 1840 860 {lab=VSS}
C {devices/lab_pin.sym} 1840 860 0 1 {name=l29 lab=VSS}
N 1800 830 1800 800 {lab=WLB0}
C {sky130_fd_pr/nfet_01v8.sym} 1780 960 0 0 {name=MN041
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
N 1800 960 1840 960 {lab=VSS}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l30 lab=VSS}
N 1800 990 1800 1010 {lab=VSS}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l31 lab=VSS}
N 1800 890 1800 930 {lab=N04}
N 1760 860 1740 860 {lab=PHASE}
N 1740 860 1740 910 {lab=PHASE}
N 1760 960 1740 960 {lab=S0}
N 1740 960 1740 1040 {lab=S0}
C {sky130_fd_pr/nfet_01v8.sym} 1980 860 0 0 {name=MN050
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
N 2000 860 2040 860 {lab=VSS}
C {devices/lab_pin.sym} 2040 860 0 1 {name=l32 lab=VSS}
N 2000 830 2000 800 {lab=WLB0}
C {sky130_fd_pr/nfet_01v8.sym} 1980 960 0 0 {name=MN051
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
N 2000 960 2040 960 {lab=VSS}
C {devices/lab_pin.sym} 2040 960 0 1 {name=l33 lab=VSS}
N 2000 990 2000 1010 {lab=VSS}
C {devices/lab_pin.sym} 2000 1010 0 1 {name=l34 lab=VSS}
N 2000 890 2000 930 {lab=N05}
N 1960 860 1940 860 {lab=PHASE}
N 1940 860 1940 910 {lab=PHASE}
N 1960 960 1940 960 {lab=S0}
N 1940 960 1940 1040 {lab=S0}
N 100 910 1940 910 {lab=PHASE}
N 920 1040 1940 1040 {lab=S0}
C {sky130_fd_pr/pfet_01v8.sym} 2280 740 0 0 {name=MO0P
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
N 2300 740 2340 740 {lab=VDD}
C {devices/lab_pin.sym} 2340 740 0 1 {name=l35 lab=VDD}
N 2300 710 2300 690 {lab=VDD}
C {devices/lab_pin.sym} 2300 690 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2280 860 0 0 {name=MO0N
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
N 2300 860 2340 860 {lab=VSS}
C {devices/lab_pin.sym} 2340 860 0 1 {name=l37 lab=VSS}
N 2300 890 2300 910 {lab=VSS}
C {devices/lab_pin.sym} 2300 910 0 1 {name=l38 lab=VSS}
N 2300 770 2300 830 {lab=WL0}
N 2260 740 2240 740 {lab=WLB0}
N 2260 860 2240 860 {lab=WLB0}
N 2240 740 2240 860 {lab=WLB0}
N 1000 800 2240 800 {lab=WLB0}
C {devices/lab_wire.sym} 2100 800 0 0 {name=l39 lab=WLB0}
N 2300 800 2460 800 {lab=WL0}
C {devices/opin.sym} 2460 800 0 0 {name=p40 lab=WL0}
C {sky130_fd_pr/pfet_01v8.sym} 380 1240 0 0 {name=MS1PA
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
N 400 1240 440 1240 {lab=VDD}
C {devices/lab_pin.sym} 440 1240 0 1 {name=l41 lab=VDD}
N 400 1210 400 1190 {lab=VDD}
C {devices/lab_pin.sym} 400 1190 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=MS1PB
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
N 640 1240 680 1240 {lab=VDD}
C {devices/lab_pin.sym} 680 1240 0 1 {name=l43 lab=VDD}
N 640 1210 640 1190 {lab=VDD}
C {devices/lab_pin.sym} 640 1190 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 1360 0 0 {name=MS1NA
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
C {sky130_fd_pr/nfet_01v8.sym} 380 1460 0 0 {name=MS1NB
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
N 400 1460 440 1460 {lab=VSS}
C {devices/lab_pin.sym} 440 1460 0 1 {name=l46 lab=VSS}
N 400 1490 400 1510 {lab=VSS}
C {devices/lab_pin.sym} 400 1510 0 1 {name=l47 lab=VSS}
N 400 1270 400 1330 {lab=SB1}
N 640 1270 640 1300 {lab=SB1}
N 640 1300 400 1300 {lab=SB1}
N 400 1390 400 1430 {lab=SN1}
C {devices/lab_wire.sym} 400 1410 0 0 {name=l48 lab=SN1}
N 360 1240 340 1240 {lab=ROW0}
N 360 1360 340 1360 {lab=ROW0}
N 340 1240 340 1360 {lab=ROW0}
N 360 1460 300 1460 {lab=COL1}
N 300 1460 300 1540 {lab=COL1}
N 300 1540 560 1540 {lab=COL1}
N 560 1540 560 1240 {lab=COL1}
N 560 1240 600 1240 {lab=COL1}
C {sky130_fd_pr/pfet_01v8.sym} 780 1240 0 0 {name=MS1P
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
N 800 1240 840 1240 {lab=VDD}
C {devices/lab_pin.sym} 840 1240 0 1 {name=l49 lab=VDD}
N 800 1210 800 1190 {lab=VDD}
C {devices/lab_pin.sym} 800 1190 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1360 0 0 {name=MS1N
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
C {devices/lab_pin.sym} 840 1360 0 1 {name=l51 lab=VSS}
N 800 1390 800 1410 {lab=VSS}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l52 lab=VSS}
N 800 1270 800 1330 {lab=S1}
N 760 1240 740 1240 {lab=SB1}
N 760 1360 740 1360 {lab=SB1}
N 740 1240 740 1360 {lab=SB1}
N 640 1300 740 1300 {lab=SB1}
N 140 1300 340 1300 {lab=ROW0}
N 220 1460 300 1460 {lab=COL1}
N 800 1300 920 1300 {lab=S1}
N 920 1300 920 2040 {lab=S1}
C {sky130_fd_pr/pfet_01v8.sym} 980 1740 0 0 {name=MP10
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
N 1000 1740 1040 1740 {lab=VDD}
C {devices/lab_pin.sym} 1040 1740 0 1 {name=l53 lab=VDD}
N 1000 1710 1000 1690 {lab=VDD}
C {devices/lab_pin.sym} 1000 1690 0 1 {name=l54 lab=VDD}
N 1000 1770 1000 1800 {lab=WLB1}
N 960 1740 940 1740 {lab=PHASE}
N 940 1740 940 1660 {lab=PHASE}
N 940 1660 100 1660 {lab=PHASE}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1740 0 0 {name=MP11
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
N 1200 1740 1240 1740 {lab=VDD}
C {devices/lab_pin.sym} 1240 1740 0 1 {name=l55 lab=VDD}
N 1200 1710 1200 1690 {lab=VDD}
C {devices/lab_pin.sym} 1200 1690 0 1 {name=l56 lab=VDD}
N 1200 1770 1200 1800 {lab=WLB1}
N 1160 1740 1140 1740 {lab=S1}
N 1140 1740 1140 1640 {lab=S1}
N 1140 1640 920 1640 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 980 1860 0 0 {name=MN100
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
N 1000 1860 1040 1860 {lab=VSS}
C {devices/lab_pin.sym} 1040 1860 0 1 {name=l57 lab=VSS}
N 1000 1830 1000 1800 {lab=WLB1}
C {sky130_fd_pr/nfet_01v8.sym} 980 1960 0 0 {name=MN101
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
N 1000 1960 1040 1960 {lab=VSS}
C {devices/lab_pin.sym} 1040 1960 0 1 {name=l58 lab=VSS}
N 1000 1990 1000 2010 {lab=VSS}
C {devices/lab_pin.sym} 1000 2010 0 1 {name=l59 lab=VSS}
N 1000 1890 1000 1930 {lab=N10}
N 960 1860 940 1860 {lab=PHASE}
N 940 1860 940 1910 {lab=PHASE}
N 960 1960 940 1960 {lab=S1}
N 940 1960 940 2040 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1860 0 0 {name=MN110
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
N 1200 1860 1240 1860 {lab=VSS}
C {devices/lab_pin.sym} 1240 1860 0 1 {name=l60 lab=VSS}
N 1200 1830 1200 1800 {lab=WLB1}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1960 0 0 {name=MN111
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
N 1200 1960 1240 1960 {lab=VSS}
C {devices/lab_pin.sym} 1240 1960 0 1 {name=l61 lab=VSS}
N 1200 1990 1200 2010 {lab=VSS}
C {devices/lab_pin.sym} 1200 2010 0 1 {name=l62 lab=VSS}
N 1200 1890 1200 1930 {lab=N11}
N 1160 1860 1140 1860 {lab=PHASE}
N 1140 1860 1140 1910 {lab=PHASE}
N 1160 1960 1140 1960 {lab=S1}
N 1140 1960 1140 2040 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1860 0 0 {name=MN120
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
N 1400 1860 1440 1860 {lab=VSS}
C {devices/lab_pin.sym} 1440 1860 0 1 {name=l63 lab=VSS}
N 1400 1830 1400 1800 {lab=WLB1}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1960 0 0 {name=MN121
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
N 1400 1960 1440 1960 {lab=VSS}
C {devices/lab_pin.sym} 1440 1960 0 1 {name=l64 lab=VSS}
N 1400 1990 1400 2010 {lab=VSS}
C {devices/lab_pin.sym} 1400 2010 0 1 {name=l65 lab=VSS}
N 1400 1890 1400 1930 {lab=N12}
N 1360 1860 1340 1860 {lab=PHASE}
N 1340 1860 1340 1910 {lab=PHASE}
N 1360 1960 1340 1960 {lab=S1}
N 1340 1960 1340 2040 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1860 0 0 {name=MN130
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
N 1600 1860 1640 1860 {lab=VSS}
C {devices/lab_pin.sym} 1640 1860 0 1 {name=l66 lab=VSS}
N 1600 1830 1600 1800 {lab=WLB1}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1960 0 0 {name=MN131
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
N 1600 1960 1640 1960 {lab=VSS}
C {devices/lab_pin.sym} 1640 1960 0 1 {name=l67 lab=VSS}
N 1600 1990 1600 2010 {lab=VSS}
C {devices/lab_pin.sym} 1600 2010 0 1 {name=l68 lab=VSS}
N 1600 1890 1600 1930 {lab=N13}
N 1560 1860 1540 1860 {lab=PHASE}
N 1540 1860 1540 1910 {lab=PHASE}
N 1560 1960 1540 1960 {lab=S1}
N 1540 1960 1540 2040 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1860 0 0 {name=MN140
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
N 1800 1860 1840 1860 {lab=VSS}
C {devices/lab_pin.sym} 1840 1860 0 1 {name=l69 lab=VSS}
N 1800 1830 1800 1800 {lab=WLB1}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1960 0 0 {name=MN141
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
N 1800 1960 1840 1960 {lab=VSS}
C {devices/lab_pin.sym} 1840 1960 0 1 {name=l70 lab=VSS}
N 1800 1990 1800 2010 {lab=VSS}
C {devices/lab_pin.sym} 1800 2010 0 1 {name=l71 lab=VSS}
N 1800 1890 1800 1930 {lab=N14}
N 1760 1860 1740 1860 {lab=PHASE}
N 1740 1860 1740 1910 {lab=PHASE}
N 1760 1960 1740 1960 {lab=S1}
N 1740 1960 1740 2040 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1860 0 0 {name=MN150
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
N 2000 1860 2040 1860 {lab=VSS}
C {devices/lab_pin.sym} 2040 1860 0 1 {name=l72 lab=VSS}
N 2000 1830 2000 1800 {lab=WLB1}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1960 0 0 {name=MN151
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
N 2000 1960 2040 1960 {lab=VSS}
C {devices/lab_pin.sym} 2040 1960 0 1 {name=l73 lab=VSS}
N 2000 1990 2000 2010 {lab=VSS}
C {devices/lab_pin.sym} 2000 2010 0 1 {name=l74 lab=VSS}
N 2000 1890 2000 1930 {lab=N15}
N 1960 1860 1940 1860 {lab=PHASE}
N 1940 1860 1940 1910 {lab=PHASE}
N 1960 1960 1940 1960 {lab=S1}
N 1940 1960 1940 2040 {lab=S1}
N 100 1910 1940 1910 {lab=PHASE}
N 920 2040 1940 2040 {lab=S1}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1740 0 0 {name=MO1P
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
N 2300 1740 2340 1740 {lab=VDD}
C {devices/lab_pin.sym} 2340 1740 0 1 {name=l75 lab=VDD}
N 2300 1710 2300 1690 {lab=VDD}
C {devices/lab_pin.sym} 2300 1690 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1860 0 0 {name=MO1N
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
N 2300 1860 2340 1860 {lab=VSS}
C {devices/lab_pin.sym} 2340 1860 0 1 {name=l77 lab=VSS}
N 2300 1890 2300 1910 {lab=VSS}
C {devices/lab_pin.sym} 2300 1910 0 1 {name=l78 lab=VSS}
N 2300 1770 2300 1830 {lab=WL1}
N 2260 1740 2240 1740 {lab=WLB1}
N 2260 1860 2240 1860 {lab=WLB1}
N 2240 1740 2240 1860 {lab=WLB1}
N 1000 1800 2240 1800 {lab=WLB1}
C {devices/lab_wire.sym} 2100 1800 0 0 {name=l79 lab=WLB1}
N 2300 1800 2460 1800 {lab=WL1}
C {devices/opin.sym} 2460 1800 0 0 {name=p80 lab=WL1}
C {devices/ipin.sym} 0 20 0 0 {name=p81 lab=PHASE}
N 0 20 100 20 {lab=PHASE}
N 100 20 100 1910 {lab=PHASE}
C {devices/ipin.sym} 0 40 0 0 {name=p82 lab=ROW0}
N 0 40 140 40 {lab=ROW0}
N 140 40 140 1300 {lab=ROW0}
C {devices/ipin.sym} 0 60 0 0 {name=p83 lab=COL0}
N 0 60 180 60 {lab=COL0}
N 180 60 180 460 {lab=COL0}
C {devices/ipin.sym} 0 80 0 0 {name=p84 lab=COL1}
N 0 80 220 80 {lab=COL1}
N 220 80 220 1460 {lab=COL1}
C {devices/ipin.sym} 0 -20 0 0 {name=p85 lab=ROW1}
N 0 -20 2600 -20 {lab=ROW1}
C {devices/ipin.sym} 0 -40 0 0 {name=p86 lab=ROW2}
N 0 -40 2600 -40 {lab=ROW2}
C {devices/ipin.sym} 0 -60 0 0 {name=p87 lab=ROW3}
N 0 -60 2600 -60 {lab=ROW3}
C {devices/iopin.sym} 0 2800 0 1 {name=p88 lab=VDD}
N 0 2800 60 2800 {lab=VDD}
C {devices/lab_pin.sym} 60 2800 0 1 {name=l89 lab=VDD}
C {devices/iopin.sym} 0 2840 0 1 {name=p90 lab=VSS}
N 0 2840 60 2840 {lab=VSS}
C {devices/lab_pin.sym} 60 2840 0 1 {name=l91 lab=VSS}
