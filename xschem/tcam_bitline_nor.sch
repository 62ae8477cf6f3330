v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/bitline.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
T {precharge} 140 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MPBLX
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
N 180 220 140 220 {lab=BLPB}
C {devices/lab_pin.sym} 140 220 0 1 {name=l1 lab=BLPB}
N 220 220 260 220 {lab=VDD}
C {devices/lab_pin.sym} 260 220 0 0 {name=l2 lab=VDD}
N 220 250 220 290 {lab=BLX}
C {devices/lab_pin.sym} 220 290 0 0 {name=l3 lab=BLX}
N 220 190 220 150 {lab=VDD}
C {devices/lab_pin.sym} 220 150 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=MEBLX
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
N 180 380 140 380 {lab=BLPB}
C {devices/lab_pin.sym} 140 380 0 1 {name=l5 lab=BLPB}
N 220 380 260 380 {lab=VDD}
C {devices/lab_pin.sym} 260 380 0 0 {name=l6 lab=VDD}
N 220 410 220 450 {lab=BLX}
C {devices/lab_pin.sym} 220 450 0 0 {name=l7 lab=BLX}
N 220 350 220 310 {lab=BLXB}
C {devices/lab_pin.sym} 220 310 0 0 {name=l8 lab=BLXB}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=MPBLXB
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
N 180 540 140 540 {lab=BLPB}
C {devices/lab_pin.sym} 140 540 0 1 {name=l9 lab=BLPB}
N 220 540 260 540 {lab=VDD}
C {devices/lab_pin.sym} 260 540 0 0 {name=l10 lab=VDD}
N 220 570 220 610 {lab=BLXB}
C {devices/lab_pin.sym} 220 610 0 0 {name=l11 lab=BLXB}
N 220 510 220 470 {lab=VDD}
C {devices/lab_pin.sym} 220 470 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPBLY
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
N 180 700 140 700 {lab=BLPB}
C {devices/lab_pin.sym} 140 700 0 1 {name=l13 lab=BLPB}
N 220 700 260 700 {lab=VDD}
C {devices/lab_pin.sym} 260 700 0 0 {name=l14 lab=VDD}
N 220 730 220 770 {lab=BLY}
C {devices/lab_pin.sym} 220 770 0 0 {name=l15 lab=BLY}
N 220 670 220 630 {lab=VDD}
C {devices/lab_pin.sym} 220 630 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=MEBLY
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
N 180 860 140 860 {lab=BLPB}
C {devices/lab_pin.sym} 140 860 0 1 {name=l17 lab=BLPB}
N 220 860 260 860 {lab=VDD}
C {devices/lab_pin.sym} 260 860 0 0 {name=l18 lab=VDD}
N 220 890 220 930 {lab=BLY}
C {devices/lab_pin.sym} 220 930 0 0 {name=l19 lab=BLY}
N 220 830 220 790 {lab=BLYB}
C {devices/lab_pin.sym} 220 790 0 0 {name=l20 lab=BLYB}
C {sky130_fd_pr/pfet_01v8.sym} 200 1020 0 0 {name=MPBLYB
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
N 180 1020 140 1020 {lab=BLPB}
C {devices/lab_pin.sym} 140 1020 0 1 {name=l21 lab=BLPB}
N 220 1020 260 1020 {lab=VDD}
C {devices/lab_pin.sym} 260 1020 0 0 {name=l22 lab=VDD}
N 220 1050 220 1090 {lab=BLYB}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l23 lab=BLYB}
N 220 990 220 950 {lab=VDD}
C {devices/lab_pin.sym} 220 950 0 0 {name=l24 lab=VDD}
T {write drivers} 540 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MWBLXB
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
N 580 220 540 220 {lab=WE}
C {devices/lab_pin.sym} 540 220 0 1 {name=l25 lab=WE}
N 620 220 660 220 {lab=VSS}
C {devices/lab_pin.sym} 660 220 0 0 {name=l26 lab=VSS}
N 620 190 620 150 {lab=BLXB}
C {devices/lab_pin.sym} 620 150 0 0 {name=l27 lab=BLXB}
N 620 250 620 290 {lab=A1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l28 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=MDBLXB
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
N 580 380 540 380 {lab=XW}
C {devices/lab_pin.sym} 540 380 0 1 {name=l29 lab=XW}
N 620 380 660 380 {lab=VSS}
C {devices/lab_pin.sym} 660 380 0 0 {name=l30 lab=VSS}
N 620 350 620 310 {lab=A1}
C {devices/lab_pin.sym} 620 310 0 0 {name=l31 lab=A1}
N 620 410 620 450 {lab=VSS}
C {devices/lab_pin.sym} 620 450 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=MWBLX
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
N 580 540 540 540 {lab=WE}
C {devices/lab_pin.sym} 540 540 0 1 {name=l33 lab=WE}
N 620 540 660 540 {lab=VSS}
C {devices/lab_pin.sym} 660 540 0 0 {name=l34 lab=VSS}
N 620 510 620 470 {lab=BLX}
C {devices/lab_pin.sym} 620 470 0 0 {name=l35 lab=BLX}
N 620 570 620 610 {lab=A2}
C {devices/lab_pin.sym} 620 610 0 0 {name=l36 lab=A2}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MDBLX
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
N 580 700 540 700 {lab=XN}
C {devices/lab_pin.sym} 540 700 0 1 {name=l37 lab=XN}
N 620 700 660 700 {lab=VSS}
C {devices/lab_pin.sym} 660 700 0 0 {name=l38 lab=VSS}
N 620 670 620 630 {lab=A2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l39 lab=A2}
N 620 730 620 770 {lab=VSS}
C {devices/lab_pin.sym} 620 770 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 860 0 0 {name=MWBLY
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
N 580 860 540 860 {lab=WE}
C {devices/lab_pin.sym} 540 860 0 1 {name=l41 lab=WE}
N 620 860 660 860 {lab=VSS}
C {devices/lab_pin.sym} 660 860 0 0 {name=l42 lab=VSS}
N 620 830 620 790 {lab=BLY}
C {devices/lab_pin.sym} 620 790 0 0 {name=l43 lab=BLY}
N 620 890 620 930 {lab=A3}
C {devices/lab_pin.sym} 620 930 0 0 {name=l44 lab=A3}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=MDBLY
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
N 580 1020 540 1020 {lab=YB}
C {devices/lab_pin.sym} 540 1020 0 1 {name=l45 lab=YB}
N 620 1020 660 1020 {lab=VSS}
C {devices/lab_pin.sym} 660 1020 0 0 {name=l46 lab=VSS}
N 620 990 620 950 {lab=A3}
C {devices/lab_pin.sym} 620 950 0 0 {name=l47 lab=A3}
N 620 1050 620 1090 {lab=VSS}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1180 0 0 {name=MWBLYB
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
N 580 1180 540 1180 {lab=WE}
C {devices/lab_pin.sym} 540 1180 0 1 {name=l49 lab=WE}
N 620 1180 660 1180 {lab=VSS}
C {devices/lab_pin.sym} 660 1180 0 0 {name=l50 lab=VSS}
N 620 1150 620 1110 {lab=BLYB}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l51 lab=BLYB}
N 620 1210 620 1250 {lab=A4}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l52 lab=A4}
C {sky130_fd_pr/nfet_01v8.sym} 600 1340 0 0 {name=MDBLYB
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
N 580 1340 540 1340 {lab=YW}
C {devices/lab_pin.sym} 540 1340 0 1 {name=l53 lab=YW}
N 620 1340 660 1340 {lab=VSS}
C {devices/lab_pin.sym} 660 1340 0 0 {name=l54 lab=VSS}
N 620 1310 620 1270 {lab=A4}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l55 lab=A4}
N 620 1370 620 1410 {lab=VSS}
C {devices/lab_pin.sym} 620 1410 0 0 {name=l56 lab=VSS}
T {write data} 940 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=MXWPA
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
N 980 220 940 220 {lab=WDATA}
C {devices/lab_pin.sym} 940 220 0 1 {name=l57 lab=WDATA}
N 1020 220 1060 220 {lab=VDD}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l58 lab=VDD}
N 1020 250 1020 290 {lab=XW}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l59 lab=XW}
N 1020 190 1020 150 {lab=P1}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l60 lab=P1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 380 0 0 {name=MXWPB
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
N 980 380 940 380 {lab=WMASK}
C {devices/lab_pin.sym} 940 380 0 1 {name=l61 lab=WMASK}
N 1020 380 1060 380 {lab=VDD}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l62 lab=VDD}
N 1020 410 1020 450 {lab=P1}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l63 lab=P1}
N 1020 350 1020 310 {lab=VDD}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MXWNA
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
N 980 540 940 540 {lab=WDATA}
C {devices/lab_pin.sym} 940 540 0 1 {name=l65 lab=WDATA}
N 1020 540 1060 540 {lab=VSS}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l66 lab=VSS}
N 1020 510 1020 470 {lab=XW}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l67 lab=XW}
N 1020 570 1020 610 {lab=VSS}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MXWNB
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
N 980 700 940 700 {lab=WMASK}
C {devices/lab_pin.sym} 940 700 0 1 {name=l69 lab=WMASK}
N 1020 700 1060 700 {lab=VSS}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l70 lab=VSS}
N 1020 670 1020 630 {lab=XW}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l71 lab=XW}
N 1020 730 1020 770 {lab=VSS}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 860 0 0 {name=MXNP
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
N 980 860 940 860 {lab=XW}
C {devices/lab_pin.sym} 940 860 0 1 {name=l73 lab=XW}
N 1020 860 1060 860 {lab=VDD}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l74 lab=VDD}
N 1020 890 1020 930 {lab=XN}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l75 lab=XN}
N 1020 830 1020 790 {lab=VDD}
C {devices/lab_pin.sym} 1020 790 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1020 0 0 {name=MXNN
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
N 980 1020 940 1020 {lab=XW}
C {devices/lab_pin.sym} 940 1020 0 1 {name=l77 lab=XW}
N 1020 1020 1060 1020 {lab=VSS}
C {devices/lab_pin.sym} 1060 1020 0 0 {name=l78 lab=VSS}
N 1020 990 1020 950 {lab=XN}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l79 lab=XN}
N 1020 1050 1020 1090 {lab=VSS}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1180 0 0 {name=MWMP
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
N 980 1180 940 1180 {lab=WMASK}
C {devices/lab_pin.sym} 940 1180 0 1 {name=l81 lab=WMASK}
N 1020 1180 1060 1180 {lab=VDD}
C {devices/lab_pin.sym} 1060 1180 0 0 {name=l82 lab=VDD}
N 1020 1210 1020 1250 {lab=WMB}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l83 lab=WMB}
N 1020 1150 1020 1110 {lab=VDD}
C {devices/lab_pin.sym} 1020 1110 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1340 0 0 {name=MWMN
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
N 980 1340 940 1340 {lab=WMASK}
C {devices/lab_pin.sym} 940 1340 0 1 {name=l85 lab=WMASK}
N 1020 1340 1060 1340 {lab=VSS}
C {devices/lab_pin.sym} 1060 1340 0 0 {name=l86 lab=VSS}
N 1020 1310 1020 1270 {lab=WMB}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l87 lab=WMB}
N 1020 1370 1020 1410 {lab=VSS}
C {devices/lab_pin.sym} 1020 1410 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MYBPA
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
N 980 1500 940 1500 {lab=WDATA}
C {devices/lab_pin.sym} 940 1500 0 1 {name=l89 lab=WDATA}
N 1020 1500 1060 1500 {lab=VDD}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l90 lab=VDD}
N 1020 1530 1020 1570 {lab=YB}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l91 lab=YB}
N 1020 1470 1020 1430 {lab=VDD}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1660 0 0 {name=MYBPB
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
N 980 1660 940 1660 {lab=WMB}
C {devices/lab_pin.sym} 940 1660 0 1 {name=l93 lab=WMB}
N 1020 1660 1060 1660 {lab=VDD}
C {devices/lab_pin.sym} 1060 1660 0 0 {name=l94 lab=VDD}
N 1020 1690 1020 1730 {lab=YB}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l95 lab=YB}
N 1020 1630 1020 1590 {lab=VDD}
C {devices/lab_pin.sym} 1020 1590 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1820 0 0 {name=MYBNA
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
N 980 1820 940 1820 {lab=WDATA}
C {devices/lab_pin.sym} 940 1820 0 1 {name=l97 lab=WDATA}
N 1020 1820 1060 1820 {lab=VSS}
C {devices/lab_pin.sym} 1060 1820 0 0 {name=l98 lab=VSS}
N 1020 1790 1020 1750 {lab=YB}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l99 lab=YB}
N 1020 1850 1020 1890 {lab=N1}
C {devices/lab_pin.sym} 1020 1890 0 0 {name=l100 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1980 0 0 {name=MYBNB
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
N 980 1980 940 1980 {lab=WMB}
C {devices/lab_pin.sym} 940 1980 0 1 {name=l101 lab=WMB}
N 1020 1980 1060 1980 {lab=VSS}
C {devices/lab_pin.sym} 1060 1980 0 0 {name=l102 lab=VSS}
N 1020 1950 1020 1910 {lab=N1}
C {devices/lab_pin.sym} 1020 1910 0 0 {name=l103 lab=N1}
N 1020 2010 1020 2050 {lab=VSS}
C {devices/lab_pin.sym} 1020 2050 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2140 0 0 {name=MYWP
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
N 980 2140 940 2140 {lab=YB}
C {devices/lab_pin.sym} 940 2140 0 1 {name=l105 lab=YB}
N 1020 2140 1060 2140 {lab=VDD}
C {devices/lab_pin.sym} 1060 2140 0 0 {name=l106 lab=VDD}
N 1020 2170 1020 2210 {lab=YW}
C {devices/lab_pin.sym} 1020 2210 0 0 {name=l107 lab=YW}
N 1020 2110 1020 2070 {lab=VDD}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2300 0 0 {name=MYWN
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
N 980 2300 940 2300 {lab=YB}
C {devices/lab_pin.sym} 940 2300 0 1 {name=l109 lab=YB}
N 1020 2300 1060 2300 {lab=VSS}
C {devices/lab_pin.sym} 1060 2300 0 0 {name=l110 lab=VSS}
N 1020 2270 1020 2230 {lab=YW}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l111 lab=YW}
N 1020 2330 1020 2370 {lab=VSS}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l112 lab=VSS}
T {X sense} 1340 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=MSXA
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
N 1380 220 1340 220 {lab=SAE}
C {devices/lab_pin.sym} 1340 220 0 1 {name=l113 lab=SAE}
N 1420 220 1460 220 {lab=VDD}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l114 lab=VDD}
N 1420 250 1420 290 {lab=SX}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l115 lab=SX}
N 1420 190 1420 150 {lab=BLX}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l116 lab=BLX}
C {sky130_fd_pr/pfet_01v8.sym} 1400 380 0 0 {name=MSXB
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
N 1380 380 1340 380 {lab=SAE}
C {devices/lab_pin.sym} 1340 380 0 1 {name=l117 lab=SAE}
N 1420 380 1460 380 {lab=VDD}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l118 lab=VDD}
N 1420 410 1420 450 {lab=SXB}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l119 lab=SXB}
N 1420 350 1420 310 {lab=BLXB}
C {devices/lab_pin.sym} 1420 310 0 0 {name=l120 lab=BLXB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 540 0 0 {name=MSXPA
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
N 1380 540 1340 540 {lab=SXB}
C {devices/lab_pin.sym} 1340 540 0 1 {name=l121 lab=SXB}
N 1420 540 1460 540 {lab=VDD}
C {devices/lab_pin.sym} 1460 540 0 0 {name=l122 lab=VDD}
N 1420 570 1420 610 {lab=SX}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l123 lab=SX}
N 1420 510 1420 470 {lab=VDD}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MSXPB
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
N 1380 700 1340 700 {lab=SX}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l125 lab=SX}
N 1420 700 1460 700 {lab=VDD}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l126 lab=VDD}
N 1420 730 1420 770 {lab=SXB}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l127 lab=SXB}
N 1420 670 1420 630 {lab=VDD}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 860 0 0 {name=MSXNA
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
N 1380 860 1340 860 {lab=SXB}
C {devices/lab_pin.sym} 1340 860 0 1 {name=l129 lab=SXB}
N 1420 860 1460 860 {lab=VSS}
C {devices/lab_pin.sym} 1460 860 0 0 {name=l130 lab=VSS}
N 1420 830 1420 790 {lab=SX}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l131 lab=SX}
N 1420 890 1420 930 {lab=SXTA}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l132 lab=SXTA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1020 0 0 {name=MSXNB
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
N 1380 1020 1340 1020 {lab=SX}
C {devices/lab_pin.sym} 1340 1020 0 1 {name=l133 lab=SX}
N 1420 1020 1460 1020 {lab=VSS}
C {devices/lab_pin.sym} 1460 1020 0 0 {name=l134 lab=VSS}
N 1420 990 1420 950 {lab=SXB}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l135 lab=SXB}
N 1420 1050 1420 1090 {lab=SXTB}
C {devices/lab_pin.sym} 1420 1090 0 0 {name=l136 lab=SXTB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1180 0 0 {name=MSXTA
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
N 1380 1180 1340 1180 {lab=SAE}
C {devices/lab_pin.sym} 1340 1180 0 1 {name=l137 lab=SAE}
N 1420 1180 1460 1180 {lab=VSS}
C {devices/lab_pin.sym} 1460 1180 0 0 {name=l138 lab=VSS}
N 1420 1150 1420 1110 {lab=SXTA}
C {devices/lab_pin.sym} 1420 1110 0 0 {name=l139 lab=SXTA}
N 1420 1210 1420 1250 {lab=VSS}
C {devices/lab_pin.sym} 1420 1250 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1340 0 0 {name=MSXTB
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
N 1380 1340 1340 1340 {lab=SAE}
C {devices/lab_pin.sym} 1340 1340 0 1 {name=l141 lab=SAE}
N 1420 1340 1460 1340 {lab=VSS}
C {devices/lab_pin.sym} 1460 1340 0 0 {name=l142 lab=VSS}
N 1420 1310 1420 1270 {lab=SXTB}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l143 lab=SXTB}
N 1420 1370 1420 1410 {lab=VSS}
C {devices/lab_pin.sym} 1420 1410 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=MRMPA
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
N 1380 1500 1340 1500 {lab=SY}
C {devices/lab_pin.sym} 1340 1500 0 1 {name=l145 lab=SY}
N 1420 1500 1460 1500 {lab=VDD}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l146 lab=VDD}
N 1420 1530 1420 1570 {lab=RMASK}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l147 lab=RMASK}
N 1420 1470 1420 1430 {lab=P2}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l148 lab=P2}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1660 0 0 {name=MRMPB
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
N 1380 1660 1340 1660 {lab=SX}
C {devices/lab_pin.sym} 1340 1660 0 1 {name=l149 lab=SX}
N 1420 1660 1460 1660 {lab=VDD}
C {devices/lab_pin.sym} 1460 1660 0 0 {name=l150 lab=VDD}
N 1420 1690 1420 1730 {lab=P2}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l151 lab=P2}
N 1420 1630 1420 1590 {lab=VDD}
C {devices/lab_pin.sym} 1420 1590 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1820 0 0 {name=MRMNA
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
N 1380 1820 1340 1820 {lab=SY}
C {devices/lab_pin.sym} 1340 1820 0 1 {name=l153 lab=SY}
N 1420 1820 1460 1820 {lab=VSS}
C {devices/lab_pin.sym} 1460 1820 0 0 {name=l154 lab=VSS}
N 1420 1790 1420 1750 {lab=RMASK}
C {devices/lab_pin.sym} 1420 1750 0 0 {name=l155 lab=RMASK}
N 1420 1850 1420 1890 {lab=VSS}
C {devices/lab_pin.sym} 1420 1890 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1980 0 0 {name=MRMNB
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
N 1380 1980 1340 1980 {lab=SX}
C {devices/lab_pin.sym} 1340 1980 0 1 {name=l157 lab=SX}
N 1420 1980 1460 1980 {lab=VSS}
C {devices/lab_pin.sym} 1460 1980 0 0 {name=l158 lab=VSS}
N 1420 1950 1420 1910 {lab=RMASK}
C {devices/lab_pin.sym} 1420 1910 0 0 {name=l159 lab=RMASK}
N 1420 2010 1420 2050 {lab=VSS}
C {devices/lab_pin.sym} 1420 2050 0 0 {name=l160 lab=VSS}
T {Y sense} 1740 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MSYA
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
N 1780 220 1740 220 {lab=SAE}
C {devices/lab_pin.sym} 1740 220 0 1 {name=l161 lab=SAE}
N 1820 220 1860 220 {lab=VDD}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l162 lab=VDD}
N 1820 250 1820 290 {lab=SY}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l163 lab=SY}
N 1820 190 1820 150 {lab=BLY}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l164 lab=BLY}
C {sky130_fd_pr/pfet_01v8.sym} 1800 380 0 0 {name=MSYB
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
N 1780 380 1740 380 {lab=SAE}
C {devices/lab_pin.sym} 1740 380 0 1 {name=l165 lab=SAE}
N 1820 380 1860 380 {lab=VDD}
C {devices/lab_pin.sym} 1860 380 0 0 {name=l166 lab=VDD}
N 1820 410 1820 450 {lab=SYB}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l167 lab=SYB}
N 1820 350 1820 310 {lab=BLYB}
C {devices/lab_pin.sym} 1820 310 0 0 {name=l168 lab=BLYB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 540 0 0 {name=MSYPA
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
N 1780 540 1740 540 {lab=SYB}
C {devices/lab_pin.sym} 1740 540 0 1 {name=l169 lab=SYB}
N 1820 540 1860 540 {lab=VDD}
C {devices/lab_pin.sym} 1860 540 0 0 {name=l170 lab=VDD}
N 1820 570 1820 610 {lab=SY}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l171 lab=SY}
N 1820 510 1820 470 {lab=VDD}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MSYPB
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
N 1780 700 1740 700 {lab=SY}
C {devices/lab_pin.sym} 1740 700 0 1 {name=l173 lab=SY}
N 1820 700 1860 700 {lab=VDD}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l174 lab=VDD}
N 1820 730 1820 770 {lab=SYB}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l175 lab=SYB}
N 1820 670 1820 630 {lab=VDD}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 860 0 0 {name=MSYNA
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
N 1780 860 1740 860 {lab=SYB}
C {devices/lab_pin.sym} 1740 860 0 1 {name=l177 lab=SYB}
N 1820 860 1860 860 {lab=VSS}
C {devices/lab_pin.sym} 1860 860 0 0 {name=l178 lab=VSS}
N 1820 830 1820 790 {lab=SY}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l179 lab=SY}
N 1820 890 1820 930 {lab=SYTA}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l180 lab=SYTA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1020 0 0 {name=MSYNB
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
N 1780 1020 1740 1020 {lab=SY}
C {devices/lab_pin.sym} 1740 1020 0 1 {name=l181 lab=SY}
N 1820 1020 1860 1020 {lab=VSS}
C {devices/lab_pin.sym} 1860 1020 0 0 {name=l182 lab=VSS}
N 1820 990 1820 950 {lab=SYB}
C {devices/lab_pin.sym} 1820 950 0 0 {name=l183 lab=SYB}
N 1820 1050 1820 1090 {lab=SYTB}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l184 lab=SYTB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1180 0 0 {name=MSYTA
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
N 1780 1180 1740 1180 {lab=SAE}
C {devices/lab_pin.sym} 1740 1180 0 1 {name=l185 lab=SAE}
N 1820 1180 1860 1180 {lab=VSS}
C {devices/lab_pin.sym} 1860 1180 0 0 {name=l186 lab=VSS}
N 1820 1150 1820 1110 {lab=SYTA}
C {devices/lab_pin.sym} 1820 1110 0 0 {name=l187 lab=SYTA}
N 1820 1210 1820 1250 {lab=VSS}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1340 0 0 {name=MSYTB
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
N 1780 1340 1740 1340 {lab=SAE}
C {devices/lab_pin.sym} 1740 1340 0 1 {name=l189 lab=SAE}
N 1820 1340 1860 1340 {lab=VSS}
C {devices/lab_pin.sym} 1860 1340 0 0 {name=l190 lab=VSS}
N 1820 1310 1820 1270 {lab=SYTB}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l191 lab=SYTB}
N 1820 1370 1820 1410 {lab=VSS}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MRDP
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
N 1780 1500 1740 1500 {lab=SYB}
C {devices/lab_pin.sym} 1740 1500 0 1 {name=l193 lab=SYB}
N 1820 1500 1860 1500 {lab=VDD}
C {devices/lab_pin.sym} 1860 1500 0 0 {name=l194 lab=VDD}
N 1820 1530 1820 1570 {lab=RDATA}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l195 lab=RDATA}
N 1820 1470 1820 1430 {lab=VDD}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1660 0 0 {name=MRDN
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
N 1780 1660 1740 1660 {lab=SYB}
C {devices/lab_pin.sym} 1740 1660 0 1 {name=l197 lab=SYB}
N 1820 1660 1860 1660 {lab=VSS}
C {devices/lab_pin.sym} 1860 1660 0 0 {name=l198 lab=VSS}
N 1820 1630 1820 1590 {lab=RDATA}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l199 lab=RDATA}
N 1820 1690 1820 1730 {lab=VSS}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=MERPA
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
N 1780 1820 1740 1820 {lab=SYB}
C {devices/lab_pin.sym} 1740 1820 0 1 {name=l201 lab=SYB}
N 1820 1820 1860 1820 {lab=VDD}
C {devices/lab_pin.sym} 1860 1820 0 0 {name=l202 lab=VDD}
N 1820 1850 1820 1890 {lab=ERROR}
C {devices/lab_pin.sym} 1820 1890 0 0 {name=l203 lab=ERROR}
N 1820 1790 1820 1750 {lab=P3}
C {devices/lab_pin.sym} 1820 1750 0 0 {name=l204 lab=P3}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1980 0 0 {name=MERPB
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
N 1780 1980 1740 1980 {lab=SXB}
C {devices/lab_pin.sym} 1740 1980 0 1 {name=l205 lab=SXB}
N 1820 1980 1860 1980 {lab=VDD}
C {devices/lab_pin.sym} 1860 1980 0 0 {name=l206 lab=VDD}
N 1820 2010 1820 2050 {lab=P3}
C {devices/lab_pin.sym} 1820 2050 0 0 {name=l207 lab=P3}
N 1820 1950 1820 1910 {lab=VDD}
C {devices/lab_pin.sym} 1820 1910 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2140 0 0 {name=MERNA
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
N 1780 2140 1740 2140 {lab=SYB}
C {devices/lab_pin.sym} 1740 2140 0 1 {name=l209 lab=SYB}
N 1820 2140 1860 2140 {lab=VSS}
C {devices/lab_pin.sym} 1860 2140 0 0 {name=l210 lab=VSS}
N 1820 2110 1820 2070 {lab=ERROR}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l211 lab=ERROR}
N 1820 2170 1820 2210 {lab=VSS}
C {devices/lab_pin.sym} 1820 2210 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2300 0 0 {name=MERNB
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
N 1780 2300 1740 2300 {lab=SXB}
C {devices/lab_pin.sym} 1740 2300 0 1 {name=l213 lab=SXB}
N 1820 2300 1860 2300 {lab=VSS}
C {devices/lab_pin.sym} 1860 2300 0 0 {name=l214 lab=VSS}
N 1820 2270 1820 2230 {lab=ERROR}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l215 lab=ERROR}
N 1820 2330 1820 2370 {lab=VSS}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l216 lab=VSS}
C {devices/ipin.sym} -200 140 0 0 {name=p217 lab=BLPB}
N -200 140 -140 140 {lab=BLPB}
C {devices/lab_pin.sym} -140 140 0 1 {name=l218 lab=BLPB}
C {devices/ipin.sym} -200 180 0 0 {name=p219 lab=WE}
N -200 180 -140 180 {lab=WE}
C {devices/lab_pin.sym} -140 180 0 1 {name=l220 lab=WE}
C {devices/ipin.sym} -200 220 0 0 {name=p221 lab=WDATA}
N -200 220 -140 220 {lab=WDATA}
C {devices/lab_pin.sym} -140 220 0 1 {name=l222 lab=WDATA}
C {devices/ipin.sym} -200 260 0 0 {name=p223 lab=WMASK}
N -200 260 -140 260 {lab=WMASK}
C {devices/lab_pin.sym} -140 260 0 1 {name=l224 lab=WMASK}
C {devices/ipin.sym} -200 300 0 0 {name=p225 lab=SAE}
N -200 300 -140 300 {lab=SAE}
C {devices/lab_pin.sym} -140 300 0 1 {name=l226 lab=SAE}
C {devices/opin.sym} -200 340 0 0 {name=p227 lab=RDATA}
N -200 340 -140 340 {lab=RDATA}
C {devices/lab_pin.sym} -140 340 0 1 {name=l228 lab=RDATA}
C {devices/opin.sym} -200 380 0 0 {name=p229 lab=RMASK}
N -200 380 -140 380 {lab=RMASK}
C {devices/lab_pin.sym} -140 380 0 1 {name=l230 lab=RMASK}
C {devices/opin.sym} -200 420 0 0 {name=p231 lab=ERROR}
N -200 420 -140 420 {lab=ERROR}
C {devices/lab_pin.sym} -140 420 0 1 {name=l232 lab=ERROR}
C {devices/iopin.sym} -200 460 0 0 {name=p233 lab=BLX}
N -200 460 -140 460 {lab=BLX}
C {devices/lab_pin.sym} -140 460 0 1 {name=l234 lab=BLX}
C {devices/iopin.sym} -200 500 0 0 {name=p235 lab=BLXB}
N -200 500 -140 500 {lab=BLXB}
C {devices/lab_pin.sym} -140 500 0 1 {name=l236 lab=BLXB}
C {devices/iopin.sym} -200 540 0 0 {name=p237 lab=BLY}
N -200 540 -140 540 {lab=BLY}
C {devices/lab_pin.sym} -140 540 0 1 {name=l238 lab=BLY}
C {devices/iopin.sym} -200 580 0 0 {name=p239 lab=BLYB}
N -200 580 -140 580 {lab=BLYB}
C {devices/lab_pin.sym} -140 580 0 1 {name=l240 lab=BLYB}
C {devices/iopin.sym} -200 660 0 1 {name=p241 lab=VDD}
N -200 660 -140 660 {lab=VDD}
C {devices/lab_pin.sym} -140 660 0 1 {name=l242 lab=VDD}
C {devices/iopin.sym} -200 700 0 1 {name=p243 lab=VSS}
N -200 700 -140 700 {lab=VSS}
C {devices/lab_pin.sym} -140 700 0 1 {name=l244 lab=VSS}
