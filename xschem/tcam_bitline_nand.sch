v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/bitline.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -310 0 0 {name=MWMP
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
N 300 -310 340 -310 {lab=VDD}
C {devices/lab_pin.sym} 340 -310 0 1 {name=l1 lab=VDD}
N 300 -340 300 -360 {lab=VDD}
C {devices/lab_pin.sym} 300 -360 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 -190 0 0 {name=MWMN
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
N 300 -190 340 -190 {lab=VSS}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l3 lab=VSS}
N 300 -160 300 -140 {lab=VSS}
C {devices/lab_pin.sym} 300 -140 0 1 {name=l4 lab=VSS}
N 300 -280 300 -220 {lab=WMB}
N 260 -310 240 -310 {lab=WMASK}
N 260 -190 240 -190 {lab=WMASK}
N 240 -310 240 -190 {lab=WMASK}
C {sky130_fd_pr/pfet_01v8.sym} 620 140 0 0 {name=MVBPA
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
N 640 140 680 140 {lab=VDD}
C {devices/lab_pin.sym} 680 140 0 1 {name=l5 lab=VDD}
N 640 110 640 90 {lab=VDD}
C {devices/lab_pin.sym} 640 90 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 140 0 0 {name=MVBPB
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
N 880 140 920 140 {lab=VDD}
C {devices/lab_pin.sym} 920 140 0 1 {name=l7 lab=VDD}
N 880 110 880 90 {lab=VDD}
C {devices/lab_pin.sym} 880 90 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=MVBNA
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
N 640 260 680 260 {lab=VSS}
C {devices/lab_pin.sym} 680 260 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=MVBNB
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
N 640 360 680 360 {lab=VSS}
C {devices/lab_pin.sym} 680 360 0 1 {name=l10 lab=VSS}
N 640 390 640 410 {lab=VSS}
C {devices/lab_pin.sym} 640 410 0 1 {name=l11 lab=VSS}
N 640 170 640 230 {lab=VB}
N 880 170 880 200 {lab=VB}
N 880 200 640 200 {lab=VB}
N 640 290 640 330 {lab=N1}
C {devices/lab_wire.sym} 640 310 0 0 {name=l12 lab=N1}
N 600 140 580 140 {lab=WDATA}
N 600 260 580 260 {lab=WDATA}
N 580 140 580 260 {lab=WDATA}
N 600 360 540 360 {lab=WMB}
N 540 360 540 440 {lab=WMB}
N 540 440 800 440 {lab=WMB}
N 800 440 800 140 {lab=WMB}
N 800 140 840 140 {lab=WMB}
C {sky130_fd_pr/pfet_01v8.sym} 1180 140 0 0 {name=MVP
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
N 1200 140 1240 140 {lab=VDD}
C {devices/lab_pin.sym} 1240 140 0 1 {name=l13 lab=VDD}
N 1200 110 1200 90 {lab=VDD}
C {devices/lab_pin.sym} 1200 90 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1180 260 0 0 {name=MVN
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
N 1200 260 1240 260 {lab=VSS}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l15 lab=VSS}
N 1200 290 1200 310 {lab=VSS}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l16 lab=VSS}
N 1200 170 1200 230 {lab=V}
N 1160 140 1140 140 {lab=VB}
N 1160 260 1140 260 {lab=VB}
N 1140 140 1140 260 {lab=VB}
C {devices/ipin.sym} 0 -250 0 0 {name=p17 lab=WMASK}
N 0 -250 120 -250 {lab=WMASK}
N 120 -250 240 -250 {lab=WMASK}
C {devices/ipin.sym} 0 -400 0 0 {name=p18 lab=WDATA}
N 0 -400 580 -400 {lab=WDATA}
N 580 -400 580 140 {lab=WDATA}
N 300 -250 420 -250 {lab=WMB}
N 420 -250 420 360 {lab=WMB}
N 420 360 540 360 {lab=WMB}
C {devices/lab_wire.sym} 360 -250 0 0 {name=l19 lab=WMB}
N 880 200 1000 200 {lab=VB}
N 1000 200 1140 200 {lab=VB}
C {devices/lab_wire.sym} 1080 200 0 0 {name=l20 lab=VB}
N 1200 200 1300 200 {lab=V}
C {devices/lab_wire.sym} 1250 200 0 0 {name=l21 lab=V}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=MPBLV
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
N 1740 0 1780 0 {lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l22 lab=VDD}
N 1740 -30 1740 -50 {lab=VDD}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2480 0 0 1 {name=MPBLVB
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
N 2460 0 2420 0 {lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l24 lab=VDD}
N 2460 -30 2460 -50 {lab=VDD}
C {devices/lab_pin.sym} 2460 -50 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 100 0 0 {name=MEBLV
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
N 2100 100 2140 100 {lab=VDD}
C {devices/lab_pin.sym} 2140 100 0 1 {name=l26 lab=VDD}
N 2100 70 2460 70 {lab=BLVB}
N 2100 130 1740 130 {lab=BLV}
N 1700 0 1680 0 {lab=BLPB}
N 1680 0 1680 -100 {lab=BLPB}
N 1680 -100 2040 -100 {lab=BLPB}
N 2040 -100 2520 -100 {lab=BLPB}
N 2520 -100 2520 0 {lab=BLPB}
N 2520 0 2500 0 {lab=BLPB}
N 2060 100 2040 100 {lab=BLPB}
N 2040 100 2040 -100 {lab=BLPB}
N 1680 -100 1640 -100 {lab=BLPB}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l27 lab=BLPB}
N 1740 180 1640 180 {lab=BLV}
C {devices/iopin.sym} 1640 180 0 1 {name=p28 lab=BLV}
N 2460 180 2560 180 {lab=BLVB}
C {devices/iopin.sym} 2560 180 0 0 {name=p29 lab=BLVB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 1 {name=MWBLV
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
N 1900 300 1860 300 {lab=VSS}
C {devices/lab_pin.sym} 1860 300 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 1 {name=MDBLV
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
N 1900 400 1860 400 {lab=VSS}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l31 lab=VSS}
N 1900 430 1900 450 {lab=VSS}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l32 lab=VSS}
N 1900 270 1740 270 {lab=BLV}
N 1900 330 1900 370 {lab=A3}
C {devices/lab_wire.sym} 1900 350 0 0 {name=l33 lab=A3}
N 1940 400 1960 400 {lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 2280 300 0 0 {name=MWBLVB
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
N 2300 300 2340 300 {lab=VSS}
C {devices/lab_pin.sym} 2340 300 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=MDBLVB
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
N 2300 400 2340 400 {lab=VSS}
C {devices/lab_pin.sym} 2340 400 0 1 {name=l35 lab=VSS}
N 2300 430 2300 450 {lab=VSS}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l36 lab=VSS}
N 2300 270 2460 270 {lab=BLVB}
N 2300 330 2300 370 {lab=A4}
C {devices/lab_wire.sym} 2300 350 0 0 {name=l37 lab=A4}
N 2260 400 2240 400 {lab=V}
N 1940 300 2100 300 {lab=WE}
N 2100 300 2260 300 {lab=WE}
N 2100 300 2100 340 {lab=WE}
C {devices/lab_pin.sym} 2100 340 3 0 {name=l38 lab=WE}
C {sky130_fd_pr/pfet_01v8.sym} 1980 720 0 1 {name=MSVPA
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
N 1960 720 1920 720 {lab=VDD}
C {devices/lab_pin.sym} 1920 720 0 0 {name=l39 lab=VDD}
N 1960 690 1960 670 {lab=VDD}
C {devices/lab_pin.sym} 1960 670 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 840 0 1 {name=MSVNA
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
N 1960 840 1920 840 {lab=VSS}
C {devices/lab_pin.sym} 1920 840 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 960 0 1 {name=MSVTA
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
N 1960 960 1920 960 {lab=VSS}
C {devices/lab_pin.sym} 1920 960 0 0 {name=l42 lab=VSS}
N 1960 990 1960 1010 {lab=VSS}
C {devices/lab_pin.sym} 1960 1010 0 0 {name=l43 lab=VSS}
N 1960 750 1960 770 {lab=SV}
N 1960 770 1960 810 {lab=SV}
N 2000 720 2040 720 {lab=SVB}
N 2040 720 2040 790 {lab=SVB}
N 2040 790 2040 840 {lab=SVB}
N 2040 840 2000 840 {lab=SVB}
N 1960 870 1960 930 {lab=SVTA}
C {devices/lab_wire.sym} 1960 900 0 0 {name=l44 lab=SVTA}
C {sky130_fd_pr/pfet_01v8.sym} 1720 740 0 0 {name=MSVA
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
N 1740 740 1780 740 {lab=VDD}
C {devices/lab_pin.sym} 1780 740 0 1 {name=l45 lab=VDD}
N 1740 770 1960 770 {lab=SV}
C {devices/lab_wire.sym} 1850 770 0 0 {name=l46 lab=SV}
N 1700 740 1660 740 {lab=SAE}
C {devices/lab_pin.sym} 1660 740 0 0 {name=l47 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 2220 720 0 0 {name=MSVPB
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
N 2240 720 2280 720 {lab=VDD}
C {devices/lab_pin.sym} 2280 720 0 1 {name=l48 lab=VDD}
N 2240 690 2240 670 {lab=VDD}
C {devices/lab_pin.sym} 2240 670 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2220 840 0 0 {name=MSVNB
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
N 2240 840 2280 840 {lab=VSS}
C {devices/lab_pin.sym} 2280 840 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2220 960 0 0 {name=MSVTB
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
N 2240 960 2280 960 {lab=VSS}
C {devices/lab_pin.sym} 2280 960 0 1 {name=l51 lab=VSS}
N 2240 990 2240 1010 {lab=VSS}
C {devices/lab_pin.sym} 2240 1010 0 1 {name=l52 lab=VSS}
N 2240 750 2240 790 {lab=SVB}
N 2240 790 2240 810 {lab=SVB}
N 2200 720 2160 720 {lab=SV}
N 2160 720 2160 770 {lab=SV}
N 2160 770 2160 840 {lab=SV}
N 2160 840 2200 840 {lab=SV}
N 2240 870 2240 930 {lab=SVTB}
C {devices/lab_wire.sym} 2240 900 0 0 {name=l53 lab=SVTB}
C {sky130_fd_pr/pfet_01v8.sym} 2480 760 0 1 {name=MSVB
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
N 2460 760 2420 760 {lab=VDD}
C {devices/lab_pin.sym} 2420 760 0 0 {name=l54 lab=VDD}
N 2460 790 2240 790 {lab=SVB}
C {devices/lab_wire.sym} 2350 790 0 0 {name=l55 lab=SVB}
N 2500 760 2540 760 {lab=SAE}
C {devices/lab_pin.sym} 2540 760 0 1 {name=l56 lab=SAE}
N 2000 960 2100 960 {lab=SAE}
N 2100 960 2200 960 {lab=SAE}
N 1960 770 2160 770 {lab=SV}
N 2240 790 2040 790 {lab=SVB}
N 2100 960 2100 1000 {lab=SAE}
C {devices/lab_pin.sym} 2100 1000 3 0 {name=l57 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 2920 0 0 0 {name=MPBLM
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
N 2940 0 2980 0 {lab=VDD}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l58 lab=VDD}
N 2940 -30 2940 -50 {lab=VDD}
C {devices/lab_pin.sym} 2940 -50 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3680 0 0 1 {name=MPBLMB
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
N 3660 0 3620 0 {lab=VDD}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l60 lab=VDD}
N 3660 -30 3660 -50 {lab=VDD}
C {devices/lab_pin.sym} 3660 -50 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3280 100 0 0 {name=MEBLM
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
N 3300 100 3340 100 {lab=VDD}
C {devices/lab_pin.sym} 3340 100 0 1 {name=l62 lab=VDD}
N 3300 70 3660 70 {lab=BLMB}
N 3300 130 2940 130 {lab=BLM}
N 2900 0 2880 0 {lab=BLPB}
N 2880 0 2880 -100 {lab=BLPB}
N 2880 -100 3240 -100 {lab=BLPB}
N 3240 -100 3720 -100 {lab=BLPB}
N 3720 -100 3720 0 {lab=BLPB}
N 3720 0 3700 0 {lab=BLPB}
N 3260 100 3240 100 {lab=BLPB}
N 3240 100 3240 -100 {lab=BLPB}
N 2880 -100 2840 -100 {lab=BLPB}
C {devices/lab_pin.sym} 2840 -100 0 0 {name=l63 lab=BLPB}
N 2940 180 2840 180 {lab=BLM}
C {devices/iopin.sym} 2840 180 0 1 {name=p64 lab=BLM}
N 3660 180 3760 180 {lab=BLMB}
C {devices/iopin.sym} 3760 180 0 0 {name=p65 lab=BLMB}
C {sky130_fd_pr/nfet_01v8.sym} 3120 300 0 1 {name=MWBLM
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
N 3100 300 3060 300 {lab=VSS}
C {devices/lab_pin.sym} 3060 300 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3120 400 0 1 {name=MDBLM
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
N 3100 400 3060 400 {lab=VSS}
C {devices/lab_pin.sym} 3060 400 0 0 {name=l67 lab=VSS}
N 3100 430 3100 450 {lab=VSS}
C {devices/lab_pin.sym} 3100 450 0 0 {name=l68 lab=VSS}
N 3100 270 2940 270 {lab=BLM}
N 3100 330 3100 370 {lab=A1}
C {devices/lab_wire.sym} 3100 350 0 0 {name=l69 lab=A1}
N 3140 400 3160 400 {lab=WMB}
C {sky130_fd_pr/nfet_01v8.sym} 3480 300 0 0 {name=MWBLMB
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
N 3500 300 3540 300 {lab=VSS}
C {devices/lab_pin.sym} 3540 300 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3480 400 0 0 {name=MDBLMB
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
N 3500 400 3540 400 {lab=VSS}
C {devices/lab_pin.sym} 3540 400 0 1 {name=l71 lab=VSS}
N 3500 430 3500 450 {lab=VSS}
C {devices/lab_pin.sym} 3500 450 0 1 {name=l72 lab=VSS}
N 3500 270 3660 270 {lab=BLMB}
N 3500 330 3500 370 {lab=A2}
C {devices/lab_wire.sym} 3500 350 0 0 {name=l73 lab=A2}
N 3460 400 3440 400 {lab=WMASK}
N 3140 300 3300 300 {lab=WE}
N 3300 300 3460 300 {lab=WE}
N 3300 300 3300 340 {lab=WE}
C {devices/lab_pin.sym} 3300 340 3 0 {name=l74 lab=WE}
C {sky130_fd_pr/pfet_01v8.sym} 3180 720 0 1 {name=MSMPA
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
N 3160 720 3120 720 {lab=VDD}
C {devices/lab_pin.sym} 3120 720 0 0 {name=l75 lab=VDD}
N 3160 690 3160 670 {lab=VDD}
C {devices/lab_pin.sym} 3160 670 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3180 840 0 1 {name=MSMNA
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
N 3160 840 3120 840 {lab=VSS}
C {devices/lab_pin.sym} 3120 840 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3180 960 0 1 {name=MSMTA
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
N 3160 960 3120 960 {lab=VSS}
C {devices/lab_pin.sym} 3120 960 0 0 {name=l78 lab=VSS}
N 3160 990 3160 1010 {lab=VSS}
C {devices/lab_pin.sym} 3160 1010 0 0 {name=l79 lab=VSS}
N 3160 750 3160 770 {lab=SM}
N 3160 770 3160 810 {lab=SM}
N 3200 720 3240 720 {lab=SMB}
N 3240 720 3240 790 {lab=SMB}
N 3240 790 3240 840 {lab=SMB}
N 3240 840 3200 840 {lab=SMB}
N 3160 870 3160 930 {lab=SMTA}
C {devices/lab_wire.sym} 3160 900 0 0 {name=l80 lab=SMTA}
C {sky130_fd_pr/pfet_01v8.sym} 2920 740 0 0 {name=MSMA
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
N 2940 740 2980 740 {lab=VDD}
C {devices/lab_pin.sym} 2980 740 0 1 {name=l81 lab=VDD}
N 2940 770 3160 770 {lab=SM}
C {devices/lab_wire.sym} 3050 770 0 0 {name=l82 lab=SM}
N 2900 740 2860 740 {lab=SAE}
C {devices/lab_pin.sym} 2860 740 0 0 {name=l83 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 3420 720 0 0 {name=MSMPB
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
N 3440 720 3480 720 {lab=VDD}
C {devices/lab_pin.sym} 3480 720 0 1 {name=l84 lab=VDD}
N 3440 690 3440 670 {lab=VDD}
C {devices/lab_pin.sym} 3440 670 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3420 840 0 0 {name=MSMNB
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
N 3440 840 3480 840 {lab=VSS}
C {devices/lab_pin.sym} 3480 840 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3420 960 0 0 {name=MSMTB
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
N 3440 960 3480 960 {lab=VSS}
C {devices/lab_pin.sym} 3480 960 0 1 {name=l87 lab=VSS}
N 3440 990 3440 1010 {lab=VSS}
C {devices/lab_pin.sym} 3440 1010 0 1 {name=l88 lab=VSS}
N 3440 750 3440 790 {lab=SMB}
N 3440 790 3440 810 {lab=SMB}
N 3400 720 3360 720 {lab=SM}
N 3360 720 3360 770 {lab=SM}
N 3360 770 3360 840 {lab=SM}
N 3360 840 3400 840 {lab=SM}
N 3440 870 3440 930 {lab=SMTB}
C {devices/lab_wire.sym} 3440 900 0 0 {name=l89 lab=SMTB}
C {sky130_fd_pr/pfet_01v8.sym} 3680 760 0 1 {name=MSMB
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
N 3660 760 3620 760 {lab=VDD}
C {devices/lab_pin.sym} 3620 760 0 0 {name=l90 lab=VDD}
N 3660 790 3440 790 {lab=SMB}
C {devices/lab_wire.sym} 3550 790 0 0 {name=l91 lab=SMB}
N 3700 760 3740 760 {lab=SAE}
C {devices/lab_pin.sym} 3740 760 0 1 {name=l92 lab=SAE}
N 3200 960 3300 960 {lab=SAE}
N 3300 960 3400 960 {lab=SAE}
N 3160 770 3360 770 {lab=SM}
N 3440 790 3240 790 {lab=SMB}
N 3300 960 3300 1000 {lab=SAE}
C {devices/lab_pin.sym} 3300 1000 3 0 {name=l93 lab=SAE}
N 1000 200 1000 500 {lab=VB}
N 1000 500 1960 500 {lab=VB}
N 1960 500 1960 400 {lab=VB}
N 1300 200 1300 530 {lab=V}
N 1300 530 2240 530 {lab=V}
N 2240 530 2240 400 {lab=V}
N 420 360 420 560 {lab=WMB}
N 420 560 3160 560 {lab=WMB}
N 3160 560 3160 400 {lab=WMB}
N 120 -250 120 590 {lab=WMASK}
N 120 590 3440 590 {lab=WMASK}
N 3440 590 3440 400 {lab=WMASK}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1060 0 1 {name=MDVP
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
N 1580 1060 1540 1060 {lab=VDD}
C {devices/lab_pin.sym} 1540 1060 0 0 {name=l94 lab=VDD}
N 1580 1030 1580 1010 {lab=VDD}
C {devices/lab_pin.sym} 1580 1010 0 0 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1220 0 1 {name=MDVN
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
N 1580 1220 1540 1220 {lab=VSS}
C {devices/lab_pin.sym} 1540 1220 0 0 {name=l96 lab=VSS}
N 1580 1250 1580 1270 {lab=VSS}
C {devices/lab_pin.sym} 1580 1270 0 0 {name=l97 lab=VSS}
N 1580 1090 1580 1110 {lab=VDD}
C {devices/lab_pin.sym} 1580 1110 0 1 {name=l98 lab=VDD}
N 1580 1190 1580 1170 {lab=VSS}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l99 lab=VSS}
N 1620 1060 1640 1060 {lab=SV}
N 1620 1220 1640 1220 {lab=SV}
N 1640 1060 1640 1220 {lab=SV}
N 1740 770 1740 1140 {lab=SV}
N 1740 1140 1640 1140 {lab=SV}
C {sky130_fd_pr/pfet_01v8.sym} 3940 1260 0 0 {name=MRDP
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
N 3960 1260 4000 1260 {lab=VDD}
C {devices/lab_pin.sym} 4000 1260 0 1 {name=l100 lab=VDD}
N 3960 1230 3960 1210 {lab=VDD}
C {devices/lab_pin.sym} 3960 1210 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3940 1380 0 0 {name=MRDN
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
N 3960 1380 4000 1380 {lab=VSS}
C {devices/lab_pin.sym} 4000 1380 0 1 {name=l102 lab=VSS}
N 3960 1410 3960 1430 {lab=VSS}
C {devices/lab_pin.sym} 3960 1430 0 1 {name=l103 lab=VSS}
N 3960 1290 3960 1350 {lab=RDATA}
N 3920 1260 3900 1260 {lab=SVB}
N 3920 1380 3900 1380 {lab=SVB}
N 3900 1260 3900 1380 {lab=SVB}
N 2460 1320 3900 1320 {lab=SVB}
N 3960 1320 4320 1320 {lab=RDATA}
C {devices/opin.sym} 4320 1320 0 0 {name=p104 lab=RDATA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1060 0 1 {name=MDMP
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
N 2780 1060 2740 1060 {lab=VDD}
C {devices/lab_pin.sym} 2740 1060 0 0 {name=l105 lab=VDD}
N 2780 1030 2780 1010 {lab=VDD}
C {devices/lab_pin.sym} 2780 1010 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1220 0 1 {name=MDMN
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
N 2780 1220 2740 1220 {lab=VSS}
C {devices/lab_pin.sym} 2740 1220 0 0 {name=l107 lab=VSS}
N 2780 1250 2780 1270 {lab=VSS}
C {devices/lab_pin.sym} 2780 1270 0 0 {name=l108 lab=VSS}
N 2780 1090 2780 1110 {lab=VDD}
C {devices/lab_pin.sym} 2780 1110 0 1 {name=l109 lab=VDD}
N 2780 1190 2780 1170 {lab=VSS}
C {devices/lab_pin.sym} 2780 1170 0 1 {name=l110 lab=VSS}
N 2820 1060 2840 1060 {lab=SM}
N 2820 1220 2840 1220 {lab=SM}
N 2840 1060 2840 1220 {lab=SM}
N 2940 770 2940 1140 {lab=SM}
N 2940 1140 2840 1140 {lab=SM}
C {sky130_fd_pr/pfet_01v8.sym} 3940 1560 0 0 {name=MRMP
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
N 3960 1560 4000 1560 {lab=VDD}
C {devices/lab_pin.sym} 4000 1560 0 1 {name=l111 lab=VDD}
N 3960 1530 3960 1510 {lab=VDD}
C {devices/lab_pin.sym} 3960 1510 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3940 1680 0 0 {name=MRMN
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
N 3960 1680 4000 1680 {lab=VSS}
C {devices/lab_pin.sym} 4000 1680 0 1 {name=l113 lab=VSS}
N 3960 1710 3960 1730 {lab=VSS}
C {devices/lab_pin.sym} 3960 1730 0 1 {name=l114 lab=VSS}
N 3960 1590 3960 1650 {lab=RMASK}
N 3920 1560 3900 1560 {lab=SMB}
N 3920 1680 3900 1680 {lab=SMB}
N 3900 1560 3900 1680 {lab=SMB}
N 3660 1620 3900 1620 {lab=SMB}
N 3960 1620 4320 1620 {lab=RMASK}
C {devices/opin.sym} 4320 1620 0 0 {name=p115 lab=RMASK}
N 1740 30 1740 130 {lab=BLV}
N 1740 130 1740 180 {lab=BLV}
N 1740 180 1740 270 {lab=BLV}
N 1740 270 1740 710 {lab=BLV}
N 2460 30 2460 70 {lab=BLVB}
N 2460 70 2460 180 {lab=BLVB}
N 2460 180 2460 270 {lab=BLVB}
N 2460 270 2460 730 {lab=BLVB}
N 2940 30 2940 130 {lab=BLM}
N 2940 130 2940 180 {lab=BLM}
N 2940 180 2940 270 {lab=BLM}
N 2940 270 2940 710 {lab=BLM}
N 3660 30 3660 70 {lab=BLMB}
N 3660 70 3660 180 {lab=BLMB}
N 3660 180 3660 270 {lab=BLMB}
N 3660 270 3660 730 {lab=BLMB}
N 2460 790 2460 1320 {lab=SVB}
N 3660 790 3660 1620 {lab=SMB}
C {devices/ipin.sym} 0 1720 0 0 {name=p116 lab=BLPB}
N 0 1720 60 1720 {lab=BLPB}
C {devices/lab_pin.sym} 60 1720 0 1 {name=l117 lab=BLPB}
C {devices/ipin.sym} 0 1760 0 0 {name=p118 lab=WE}
N 0 1760 60 1760 {lab=WE}
C {devices/lab_pin.sym} 60 1760 0 1 {name=l119 lab=WE}
C {devices/ipin.sym} 0 1800 0 0 {name=p120 lab=SAE}
N 0 1800 60 1800 {lab=SAE}
C {devices/lab_pin.sym} 60 1800 0 1 {name=l121 lab=SAE}
C {devices/iopin.sym} 0 1880 0 1 {name=p122 lab=VDD}
N 0 1880 60 1880 {lab=VDD}
C {devices/lab_pin.sym} 60 1880 0 1 {name=l123 lab=VDD}
C {devices/iopin.sym} 0 1920 0 1 {name=p124 lab=VSS}
N 0 1920 60 1920 {lab=VSS}
C {devices/lab_pin.sym} 60 1920 0 1 {name=l125 lab=VSS}
