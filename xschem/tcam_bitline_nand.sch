v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/bitline.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
T {precharge} 140 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MPBLV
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
N 220 250 220 290 {lab=BLV}
C {devices/lab_pin.sym} 220 290 0 0 {name=l3 lab=BLV}
N 220 190 220 150 {lab=VDD}
C {devices/lab_pin.sym} 220 150 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=MEBLV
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
N 220 410 220 450 {lab=BLV}
C {devices/lab_pin.sym} 220 450 0 0 {name=l7 lab=BLV}
N 220 350 220 310 {lab=BLVB}
C {devices/lab_pin.sym} 220 310 0 0 {name=l8 lab=BLVB}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=MPBLVB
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
N 220 570 220 610 {lab=BLVB}
C {devices/lab_pin.sym} 220 610 0 0 {name=l11 lab=BLVB}
N 220 510 220 470 {lab=VDD}
C {devices/lab_pin.sym} 220 470 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPBLM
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
N 220 730 220 770 {lab=BLM}
C {devices/lab_pin.sym} 220 770 0 0 {name=l15 lab=BLM}
N 220 670 220 630 {lab=VDD}
C {devices/lab_pin.sym} 220 630 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=MEBLM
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
N 220 890 220 930 {lab=BLM}
C {devices/lab_pin.sym} 220 930 0 0 {name=l19 lab=BLM}
N 220 830 220 790 {lab=BLMB}
C {devices/lab_pin.sym} 220 790 0 0 {name=l20 lab=BLMB}
C {sky130_fd_pr/pfet_01v8.sym} 200 1020 0 0 {name=MPBLMB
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
N 220 1050 220 1090 {lab=BLMB}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l23 lab=BLMB}
N 220 990 220 950 {lab=VDD}
C {devices/lab_pin.sym} 220 950 0 0 {name=l24 lab=VDD}
T {write drivers} 540 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MWBLV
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
N 620 190 620 150 {lab=BLV}
C {devices/lab_pin.sym} 620 150 0 0 {name=l27 lab=BLV}
N 620 250 620 290 {lab=A3}
C {devices/lab_pin.sym} 620 290 0 0 {name=l28 lab=A3}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=MDBLV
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
N 580 380 540 380 {lab=VB}
C {devices/lab_pin.sym} 540 380 0 1 {name=l29 lab=VB}
N 620 380 660 380 {lab=VSS}
C {devices/lab_pin.sym} 660 380 0 0 {name=l30 lab=VSS}
N 620 350 620 310 {lab=A3}
C {devices/lab_pin.sym} 620 310 0 0 {name=l31 lab=A3}
N 620 410 620 450 {lab=VSS}
C {devices/lab_pin.sym} 620 450 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=MWBLVB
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
N 620 510 620 470 {lab=BLVB}
C {devices/lab_pin.sym} 620 470 0 0 {name=l35 lab=BLVB}
N 620 570 620 610 {lab=A4}
C {devices/lab_pin.sym} 620 610 0 0 {name=l36 lab=A4}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MDBLVB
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
N 580 700 540 700 {lab=V}
C {devices/lab_pin.sym} 540 700 0 1 {name=l37 lab=V}
N 620 700 660 700 {lab=VSS}
C {devices/lab_pin.sym} 660 700 0 0 {name=l38 lab=VSS}
N 620 670 620 630 {lab=A4}
C {devices/lab_pin.sym} 620 630 0 0 {name=l39 lab=A4}
N 620 730 620 770 {lab=VSS}
C {devices/lab_pin.sym} 620 770 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 860 0 0 {name=MWBLM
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
N 620 830 620 790 {lab=BLM}
C {devices/lab_pin.sym} 620 790 0 0 {name=l43 lab=BLM}
N 620 890 620 930 {lab=A1}
C {devices/lab_pin.sym} 620 930 0 0 {name=l44 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=MDBLM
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
N 580 1020 540 1020 {lab=WMB}
C {devices/lab_pin.sym} 540 1020 0 1 {name=l45 lab=WMB}
N 620 1020 660 1020 {lab=VSS}
C {devices/lab_pin.sym} 660 1020 0 0 {name=l46 lab=VSS}
N 620 990 620 950 {lab=A1}
C {devices/lab_pin.sym} 620 950 0 0 {name=l47 lab=A1}
N 620 1050 620 1090 {lab=VSS}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1180 0 0 {name=MWBLMB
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
N 620 1150 620 1110 {lab=BLMB}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l51 lab=BLMB}
N 620 1210 620 1250 {lab=A2}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l52 lab=A2}
C {sky130_fd_pr/nfet_01v8.sym} 600 1340 0 0 {name=MDBLMB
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
N 580 1340 540 1340 {lab=WMASK}
C {devices/lab_pin.sym} 540 1340 0 1 {name=l53 lab=WMASK}
N 620 1340 660 1340 {lab=VSS}
C {devices/lab_pin.sym} 660 1340 0 0 {name=l54 lab=VSS}
N 620 1310 620 1270 {lab=A2}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l55 lab=A2}
N 620 1370 620 1410 {lab=VSS}
C {devices/lab_pin.sym} 620 1410 0 0 {name=l56 lab=VSS}
T {write data} 940 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=MWMP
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
N 980 220 940 220 {lab=WMASK}
C {devices/lab_pin.sym} 940 220 0 1 {name=l57 lab=WMASK}
N 1020 220 1060 220 {lab=VDD}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l58 lab=VDD}
N 1020 250 1020 290 {lab=WMB}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l59 lab=WMB}
N 1020 190 1020 150 {lab=VDD}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=MWMN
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
N 980 380 940 380 {lab=WMASK}
C {devices/lab_pin.sym} 940 380 0 1 {name=l61 lab=WMASK}
N 1020 380 1060 380 {lab=VSS}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l62 lab=VSS}
N 1020 350 1020 310 {lab=WMB}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l63 lab=WMB}
N 1020 410 1020 450 {lab=VSS}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 540 0 0 {name=MVBPA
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
N 980 540 940 540 {lab=WDATA}
C {devices/lab_pin.sym} 940 540 0 1 {name=l65 lab=WDATA}
N 1020 540 1060 540 {lab=VDD}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l66 lab=VDD}
N 1020 570 1020 610 {lab=VB}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l67 lab=VB}
N 1020 510 1020 470 {lab=VDD}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MVBPB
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
N 980 700 940 700 {lab=WMB}
C {devices/lab_pin.sym} 940 700 0 1 {name=l69 lab=WMB}
N 1020 700 1060 700 {lab=VDD}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l70 lab=VDD}
N 1020 730 1020 770 {lab=VB}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l71 lab=VB}
N 1020 670 1020 630 {lab=VDD}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=MVBNA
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
N 980 860 940 860 {lab=WDATA}
C {devices/lab_pin.sym} 940 860 0 1 {name=l73 lab=WDATA}
N 1020 860 1060 860 {lab=VSS}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l74 lab=VSS}
N 1020 830 1020 790 {lab=VB}
C {devices/lab_pin.sym} 1020 790 0 0 {name=l75 lab=VB}
N 1020 890 1020 930 {lab=N1}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l76 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1020 0 0 {name=MVBNB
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
N 980 1020 940 1020 {lab=WMB}
C {devices/lab_pin.sym} 940 1020 0 1 {name=l77 lab=WMB}
N 1020 1020 1060 1020 {lab=VSS}
C {devices/lab_pin.sym} 1060 1020 0 0 {name=l78 lab=VSS}
N 1020 990 1020 950 {lab=N1}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l79 lab=N1}
N 1020 1050 1020 1090 {lab=VSS}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1180 0 0 {name=MVP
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
N 980 1180 940 1180 {lab=VB}
C {devices/lab_pin.sym} 940 1180 0 1 {name=l81 lab=VB}
N 1020 1180 1060 1180 {lab=VDD}
C {devices/lab_pin.sym} 1060 1180 0 0 {name=l82 lab=VDD}
N 1020 1210 1020 1250 {lab=V}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l83 lab=V}
N 1020 1150 1020 1110 {lab=VDD}
C {devices/lab_pin.sym} 1020 1110 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1340 0 0 {name=MVN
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
N 980 1340 940 1340 {lab=VB}
C {devices/lab_pin.sym} 940 1340 0 1 {name=l85 lab=VB}
N 1020 1340 1060 1340 {lab=VSS}
C {devices/lab_pin.sym} 1060 1340 0 0 {name=l86 lab=VSS}
N 1020 1310 1020 1270 {lab=V}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l87 lab=V}
N 1020 1370 1020 1410 {lab=VSS}
C {devices/lab_pin.sym} 1020 1410 0 0 {name=l88 lab=VSS}
T {value sense} 1340 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=MSVA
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
C {devices/lab_pin.sym} 1340 220 0 1 {name=l89 lab=SAE}
N 1420 220 1460 220 {lab=VDD}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l90 lab=VDD}
N 1420 250 1420 290 {lab=SV}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l91 lab=SV}
N 1420 190 1420 150 {lab=BLV}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l92 lab=BLV}
C {sky130_fd_pr/pfet_01v8.sym} 1400 380 0 0 {name=MSVB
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
C {devices/lab_pin.sym} 1340 380 0 1 {name=l93 lab=SAE}
N 1420 380 1460 380 {lab=VDD}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l94 lab=VDD}
N 1420 410 1420 450 {lab=SVB}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l95 lab=SVB}
N 1420 350 1420 310 {lab=BLVB}
C {devices/lab_pin.sym} 1420 310 0 0 {name=l96 lab=BLVB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 540 0 0 {name=MSVPA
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
N 1380 540 1340 540 {lab=SVB}
C {devices/lab_pin.sym} 1340 540 0 1 {name=l97 lab=SVB}
N 1420 540 1460 540 {lab=VDD}
C {devices/lab_pin.sym} 1460 540 0 0 {name=l98 lab=VDD}
N 1420 570 1420 610 {lab=SV}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l99 lab=SV}
N 1420 510 1420 470 {lab=VDD}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MSVPB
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
N 1380 700 1340 700 {lab=SV}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l101 lab=SV}
N 1420 700 1460 700 {lab=VDD}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l102 lab=VDD}
N 1420 730 1420 770 {lab=SVB}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l103 lab=SVB}
N 1420 670 1420 630 {lab=VDD}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 860 0 0 {name=MSVNA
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
N 1380 860 1340 860 {lab=SVB}
C {devices/lab_pin.sym} 1340 860 0 1 {name=l105 lab=SVB}
N 1420 860 1460 860 {lab=VSS}
C {devices/lab_pin.sym} 1460 860 0 0 {name=l106 lab=VSS}
N 1420 830 1420 790 {lab=SV}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l107 lab=SV}
N 1420 890 1420 930 {lab=SVTA}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l108 lab=SVTA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1020 0 0 {name=MSVNB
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
N 1380 1020 1340 1020 {lab=SV}
C {devices/lab_pin.sym} 1340 1020 0 1 {name=l109 lab=SV}
N 1420 1020 1460 1020 {lab=VSS}
C {devices/lab_pin.sym} 1460 1020 0 0 {name=l110 lab=VSS}
N 1420 990 1420 950 {lab=SVB}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l111 lab=SVB}
N 1420 1050 1420 1090 {lab=SVTB}
C {devices/lab_pin.sym} 1420 1090 0 0 {name=l112 lab=SVTB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1180 0 0 {name=MSVTA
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
C {devices/lab_pin.sym} 1340 1180 0 1 {name=l113 lab=SAE}
N 1420 1180 1460 1180 {lab=VSS}
C {devices/lab_pin.sym} 1460 1180 0 0 {name=l114 lab=VSS}
N 1420 1150 1420 1110 {lab=SVTA}
C {devices/lab_pin.sym} 1420 1110 0 0 {name=l115 lab=SVTA}
N 1420 1210 1420 1250 {lab=VSS}
C {devices/lab_pin.sym} 1420 1250 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1340 0 0 {name=MSVTB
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
C {devices/lab_pin.sym} 1340 1340 0 1 {name=l117 lab=SAE}
N 1420 1340 1460 1340 {lab=VSS}
C {devices/lab_pin.sym} 1460 1340 0 0 {name=l118 lab=VSS}
N 1420 1310 1420 1270 {lab=SVTB}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l119 lab=SVTB}
N 1420 1370 1420 1410 {lab=VSS}
C {devices/lab_pin.sym} 1420 1410 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=MRDP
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
N 1380 1500 1340 1500 {lab=SVB}
C {devices/lab_pin.sym} 1340 1500 0 1 {name=l121 lab=SVB}
N 1420 1500 1460 1500 {lab=VDD}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l122 lab=VDD}
N 1420 1530 1420 1570 {lab=RDATA}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l123 lab=RDATA}
N 1420 1470 1420 1430 {lab=VDD}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1660 0 0 {name=MRDN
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
N 1380 1660 1340 1660 {lab=SVB}
C {devices/lab_pin.sym} 1340 1660 0 1 {name=l125 lab=SVB}
N 1420 1660 1460 1660 {lab=VSS}
C {devices/lab_pin.sym} 1460 1660 0 0 {name=l126 lab=VSS}
N 1420 1630 1420 1590 {lab=RDATA}
C {devices/lab_pin.sym} 1420 1590 0 0 {name=l127 lab=RDATA}
N 1420 1690 1420 1730 {lab=VSS}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1820 0 0 {name=MDVP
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
N 1380 1820 1340 1820 {lab=SV}
C {devices/lab_pin.sym} 1340 1820 0 1 {name=l129 lab=SV}
N 1420 1820 1460 1820 {lab=VDD}
C {devices/lab_pin.sym} 1460 1820 0 0 {name=l130 lab=VDD}
N 1420 1850 1420 1890 {lab=VDD}
C {devices/lab_pin.sym} 1420 1890 0 0 {name=l131 lab=VDD}
N 1420 1790 1420 1750 {lab=VDD}
C {devices/lab_pin.sym} 1420 1750 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1980 0 0 {name=MDVN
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
N 1380 1980 1340 1980 {lab=SV}
C {devices/lab_pin.sym} 1340 1980 0 1 {name=l133 lab=SV}
N 1420 1980 1460 1980 {lab=VSS}
C {devices/lab_pin.sym} 1460 1980 0 0 {name=l134 lab=VSS}
N 1420 1950 1420 1910 {lab=VSS}
C {devices/lab_pin.sym} 1420 1910 0 0 {name=l135 lab=VSS}
N 1420 2010 1420 2050 {lab=VSS}
C {devices/lab_pin.sym} 1420 2050 0 0 {name=l136 lab=VSS}
T {mask sense} 1740 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MSMA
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
C {devices/lab_pin.sym} 1740 220 0 1 {name=l137 lab=SAE}
N 1820 220 1860 220 {lab=VDD}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l138 lab=VDD}
N 1820 250 1820 290 {lab=SM}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l139 lab=SM}
N 1820 190 1820 150 {lab=BLM}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l140 lab=BLM}
C {sky130_fd_pr/pfet_01v8.sym} 1800 380 0 0 {name=MSMB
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
C {devices/lab_pin.sym} 1740 380 0 1 {name=l141 lab=SAE}
N 1820 380 1860 380 {lab=VDD}
C {devices/lab_pin.sym} 1860 380 0 0 {name=l142 lab=VDD}
N 1820 410 1820 450 {lab=SMB}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l143 lab=SMB}
N 1820 350 1820 310 {lab=BLMB}
C {devices/lab_pin.sym} 1820 310 0 0 {name=l144 lab=BLMB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 540 0 0 {name=MSMPA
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
N 1780 540 1740 540 {lab=SMB}
C {devices/lab_pin.sym} 1740 540 0 1 {name=l145 lab=SMB}
N 1820 540 1860 540 {lab=VDD}
C {devices/lab_pin.sym} 1860 540 0 0 {name=l146 lab=VDD}
N 1820 570 1820 610 {lab=SM}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l147 lab=SM}
N 1820 510 1820 470 {lab=VDD}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MSMPB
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
N 1780 700 1740 700 {lab=SM}
C {devices/lab_pin.sym} 1740 700 0 1 {name=l149 lab=SM}
N 1820 700 1860 700 {lab=VDD}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l150 lab=VDD}
N 1820 730 1820 770 {lab=SMB}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l151 lab=SMB}
N 1820 670 1820 630 {lab=VDD}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 860 0 0 {name=MSMNA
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
N 1780 860 1740 860 {lab=SMB}
C {devices/lab_pin.sym} 1740 860 0 1 {name=l153 lab=SMB}
N 1820 860 1860 860 {lab=VSS}
C {devices/lab_pin.sym} 1860 860 0 0 {name=l154 lab=VSS}
N 1820 830 1820 790 {lab=SM}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l155 lab=SM}
N 1820 890 1820 930 {lab=SMTA}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l156 lab=SMTA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1020 0 0 {name=MSMNB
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
N 1780 1020 1740 1020 {lab=SM}
C {devices/lab_pin.sym} 1740 1020 0 1 {name=l157 lab=SM}
N 1820 1020 1860 1020 {lab=VSS}
C {devices/lab_pin.sym} 1860 1020 0 0 {name=l158 lab=VSS}
N 1820 990 1820 950 {lab=SMB}
C {devices/lab_pin.sym} 1820 950 0 0 {name=l159 lab=SMB}
N 1820 1050 1820 1090 {lab=SMTB}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l160 lab=SMTB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1180 0 0 {name=MSMTA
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
C {devices/lab_pin.sym} 1740 1180 0 1 {name=l161 lab=SAE}
N 1820 1180 1860 1180 {lab=VSS}
C {devices/lab_pin.sym} 1860 1180 0 0 {name=l162 lab=VSS}
N 1820 1150 1820 1110 {lab=SMTA}
C {devices/lab_pin.sym} 1820 1110 0 0 {name=l163 lab=SMTA}
N 1820 1210 1820 1250 {lab=VSS}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1340 0 0 {name=MSMTB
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
C {devices/lab_pin.sym} 1740 1340 0 1 {name=l165 lab=SAE}
N 1820 1340 1860 1340 {lab=VSS}
C {devices/lab_pin.sym} 1860 1340 0 0 {name=l166 lab=VSS}
N 1820 1310 1820 1270 {lab=SMTB}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l167 lab=SMTB}
N 1820 1370 1820 1410 {lab=VSS}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MRMP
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
N 1780 1500 1740 1500 {lab=SMB}
C {devices/lab_pin.sym} 1740 1500 0 1 {name=l169 lab=SMB}
N 1820 1500 1860 1500 {lab=VDD}
C {devices/lab_pin.sym} 1860 1500 0 0 {name=l170 lab=VDD}
N 1820 1530 1820 1570 {lab=RMASK}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l171 lab=RMASK}
N 1820 1470 1820 1430 {lab=VDD}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1660 0 0 {name=MRMN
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
N 1780 1660 1740 1660 {lab=SMB}
C {devices/lab_pin.sym} 1740 1660 0 1 {name=l173 lab=SMB}
N 1820 1660 1860 1660 {lab=VSS}
C {devices/lab_pin.sym} 1860 1660 0 0 {name=l174 lab=VSS}
N 1820 1630 1820 1590 {lab=RMASK}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l175 lab=RMASK}
N 1820 1690 1820 1730 {lab=VSS}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=MDMP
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
N 1780 1820 1740 1820 {lab=SM}
C {devices/lab_pin.sym} 1740 1820 0 1 {name=l177 lab=SM}
N 1820 1820 1860 1820 {lab=VDD}
C {devices/lab_pin.sym} 1860 1820 0 0 {name=l178 lab=VDD}
N 1820 1850 1820 1890 {lab=VDD}
C {devices/lab_pin.sym} 1820 1890 0 0 {name=l179 lab=VDD}
N 1820 1790 1820 1750 {lab=VDD}
C {devices/lab_pin.sym} 1820 1750 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1980 0 0 {name=MDMN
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
N 1780 1980 1740 1980 {lab=SM}
C {devices/lab_pin.sym} 1740 1980 0 1 {name=l181 lab=SM}
N 1820 1980 1860 1980 {lab=VSS}
C {devices/lab_pin.sym} 1860 1980 0 0 {name=l182 lab=VSS}
N 1820 1950 1820 1910 {lab=VSS}
C {devices/lab_pin.sym} 1820 1910 0 0 {name=l183 lab=VSS}
N 1820 2010 1820 2050 {lab=VSS}
C {devices/lab_pin.sym} 1820 2050 0 0 {name=l184 lab=VSS}
C {devices/ipin.sym} -200 140 0 0 {name=p185 lab=BLPB}
N -200 140 -140 140 {lab=BLPB}
C {devices/lab_pin.sym} -140 140 0 1 {name=l186 lab=BLPB}
C {devices/ipin.sym} -200 180 0 0 {name=p187 lab=WE}
N -200 180 -140 180 {lab=WE}
C {devices/lab_pin.sym} -140 180 0 1 {name=l188 lab=WE}
C {devices/ipin.sym} -200 220 0 0 {name=p189 lab=WDATA}
N -200 220 -140 220 {lab=WDATA}
C {devices/lab_pin.sym} -140 220 0 1 {name=l190 lab=WDATA}
C {devices/ipin.sym} -200 260 0 0 {name=p191 lab=WMASK}
N -200 260 -140 260 {lab=WMASK}
C {devices/lab_pin.sym} -140 260 0 1 {name=l192 lab=WMASK}
C {devices/ipin.sym} -200 300 0 0 {name=p193 lab=SAE}
N -200 300 -140 300 {lab=SAE}
C {devices/lab_pin.sym} -140 300 0 1 {name=l194 lab=SAE}
C {devices/opin.sym} -200 340 0 0 {name=p195 lab=RDATA}
N -200 340 -140 340 {lab=RDATA}
C {devices/lab_pin.sym} -140 340 0 1 {name=l196 lab=RDATA}
C {devices/opin.sym} -200 380 0 0 {name=p197 lab=RMASK}
N -200 380 -140 380 {lab=RMASK}
C {devices/lab_pin.sym} -140 380 0 1 {name=l198 lab=RMASK}
C {devices/iopin.sym} -200 420 0 0 {name=p199 lab=BLV}
N -200 420 -140 420 {lab=BLV}
C {devices/lab_pin.sym} -140 420 0 1 {name=l200 lab=BLV}
C {devices/iopin.sym} -200 460 0 0 {name=p201 lab=BLVB}
N -200 460 -140 460 {lab=BLVB}
C {devices/lab_pin.sym} -140 460 0 1 {name=l202 lab=BLVB}
C {devices/iopin.sym} -200 500 0 0 {name=p203 lab=BLM}
N -200 500 -140 500 {lab=BLM}
C {devices/lab_pin.sym} -140 500 0 1 {name=l204 lab=BLM}
C {devices/iopin.sym} -200 540 0 0 {name=p205 lab=BLMB}
N -200 540 -140 540 {lab=BLMB}
C {devices/lab_pin.sym} -140 540 0 1 {name=l206 lab=BLMB}
C {devices/iopin.sym} -200 620 0 1 {name=p207 lab=VDD}
N -200 620 -140 620 {lab=VDD}
C {devices/lab_pin.sym} -140 620 0 1 {name=l208 lab=VDD}
C {devices/iopin.sym} -200 660 0 1 {name=p209 lab=VSS}
N -200 660 -140 660 {lab=VSS}
C {devices/lab_pin.sym} -140 660 0 1 {name=l210 lab=VSS}
