v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/sl_driver.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 140 0 0 {name=MKP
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
N 240 140 280 140 {lab=VDD}
C {devices/lab_pin.sym} 280 140 0 1 {name=l1 lab=VDD}
N 240 110 240 90 {lab=VDD}
C {devices/lab_pin.sym} 240 90 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=MKN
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
N 240 260 280 260 {lab=VSS}
C {devices/lab_pin.sym} 280 260 0 1 {name=l3 lab=VSS}
N 240 290 240 310 {lab=VSS}
C {devices/lab_pin.sym} 240 310 0 1 {name=l4 lab=VSS}
N 240 170 240 230 {lab=KB}
N 200 140 180 140 {lab=KEY}
N 200 260 180 260 {lab=KEY}
N 180 140 180 260 {lab=KEY}
N 0 200 180 200 {lab=KEY}
C {sky130_fd_pr/pfet_01v8.sym} 680 140 0 0 {name=MAPA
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
N 700 140 740 140 {lab=VDD}
C {devices/lab_pin.sym} 740 140 0 1 {name=l5 lab=VDD}
N 700 110 700 90 {lab=VDD}
C {devices/lab_pin.sym} 700 90 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 920 140 0 0 {name=MAPB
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
C {devices/lab_pin.sym} 980 140 0 1 {name=l7 lab=VDD}
N 940 110 940 90 {lab=VDD}
C {devices/lab_pin.sym} 940 90 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=MANA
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
C {devices/lab_pin.sym} 740 260 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 360 0 0 {name=MANB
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
C {devices/lab_pin.sym} 740 360 0 1 {name=l10 lab=VSS}
N 700 390 700 410 {lab=VSS}
C {devices/lab_pin.sym} 700 410 0 1 {name=l11 lab=VSS}
N 700 170 700 230 {lab=SLN}
N 940 170 940 200 {lab=SLN}
N 940 200 700 200 {lab=SLN}
N 700 290 700 330 {lab=N1}
C {devices/lab_wire.sym} 700 310 0 0 {name=l12 lab=N1}
N 660 140 640 140 {lab=EN}
N 660 260 640 260 {lab=EN}
N 640 140 640 260 {lab=EN}
N 660 360 600 360 {lab=KEY}
N 600 360 600 440 {lab=KEY}
N 600 440 860 440 {lab=KEY}
N 860 440 860 140 {lab=KEY}
N 860 140 900 140 {lab=KEY}
N 100 200 100 360 {lab=KEY}
N 100 360 600 360 {lab=KEY}
C {sky130_fd_pr/pfet_01v8.sym} 1140 140 0 0 {name=MSLP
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
N 1160 140 1200 140 {lab=VDD}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l13 lab=VDD}
N 1160 110 1160 90 {lab=VDD}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 260 0 0 {name=MSLN
L=0.15
W=1.68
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
N 1160 260 1200 260 {lab=VSS}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l15 lab=VSS}
N 1160 290 1160 310 {lab=VSS}
C {devices/lab_pin.sym} 1160 310 0 1 {name=l16 lab=VSS}
N 1160 170 1160 230 {lab=SL}
N 1120 140 1100 140 {lab=SLN}
N 1120 260 1100 260 {lab=SLN}
N 1100 140 1100 260 {lab=SLN}
N 940 200 1100 200 {lab=SLN}
C {devices/lab_wire.sym} 1060 200 0 0 {name=l17 lab=SLN}
N 1160 200 1280 200 {lab=SL}
C {sky130_fd_pr/pfet_01v8.sym} 680 640 0 0 {name=MBPA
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
N 700 640 740 640 {lab=VDD}
C {devices/lab_pin.sym} 740 640 0 1 {name=l18 lab=VDD}
N 700 610 700 590 {lab=VDD}
C {devices/lab_pin.sym} 700 590 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 920 640 0 0 {name=MBPB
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
N 940 640 980 640 {lab=VDD}
C {devices/lab_pin.sym} 980 640 0 1 {name=l20 lab=VDD}
N 940 610 940 590 {lab=VDD}
C {devices/lab_pin.sym} 940 590 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 760 0 0 {name=MBNA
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
N 700 760 740 760 {lab=VSS}
C {devices/lab_pin.sym} 740 760 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 860 0 0 {name=MBNB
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
N 700 860 740 860 {lab=VSS}
C {devices/lab_pin.sym} 740 860 0 1 {name=l23 lab=VSS}
N 700 890 700 910 {lab=VSS}
C {devices/lab_pin.sym} 700 910 0 1 {name=l24 lab=VSS}
N 700 670 700 730 {lab=SLBN}
N 940 670 940 700 {lab=SLBN}
N 940 700 700 700 {lab=SLBN}
N 700 790 700 830 {lab=N2}
C {devices/lab_wire.sym} 700 810 0 0 {name=l25 lab=N2}
N 660 640 640 640 {lab=EN}
N 660 760 640 760 {lab=EN}
N 640 640 640 760 {lab=EN}
N 660 860 600 860 {lab=KB}
N 600 860 600 940 {lab=KB}
N 600 940 860 940 {lab=KB}
N 860 940 860 640 {lab=KB}
N 860 640 900 640 {lab=KB}
N 240 200 360 200 {lab=KB}
N 360 200 360 860 {lab=KB}
N 360 860 600 860 {lab=KB}
C {devices/lab_wire.sym} 360 200 0 0 {name=l26 lab=KB}
C {sky130_fd_pr/pfet_01v8.sym} 1140 640 0 0 {name=MSLBP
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
N 1160 640 1200 640 {lab=VDD}
C {devices/lab_pin.sym} 1200 640 0 1 {name=l27 lab=VDD}
N 1160 610 1160 590 {lab=VDD}
C {devices/lab_pin.sym} 1160 590 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 760 0 0 {name=MSLBN
L=0.15
W=1.68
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
N 1160 760 1200 760 {lab=VSS}
C {devices/lab_pin.sym} 1200 760 0 1 {name=l29 lab=VSS}
N 1160 790 1160 810 {lab=VSS}
C {devices/lab_pin.sym} 1160 810 0 1 {name=l30 lab=VSS}
N 1160 670 1160 730 {lab=SLB}
N 1120 640 1100 640 {lab=SLBN}
N 1120 760 1100 760 {lab=SLBN}
N 1100 640 1100 760 {lab=SLBN}
N 940 700 1100 700 {lab=SLBN}
C {devices/lab_wire.sym} 1060 700 0 0 {name=l31 lab=SLBN}
N 1160 700 1280 700 {lab=SLB}
N 640 200 580 200 {lab=EN}
N 580 200 580 700 {lab=EN}
N 580 700 640 700 {lab=EN}
N 0 450 580 450 {lab=EN}
C {devices/ipin.sym} 0 200 0 0 {name=p32 lab=KEY}
C {devices/ipin.sym} 0 450 0 0 {name=p33 lab=EN}
C {devices/opin.sym} 1280 200 0 0 {name=p34 lab=SL}
C {devices/opin.sym} 1280 700 0 0 {name=p35 lab=SLB}
C {devices/iopin.sym} 0 1000 0 1 {name=p36 lab=VDD}
N 0 1000 60 1000 {lab=VDD}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l37 lab=VDD}
C {devices/iopin.sym} 0 1040 0 1 {name=p38 lab=VSS}
N 0 1040 60 1040 {lab=VSS}
C {devices/lab_pin.sym} 60 1040 0 1 {name=l39 lab=VSS}
