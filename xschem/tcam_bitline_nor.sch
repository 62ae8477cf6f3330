v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/bitline.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -440 0 0 {name=MXWPB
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
N 700 -440 740 -440 {lab=VDD}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l1 lab=VDD}
N 700 -470 700 -490 {lab=VDD}
C {devices/lab_pin.sym} 700 -490 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 -360 0 0 {name=MXWPA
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
N 700 -360 740 -360 {lab=VDD}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 -240 0 0 {name=MXWNA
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
N 700 -240 740 -240 {lab=VSS}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l4 lab=VSS}
N 700 -210 700 -190 {lab=VSS}
C {devices/lab_pin.sym} 700 -190 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -240 0 0 {name=MXWNB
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
N 940 -240 980 -240 {lab=VSS}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l6 lab=VSS}
N 940 -210 940 -190 {lab=VSS}
C {devices/lab_pin.sym} 940 -190 0 1 {name=l7 lab=VSS}
N 700 -330 700 -270 {lab=XW}
N 940 -270 940 -300 {lab=XW}
N 940 -300 700 -300 {lab=XW}
N 700 -410 700 -390 {lab=P1}
C {devices/lab_wire.sym} 700 -400 0 0 {name=l8 lab=P1}
N 660 -360 640 -360 {lab=WDATA}
N 660 -240 640 -240 {lab=WDATA}
N 640 -360 640 -240 {lab=WDATA}
N 660 -440 600 -440 {lab=WMASK}
N 600 -440 600 -540 {lab=WMASK}
N 600 -540 860 -540 {lab=WMASK}
N 860 -540 860 -240 {lab=WMASK}
N 860 -240 900 -240 {lab=WMASK}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -360 0 0 {name=MXNP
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
N 1300 -360 1340 -360 {lab=VDD}
C {devices/lab_pin.sym} 1340 -360 0 1 {name=l9 lab=VDD}
N 1300 -390 1300 -410 {lab=VDD}
C {devices/lab_pin.sym} 1300 -410 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -240 0 0 {name=MXNN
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
N 1300 -240 1340 -240 {lab=VSS}
C {devices/lab_pin.sym} 1340 -240 0 1 {name=l11 lab=VSS}
N 1300 -210 1300 -190 {lab=VSS}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l12 lab=VSS}
N 1300 -330 1300 -270 {lab=XN}
N 1260 -360 1240 -360 {lab=XW}
N 1260 -240 1240 -240 {lab=XW}
N 1240 -360 1240 -240 {lab=XW}
C {sky130_fd_pr/pfet_01v8.sym} 280 140 0 0 {name=MWMP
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
N 300 140 340 140 {lab=VDD}
C {devices/lab_pin.sym} 340 140 0 1 {name=l13 lab=VDD}
N 300 110 300 90 {lab=VDD}
C {devices/lab_pin.sym} 300 90 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 260 0 0 {name=MWMN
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
N 300 260 340 260 {lab=VSS}
C {devices/lab_pin.sym} 340 260 0 1 {name=l15 lab=VSS}
N 300 290 300 310 {lab=VSS}
C {devices/lab_pin.sym} 300 310 0 1 {name=l16 lab=VSS}
N 300 170 300 230 {lab=WMB}
N 260 140 240 140 {lab=WMASK}
N 260 260 240 260 {lab=WMASK}
N 240 140 240 260 {lab=WMASK}
C {sky130_fd_pr/pfet_01v8.sym} 680 140 0 0 {name=MYBPA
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
N 700 140 740 140 {lab=VDD}
C {devices/lab_pin.sym} 740 140 0 1 {name=l17 lab=VDD}
N 700 110 700 90 {lab=VDD}
C {devices/lab_pin.sym} 700 90 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 920 140 0 0 {name=MYBPB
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
N 940 140 980 140 {lab=VDD}
C {devices/lab_pin.sym} 980 140 0 1 {name=l19 lab=VDD}
N 940 110 940 90 {lab=VDD}
C {devices/lab_pin.sym} 940 90 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=MYBNA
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
N 700 260 740 260 {lab=VSS}
C {devices/lab_pin.sym} 740 260 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 360 0 0 {name=MYBNB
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
N 700 360 740 360 {lab=VSS}
C {devices/lab_pin.sym} 740 360 0 1 {name=l22 lab=VSS}
N 700 390 700 410 {lab=VSS}
C {devices/lab_pin.sym} 700 410 0 1 {name=l23 lab=VSS}
N 700 170 700 230 {lab=YB}
N 940 170 940 200 {lab=YB}
N 940 200 700 200 {lab=YB}
N 700 290 700 330 {lab=N1}
C {devices/lab_wire.sym} 700 310 0 0 {name=l24 lab=N1}
N 660 140 640 140 {lab=WDATA}
N 660 260 640 260 {lab=WDATA}
N 640 140 640 260 {lab=WDATA}
N 660 360 600 360 {lab=WMB}
N 600 360 600 440 {lab=WMB}
N 600 440 860 440 {lab=WMB}
N 860 440 860 140 {lab=WMB}
N 860 140 900 140 {lab=WMB}
C {sky130_fd_pr/pfet_01v8.sym} 1280 140 0 0 {name=MYWP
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
N 1300 140 1340 140 {lab=VDD}
C {devices/lab_pin.sym} 1340 140 0 1 {name=l25 lab=VDD}
N 1300 110 1300 90 {lab=VDD}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=MYWN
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
N 1300 260 1340 260 {lab=VSS}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l27 lab=VSS}
N 1300 290 1300 310 {lab=VSS}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l28 lab=VSS}
N 1300 170 1300 230 {lab=YW}
N 1260 140 1240 140 {lab=YB}
N 1260 260 1240 260 {lab=YB}
N 1240 140 1240 260 {lab=YB}
C {devices/ipin.sym} 0 -50 0 0 {name=p29 lab=WDATA}
N 0 -50 640 -50 {lab=WDATA}
N 640 -240 640 140 {lab=WDATA}
C {devices/ipin.sym} 0 -440 0 0 {name=p30 lab=WMASK}
N 0 -440 120 -440 {lab=WMASK}
N 120 -440 600 -440 {lab=WMASK}
N 120 -440 120 200 {lab=WMASK}
N 120 200 240 200 {lab=WMASK}
N 300 200 420 200 {lab=WMB}
N 420 200 420 360 {lab=WMB}
N 420 360 600 360 {lab=WMB}
C {devices/lab_wire.sym} 360 200 0 0 {name=l31 lab=WMB}
N 940 -300 1240 -300 {lab=XW}
C {devices/lab_wire.sym} 1180 -300 0 0 {name=l32 lab=XW}
N 1300 -300 1400 -300 {lab=XN}
C {devices/lab_wire.sym} 1350 -300 0 0 {name=l33 lab=XN}
N 940 200 1240 200 {lab=YB}
C {devices/lab_wire.sym} 1180 200 0 0 {name=l34 lab=YB}
N 1300 200 1450 200 {lab=YW}
C {devices/lab_wire.sym} 1350 200 0 0 {name=l35 lab=YW}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=MPBLX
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
C {devices/lab_pin.sym} 1780 0 0 1 {name=l36 lab=VDD}
N 1740 -30 1740 -50 {lab=VDD}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2480 0 0 1 {name=MPBLXB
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
C {devices/lab_pin.sym} 2420 0 0 0 {name=l38 lab=VDD}
N 2460 -30 2460 -50 {lab=VDD}
C {devices/lab_pin.sym} 2460 -50 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 100 0 0 {name=MEBLX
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
C {devices/lab_pin.sym} 2140 100 0 1 {name=l40 lab=VDD}
N 2100 70 2460 70 {lab=BLXB}
N 2100 130 1740 130 {lab=BLX}
N 1700 0 1680 0 {lab=BLPB}
N 1680 0 1680 -100 {lab=BLPB}
N 1680 -100 2040 -100 {lab=BLPB}
N 2040 -100 2520 -100 {lab=BLPB}
N 2520 -100 2520 0 {lab=BLPB}
N 2520 0 2500 0 {lab=BLPB}
N 2060 100 2040 100 {lab=BLPB}
N 2040 100 2040 -100 {lab=BLPB}
N 1680 -100 1640 -100 {lab=BLPB}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l41 lab=BLPB}
N 1740 180 1640 180 {lab=BLX}
C {devices/iopin.sym} 1640 180 0 1 {name=p42 lab=BLX}
N 2460 180 2560 180 {lab=BLXB}
C {devices/iopin.sym} 2560 180 0 0 {name=p43 lab=BLXB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 1 {name=MWBLX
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
C {devices/lab_pin.sym} 1860 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 1 {name=MDBLX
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
C {devices/lab_pin.sym} 1860 400 0 0 {name=l45 lab=VSS}
N 1900 430 1900 450 {lab=VSS}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l46 lab=VSS}
N 1900 270 1740 270 {lab=BLX}
N 1900 330 1900 370 {lab=A2}
C {devices/lab_wire.sym} 1900 350 0 0 {name=l47 lab=A2}
N 1940 400 1960 400 {lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 2280 300 0 0 {name=MWBLXB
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
C {devices/lab_pin.sym} 2340 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=MDBLXB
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
C {devices/lab_pin.sym} 2340 400 0 1 {name=l49 lab=VSS}
N 2300 430 2300 450 {lab=VSS}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l50 lab=VSS}
N 2300 270 2460 270 {lab=BLXB}
N 2300 330 2300 370 {lab=A1}
C {devices/lab_wire.sym} 2300 350 0 0 {name=l51 lab=A1}
N 2260 400 2240 400 {lab=XW}
N 1940 300 2100 300 {lab=WE}
N 2100 300 2260 300 {lab=WE}
N 2100 300 2100 340 {lab=WE}
C {devices/lab_pin.sym} 2100 340 3 0 {name=l52 lab=WE}
C {sky130_fd_pr/pfet_01v8.sym} 1980 720 0 1 {name=MSXPA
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
C {devices/lab_pin.sym} 1920 720 0 0 {name=l53 lab=VDD}
N 1960 690 1960 670 {lab=VDD}
C {devices/lab_pin.sym} 1960 670 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 840 0 1 {name=MSXNA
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
C {devices/lab_pin.sym} 1920 840 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 960 0 1 {name=MSXTA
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
C {devices/lab_pin.sym} 1920 960 0 0 {name=l56 lab=VSS}
N 1960 990 1960 1010 {lab=VSS}
C {devices/lab_pin.sym} 1960 1010 0 0 {name=l57 lab=VSS}
N 1960 750 1960 770 {lab=SX}
N 1960 770 1960 810 {lab=SX}
N 2000 720 2040 720 {lab=SXB}
N 2040 720 2040 790 {lab=SXB}
N 2040 790 2040 840 {lab=SXB}
N 2040 840 2000 840 {lab=SXB}
N 1960 870 1960 930 {lab=SXTA}
C {devices/lab_wire.sym} 1960 900 0 0 {name=l58 lab=SXTA}
C {sky130_fd_pr/pfet_01v8.sym} 1720 740 0 0 {name=MSXA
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
C {devices/lab_pin.sym} 1780 740 0 1 {name=l59 lab=VDD}
N 1740 770 1960 770 {lab=SX}
C {devices/lab_wire.sym} 1850 770 0 0 {name=l60 lab=SX}
N 1700 740 1660 740 {lab=SAE}
C {devices/lab_pin.sym} 1660 740 0 0 {name=l61 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 2220 720 0 0 {name=MSXPB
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
C {devices/lab_pin.sym} 2280 720 0 1 {name=l62 lab=VDD}
N 2240 690 2240 670 {lab=VDD}
C {devices/lab_pin.sym} 2240 670 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2220 840 0 0 {name=MSXNB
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
C {devices/lab_pin.sym} 2280 840 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2220 960 0 0 {name=MSXTB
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
C {devices/lab_pin.sym} 2280 960 0 1 {name=l65 lab=VSS}
N 2240 990 2240 1010 {lab=VSS}
C {devices/lab_pin.sym} 2240 1010 0 1 {name=l66 lab=VSS}
N 2240 750 2240 790 {lab=SXB}
N 2240 790 2240 810 {lab=SXB}
N 2200 720 2160 720 {lab=SX}
N 2160 720 2160 770 {lab=SX}
N 2160 770 2160 840 {lab=SX}
N 2160 840 2200 840 {lab=SX}
N 2240 870 2240 930 {lab=SXTB}
C {devices/lab_wire.sym} 2240 900 0 0 {name=l67 lab=SXTB}
C {sky130_fd_pr/pfet_01v8.sym} 2480 760 0 1 {name=MSXB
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
C {devices/lab_pin.sym} 2420 760 0 0 {name=l68 lab=VDD}
N 2460 790 2240 790 {lab=SXB}
C {devices/lab_wire.sym} 2350 790 0 0 {name=l69 lab=SXB}
N 2500 760 2540 760 {lab=SAE}
C {devices/lab_pin.sym} 2540 760 0 1 {name=l70 lab=SAE}
N 2000 960 2100 960 {lab=SAE}
N 2100 960 2200 960 {lab=SAE}
N 1960 770 2160 770 {lab=SX}
N 2240 790 2040 790 {lab=SXB}
N 2100 960 2100 1000 {lab=SAE}
C {devices/lab_pin.sym} 2100 1000 3 0 {name=l71 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 2920 0 0 0 {name=MPBLY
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
C {devices/lab_pin.sym} 2980 0 0 1 {name=l72 lab=VDD}
N 2940 -30 2940 -50 {lab=VDD}
C {devices/lab_pin.sym} 2940 -50 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3680 0 0 1 {name=MPBLYB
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
C {devices/lab_pin.sym} 3620 0 0 0 {name=l74 lab=VDD}
N 3660 -30 3660 -50 {lab=VDD}
C {devices/lab_pin.sym} 3660 -50 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3280 100 0 0 {name=MEBLY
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
C {devices/lab_pin.sym} 3340 100 0 1 {name=l76 lab=VDD}
N 3300 70 3660 70 {lab=BLYB}
N 3300 130 2940 130 {lab=BLY}
N 2900 0 2880 0 {lab=BLPB}
N 2880 0 2880 -100 {lab=BLPB}
N 2880 -100 3240 -100 {lab=BLPB}
N 3240 -100 3720 -100 {lab=BLPB}
N 3720 -100 3720 0 {lab=BLPB}
N 3720 0 3700 0 {lab=BLPB}
N 3260 100 3240 100 {lab=BLPB}
N 3240 100 3240 -100 {lab=BLPB}
N 2880 -100 2840 -100 {lab=BLPB}
C {devices/lab_pin.sym} 2840 -100 0 0 {name=l77 lab=BLPB}
N 2940 180 2840 180 {lab=BLY}
C {devices/iopin.sym} 2840 180 0 1 {name=p78 lab=BLY}
N 3660 180 3760 180 {lab=BLYB}
C {devices/iopin.sym} 3760 180 0 0 {name=p79 lab=BLYB}
C {sky130_fd_pr/nfet_01v8.sym} 3120 300 0 1 {name=MWBLY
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
C {devices/lab_pin.sym} 3060 300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3120 400 0 1 {name=MDBLY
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
C {devices/lab_pin.sym} 3060 400 0 0 {name=l81 lab=VSS}
N 3100 430 3100 450 {lab=VSS}
C {devices/lab_pin.sym} 3100 450 0 0 {name=l82 lab=VSS}
N 3100 270 2940 270 {lab=BLY}
N 3100 330 3100 370 {lab=A3}
C {devices/lab_wire.sym} 3100 350 0 0 {name=l83 lab=A3}
N 3140 400 3160 400 {lab=YB}
C {sky130_fd_pr/nfet_01v8.sym} 3480 300 0 0 {name=MWBLYB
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
C {devices/lab_pin.sym} 3540 300 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3480 400 0 0 {name=MDBLYB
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
C {devices/lab_pin.sym} 3540 400 0 1 {name=l85 lab=VSS}
N 3500 430 3500 450 {lab=VSS}
C {devices/lab_pin.sym} 3500 450 0 1 {name=l86 lab=VSS}
N 3500 270 3660 270 {lab=BLYB}
N 3500 330 3500 370 {lab=A4}
C {devices/lab_wire.sym} 3500 350 0 0 {name=l87 lab=A4}
N 3460 400 3440 400 {lab=YW}
N 3140 300 3300 300 {lab=WE}
N 3300 300 3460 300 {lab=WE}
N 3300 300 3300 340 {lab=WE}
C {devices/lab_pin.sym} 3300 340 3 0 {name=l88 lab=WE}
C {sky130_fd_pr/pfet_01v8.sym} 3180 720 0 1 {name=MSYPA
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
C {devices/lab_pin.sym} 3120 720 0 0 {name=l89 lab=VDD}
N 3160 690 3160 670 {lab=VDD}
C {devices/lab_pin.sym} 3160 670 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3180 840 0 1 {name=MSYNA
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
C {devices/lab_pin.sym} 3120 840 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3180 960 0 1 {name=MSYTA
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
C {devices/lab_pin.sym} 3120 960 0 0 {name=l92 lab=VSS}
N 3160 990 3160 1010 {lab=VSS}
C {devices/lab_pin.sym} 3160 1010 0 0 {name=l93 lab=VSS}
N 3160 750 3160 770 {lab=SY}
N 3160 770 3160 810 {lab=SY}
N 3200 720 3240 720 {lab=SYB}
N 3240 720 3240 790 {lab=SYB}
N 3240 790 3240 840 {lab=SYB}
N 3240 840 3200 840 {lab=SYB}
N 3160 870 3160 930 {lab=SYTA}
C {devices/lab_wire.sym} 3160 900 0 0 {name=l94 lab=SYTA}
C {sky130_fd_pr/pfet_01v8.sym} 2920 740 0 0 {name=MSYA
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
C {devices/lab_pin.sym} 2980 740 0 1 {name=l95 lab=VDD}
N 2940 770 3160 770 {lab=SY}
C {devices/lab_wire.sym} 3050 770 0 0 {name=l96 lab=SY}
N 2900 740 2860 740 {lab=SAE}
C {devices/lab_pin.sym} 2860 740 0 0 {name=l97 lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 3420 720 0 0 {name=MSYPB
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
C {devices/lab_pin.sym} 3480 720 0 1 {name=l98 lab=VDD}
N 3440 690 3440 670 {lab=VDD}
C {devices/lab_pin.sym} 3440 670 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3420 840 0 0 {name=MSYNB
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
C {devices/lab_pin.sym} 3480 840 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3420 960 0 0 {name=MSYTB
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
C {devices/lab_pin.sym} 3480 960 0 1 {name=l101 lab=VSS}
N 3440 990 3440 1010 {lab=VSS}
C {devices/lab_pin.sym} 3440 1010 0 1 {name=l102 lab=VSS}
N 3440 750 3440 790 {lab=SYB}
N 3440 790 3440 810 {lab=SYB}
N 3400 720 3360 720 {lab=SY}
N 3360 720 3360 770 {lab=SY}
N 3360 770 3360 840 {lab=SY}
N 3360 840 3400 840 {lab=SY}
N 3440 870 3440 930 {lab=SYTB}
C {devices/lab_wire.sym} 3440 900 0 0 {name=l103 lab=SYTB}
C {sky130_fd_pr/pfet_01v8.sym} 3680 760 0 1 {name=MSYB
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
C {devices/lab_pin.sym} 3620 760 0 0 {name=l104 lab=VDD}
N 3660 790 3440 790 {lab=SYB}
C {devices/lab_wire.sym} 3550 790 0 0 {name=l105 lab=SYB}
N 3700 760 3740 760 {lab=SAE}
C {devices/lab_pin.sym} 3740 760 0 1 {name=l106 lab=SAE}
N 3200 960 3300 960 {lab=SAE}
N 3300 960 3400 960 {lab=SAE}
N 3160 770 3360 770 {lab=SY}
N 3440 790 3240 790 {lab=SYB}
N 3300 960 3300 1000 {lab=SAE}
C {devices/lab_pin.sym} 3300 1000 3 0 {name=l107 lab=SAE}
N 1400 -300 1400 500 {lab=XN}
N 1400 500 1960 500 {lab=XN}
N 1960 500 1960 400 {lab=XN}
N 1060 -300 1060 530 {lab=XW}
N 1060 530 2240 530 {lab=XW}
N 2240 530 2240 400 {lab=XW}
N 1100 200 1100 560 {lab=YB}
N 1100 560 3160 560 {lab=YB}
N 3160 560 3160 400 {lab=YB}
N 1450 200 1450 590 {lab=YW}
N 1450 590 3440 590 {lab=YW}
N 3440 590 3440 400 {lab=YW}
C {sky130_fd_pr/pfet_01v8.sym} 3940 1160 0 0 {name=MRDP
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
N 3960 1160 4000 1160 {lab=VDD}
C {devices/lab_pin.sym} 4000 1160 0 1 {name=l108 lab=VDD}
N 3960 1130 3960 1110 {lab=VDD}
C {devices/lab_pin.sym} 3960 1110 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3940 1280 0 0 {name=MRDN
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
N 3960 1280 4000 1280 {lab=VSS}
C {devices/lab_pin.sym} 4000 1280 0 1 {name=l110 lab=VSS}
N 3960 1310 3960 1330 {lab=VSS}
C {devices/lab_pin.sym} 3960 1330 0 1 {name=l111 lab=VSS}
N 3960 1190 3960 1250 {lab=RDATA}
N 3920 1160 3900 1160 {lab=SYB}
N 3920 1280 3900 1280 {lab=SYB}
N 3900 1160 3900 1280 {lab=SYB}
C {sky130_fd_pr/pfet_01v8.sym} 3940 1500 0 0 {name=MERPB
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
N 3960 1500 4000 1500 {lab=VDD}
C {devices/lab_pin.sym} 4000 1500 0 1 {name=l112 lab=VDD}
N 3960 1470 3960 1450 {lab=VDD}
C {devices/lab_pin.sym} 3960 1450 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3940 1580 0 0 {name=MERPA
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
N 3960 1580 4000 1580 {lab=VDD}
C {devices/lab_pin.sym} 4000 1580 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3940 1700 0 0 {name=MERNA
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
N 3960 1700 4000 1700 {lab=VSS}
C {devices/lab_pin.sym} 4000 1700 0 1 {name=l115 lab=VSS}
N 3960 1730 3960 1750 {lab=VSS}
C {devices/lab_pin.sym} 3960 1750 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4180 1700 0 0 {name=MERNB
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
N 4200 1700 4240 1700 {lab=VSS}
C {devices/lab_pin.sym} 4240 1700 0 1 {name=l117 lab=VSS}
N 4200 1730 4200 1750 {lab=VSS}
C {devices/lab_pin.sym} 4200 1750 0 1 {name=l118 lab=VSS}
N 3960 1610 3960 1670 {lab=ERROR}
N 4200 1670 4200 1640 {lab=ERROR}
N 4200 1640 3960 1640 {lab=ERROR}
N 3960 1530 3960 1550 {lab=P3}
C {devices/lab_wire.sym} 3960 1540 0 0 {name=l119 lab=P3}
N 3920 1580 3900 1580 {lab=SYB}
N 3920 1700 3900 1700 {lab=SYB}
N 3900 1580 3900 1700 {lab=SYB}
N 3920 1500 3860 1500 {lab=SXB}
N 3860 1500 3860 1400 {lab=SXB}
N 3860 1400 4120 1400 {lab=SXB}
N 4120 1400 4120 1700 {lab=SXB}
N 4120 1700 4160 1700 {lab=SXB}
C {sky130_fd_pr/pfet_01v8.sym} 3940 1920 0 0 {name=MRMPB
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
N 3960 1920 4000 1920 {lab=VDD}
C {devices/lab_pin.sym} 4000 1920 0 1 {name=l120 lab=VDD}
N 3960 1890 3960 1870 {lab=VDD}
C {devices/lab_pin.sym} 3960 1870 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3940 2000 0 0 {name=MRMPA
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
N 3960 2000 4000 2000 {lab=VDD}
C {devices/lab_pin.sym} 4000 2000 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3940 2120 0 0 {name=MRMNA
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
N 3960 2120 4000 2120 {lab=VSS}
C {devices/lab_pin.sym} 4000 2120 0 1 {name=l123 lab=VSS}
N 3960 2150 3960 2170 {lab=VSS}
C {devices/lab_pin.sym} 3960 2170 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4180 2120 0 0 {name=MRMNB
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
N 4200 2120 4240 2120 {lab=VSS}
C {devices/lab_pin.sym} 4240 2120 0 1 {name=l125 lab=VSS}
N 4200 2150 4200 2170 {lab=VSS}
C {devices/lab_pin.sym} 4200 2170 0 1 {name=l126 lab=VSS}
N 3960 2030 3960 2090 {lab=RMASK}
N 4200 2090 4200 2060 {lab=RMASK}
N 4200 2060 3960 2060 {lab=RMASK}
N 3960 1950 3960 1970 {lab=P2}
C {devices/lab_wire.sym} 3960 1960 0 0 {name=l127 lab=P2}
N 3920 2000 3900 2000 {lab=SY}
N 3920 2120 3900 2120 {lab=SY}
N 3900 2000 3900 2120 {lab=SY}
N 3920 1920 3860 1920 {lab=SX}
N 3860 1920 3860 1820 {lab=SX}
N 3860 1820 4120 1820 {lab=SX}
N 4120 1820 4120 2120 {lab=SX}
N 4120 2120 4160 2120 {lab=SX}
N 3660 1220 3900 1220 {lab=SYB}
N 3660 1640 3900 1640 {lab=SYB}
N 2460 1500 3860 1500 {lab=SXB}
N 2940 2060 3900 2060 {lab=SY}
N 1740 1920 3860 1920 {lab=SX}
N 3960 1220 4320 1220 {lab=RDATA}
C {devices/opin.sym} 4320 1220 0 0 {name=p128 lab=RDATA}
N 4200 1640 4320 1640 {lab=ERROR}
C {devices/opin.sym} 4320 1640 0 0 {name=p129 lab=ERROR}
N 4200 2060 4320 2060 {lab=RMASK}
C {devices/opin.sym} 4320 2060 0 0 {name=p130 lab=RMASK}
N 1740 30 1740 130 {lab=BLX}
N 1740 130 1740 180 {lab=BLX}
N 1740 180 1740 270 {lab=BLX}
N 1740 270 1740 710 {lab=BLX}
N 2460 30 2460 70 {lab=BLXB}
N 2460 70 2460 180 {lab=BLXB}
N 2460 180 2460 270 {lab=BLXB}
N 2460 270 2460 730 {lab=BLXB}
N 2940 30 2940 130 {lab=BLY}
N 2940 130 2940 180 {lab=BLY}
N 2940 180 2940 270 {lab=BLY}
N 2940 270 2940 710 {lab=BLY}
N 3660 30 3660 70 {lab=BLYB}
N 3660 70 3660 180 {lab=BLYB}
N 3660 180 3660 270 {lab=BLYB}
N 3660 270 3660 730 {lab=BLYB}
N 1740 770 1740 1920 {lab=SX}
N 2460 790 2460 1500 {lab=SXB}
N 2940 770 2940 2060 {lab=SY}
N 3660 790 3660 1220 {lab=SYB}
N 3660 1220 3660 1640 {lab=SYB}
C {devices/ipin.sym} 0 1720 0 0 {name=p131 lab=BLPB}
N 0 1720 60 1720 {lab=BLPB}
C {devices/lab_pin.sym} 60 1720 0 1 {name=l132 lab=BLPB}
C {devices/ipin.sym} 0 1760 0 0 {name=p133 lab=WE}
N 0 1760 60 1760 {lab=WE}
C {devices/lab_pin.sym} 60 1760 0 1 {name=l134 lab=WE}
C {devices/ipin.sym} 0 1800 0 0 {name=p135 lab=SAE}
N 0 1800 60 1800 {lab=SAE}
C {devices/lab_pin.sym} 60 1800 0 1 {name=l136 lab=SAE}
C {devices/iopin.sym} 0 1880 0 1 {name=p137 lab=VDD}
N 0 1880 60 1880 {lab=VDD}
C {devices/lab_pin.sym} 60 1880 0 1 {name=l138 lab=VDD}
C {devices/iopin.sym} 0 1920 0 1 {name=p139 lab=VSS}
N 0 1920 60 1920 {lab=VSS}
C {devices/lab_pin.sym} 60 1920 0 1 {name=l140 lab=VSS}
