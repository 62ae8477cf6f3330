v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/logic_dff.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 120 0 0 {name=MCKBP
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
C {sky130_fd_pr/nfet_01v8.sym} 120 240 0 0 {name=MCKBN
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
N 140 150 140 210 {lab=CKB}
N 100 120 80 120 {lab=CK}
N 100 240 80 240 {lab=CK}
N 80 120 80 240 {lab=CK}
N 0 180 80 180 {lab=CK}
N 140 180 200 180 {lab=CKB}
N 200 180 200 340 {lab=CKB}
N 200 340 200 1340 {lab=CKB}
C {devices/lab_wire.sym} 200 240 0 0 {name=l5 lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 340 500 0 0 {name=MMIPD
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
N 360 500 400 500 {lab=VDD}
C {devices/lab_pin.sym} 400 500 0 1 {name=l6 lab=VDD}
N 360 470 360 450 {lab=VDD}
C {devices/lab_pin.sym} 360 450 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 580 0 0 {name=MMIPC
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
N 360 580 400 580 {lab=VDD}
C {devices/lab_pin.sym} 400 580 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 700 0 0 {name=MMINC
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
N 360 700 400 700 {lab=VSS}
C {devices/lab_pin.sym} 400 700 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 780 0 0 {name=MMIND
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
N 360 780 400 780 {lab=VSS}
C {devices/lab_pin.sym} 400 780 0 1 {name=l10 lab=VSS}
N 360 810 360 830 {lab=VSS}
C {devices/lab_pin.sym} 360 830 0 1 {name=l11 lab=VSS}
N 360 610 360 670 {lab=A}
N 360 530 360 550 {lab=MIP}
N 360 730 360 750 {lab=MIN}
C {devices/lab_wire.sym} 360 540 0 0 {name=l12 lab=MIP}
C {devices/lab_wire.sym} 360 740 0 0 {name=l13 lab=MIN}
N 320 500 300 500 {lab=D}
N 320 780 300 780 {lab=D}
N 300 500 300 780 {lab=D}
N 320 580 280 580 {lab=CK}
N 320 700 280 700 {lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MMNPB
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
N 620 500 660 500 {lab=VDD}
C {devices/lab_pin.sym} 660 500 0 1 {name=l14 lab=VDD}
N 620 470 620 450 {lab=VDD}
C {devices/lab_pin.sym} 620 450 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 580 0 0 {name=MMNPA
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
N 620 580 660 580 {lab=VDD}
C {devices/lab_pin.sym} 660 580 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MMNNA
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
N 620 700 660 700 {lab=VSS}
C {devices/lab_pin.sym} 660 700 0 1 {name=l17 lab=VSS}
N 620 730 620 750 {lab=VSS}
C {devices/lab_pin.sym} 620 750 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=MMNNB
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
N 860 700 900 700 {lab=VSS}
C {devices/lab_pin.sym} 900 700 0 1 {name=l19 lab=VSS}
N 860 730 860 750 {lab=VSS}
C {devices/lab_pin.sym} 860 750 0 1 {name=l20 lab=VSS}
N 620 610 620 670 {lab=B}
N 860 670 860 640 {lab=B}
N 860 640 620 640 {lab=B}
N 620 530 620 550 {lab=MP}
C {devices/lab_wire.sym} 620 540 0 0 {name=l21 lab=MP}
N 580 580 560 580 {lab=A}
N 580 700 560 700 {lab=A}
N 560 580 560 700 {lab=A}
N 580 500 520 500 {lab=R}
N 520 500 520 400 {lab=R}
N 520 400 780 400 {lab=R}
N 780 400 780 700 {lab=R}
N 780 700 820 700 {lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 640 920 0 1 {name=MMFPD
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
N 620 920 580 920 {lab=VDD}
C {devices/lab_pin.sym} 580 920 0 0 {name=l22 lab=VDD}
N 620 890 620 870 {lab=VDD}
C {devices/lab_pin.sym} 620 870 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1000 0 1 {name=MMFPC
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
N 620 1000 580 1000 {lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 1120 0 1 {name=MMFNC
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
N 620 1120 580 1120 {lab=VSS}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 1 {name=MMFND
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
N 620 1200 580 1200 {lab=VSS}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l26 lab=VSS}
N 620 1230 620 1250 {lab=VSS}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l27 lab=VSS}
N 620 1030 620 1090 {lab=A}
N 620 950 620 970 {lab=MFP}
N 620 1150 620 1170 {lab=MFN}
C {devices/lab_wire.sym} 620 960 0 0 {name=l28 lab=MFP}
C {devices/lab_wire.sym} 620 1160 0 0 {name=l29 lab=MFN}
N 660 920 680 920 {lab=B}
N 660 1200 680 1200 {lab=B}
N 680 920 680 1200 {lab=B}
N 660 1000 700 1000 {lab=CKB}
N 660 1120 700 1120 {lab=CK}
C {devices/lab_pin.sym} 520 500 0 0 {name=l30 lab=R}
N 360 640 560 640 {lab=A}
N 480 640 480 1060 {lab=A}
N 480 1060 620 1060 {lab=A}
C {devices/lab_wire.sym} 420 640 0 0 {name=l31 lab=A}
N 860 640 920 640 {lab=B}
N 920 640 920 920 {lab=B}
N 920 920 680 920 {lab=B}
C {devices/lab_wire.sym} 920 780 0 0 {name=l32 lab=B}
N 0 640 300 640 {lab=D}
N 280 700 200 700 {lab=CKB}
C {devices/lab_pin.sym} 280 580 0 0 {name=l33 lab=CK}
C {devices/lab_pin.sym} 700 1120 0 1 {name=l34 lab=CK}
N 700 1000 980 1000 {lab=CKB}
N 980 1000 980 1340 {lab=CKB}
T {master} 400 360 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MSIPD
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
N 1120 500 1160 500 {lab=VDD}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l35 lab=VDD}
N 1120 470 1120 450 {lab=VDD}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 580 0 0 {name=MSIPC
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
N 1120 580 1160 580 {lab=VDD}
C {devices/lab_pin.sym} 1160 580 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MSINC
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
N 1120 700 1160 700 {lab=VSS}
C {devices/lab_pin.sym} 1160 700 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 780 0 0 {name=MSIND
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
N 1120 780 1160 780 {lab=VSS}
C {devices/lab_pin.sym} 1160 780 0 1 {name=l39 lab=VSS}
N 1120 810 1120 830 {lab=VSS}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l40 lab=VSS}
N 1120 610 1120 670 {lab=C}
N 1120 530 1120 550 {lab=SIP}
N 1120 730 1120 750 {lab=SIN}
C {devices/lab_wire.sym} 1120 540 0 0 {name=l41 lab=SIP}
C {devices/lab_wire.sym} 1120 740 0 0 {name=l42 lab=SIN}
N 1080 500 1060 500 {lab=B}
N 1080 780 1060 780 {lab=B}
N 1060 500 1060 780 {lab=B}
N 1080 580 1040 580 {lab=CKB}
N 1080 700 1040 700 {lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 1360 500 0 0 {name=MSNPB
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
N 1380 500 1420 500 {lab=VDD}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l43 lab=VDD}
N 1380 470 1380 450 {lab=VDD}
C {devices/lab_pin.sym} 1380 450 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 580 0 0 {name=MSNPA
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
N 1380 580 1420 580 {lab=VDD}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 700 0 0 {name=MSNNA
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
N 1380 700 1420 700 {lab=VSS}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l46 lab=VSS}
N 1380 730 1380 750 {lab=VSS}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MSNNB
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
N 1620 700 1660 700 {lab=VSS}
C {devices/lab_pin.sym} 1660 700 0 1 {name=l48 lab=VSS}
N 1620 730 1620 750 {lab=VSS}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l49 lab=VSS}
N 1380 610 1380 670 {lab=E}
N 1620 670 1620 640 {lab=E}
N 1620 640 1380 640 {lab=E}
N 1380 530 1380 550 {lab=SP}
C {devices/lab_wire.sym} 1380 540 0 0 {name=l50 lab=SP}
N 1340 580 1320 580 {lab=C}
N 1340 700 1320 700 {lab=C}
N 1320 580 1320 700 {lab=C}
N 1340 500 1280 500 {lab=R}
N 1280 500 1280 400 {lab=R}
N 1280 400 1540 400 {lab=R}
N 1540 400 1540 700 {lab=R}
N 1540 700 1580 700 {lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 1400 920 0 1 {name=MSFPD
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
N 1380 920 1340 920 {lab=VDD}
C {devices/lab_pin.sym} 1340 920 0 0 {name=l51 lab=VDD}
N 1380 890 1380 870 {lab=VDD}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 1 {name=MSFPC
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
N 1380 1000 1340 1000 {lab=VDD}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 1 {name=MSFNC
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
N 1380 1120 1340 1120 {lab=VSS}
C {devices/lab_pin.sym} 1340 1120 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 1 {name=MSFND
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
N 1380 1200 1340 1200 {lab=VSS}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l55 lab=VSS}
N 1380 1230 1380 1250 {lab=VSS}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l56 lab=VSS}
N 1380 1030 1380 1090 {lab=C}
N 1380 950 1380 970 {lab=SFP}
N 1380 1150 1380 1170 {lab=SFN}
C {devices/lab_wire.sym} 1380 960 0 0 {name=l57 lab=SFP}
C {devices/lab_wire.sym} 1380 1160 0 0 {name=l58 lab=SFN}
N 1420 920 1440 920 {lab=E}
N 1420 1200 1440 1200 {lab=E}
N 1440 920 1440 1200 {lab=E}
N 1420 1000 1460 1000 {lab=CK}
N 1420 1120 1460 1120 {lab=CKB}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l59 lab=R}
N 1120 640 1320 640 {lab=C}
N 1240 640 1240 1060 {lab=C}
N 1240 1060 1380 1060 {lab=C}
C {devices/lab_wire.sym} 1180 640 0 0 {name=l60 lab=C}
N 1620 640 1680 640 {lab=E}
N 1680 640 1680 920 {lab=E}
N 1680 920 1440 920 {lab=E}
C {devices/lab_wire.sym} 1680 780 0 0 {name=l61 lab=E}
N 860 640 1060 640 {lab=B}
C {devices/lab_pin.sym} 1040 700 0 0 {name=l62 lab=CK}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l63 lab=CK}
N 1040 580 1040 340 {lab=CKB}
N 1460 1120 1740 1120 {lab=CKB}
N 1740 1120 1740 1340 {lab=CKB}
N 200 340 1040 340 {lab=CKB}
N 200 1340 980 1340 {lab=CKB}
N 980 1340 1740 1340 {lab=CKB}
T {slave} 1160 360 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 580 0 0 {name=MQP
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
N 1860 580 1900 580 {lab=VDD}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l64 lab=VDD}
N 1860 550 1860 530 {lab=VDD}
C {devices/lab_pin.sym} 1860 530 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 700 0 0 {name=MQN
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
N 1860 700 1900 700 {lab=VSS}
C {devices/lab_pin.sym} 1900 700 0 1 {name=l66 lab=VSS}
N 1860 730 1860 750 {lab=VSS}
C {devices/lab_pin.sym} 1860 750 0 1 {name=l67 lab=VSS}
N 1860 610 1860 670 {lab=Q}
N 1820 580 1800 580 {lab=C}
N 1820 700 1800 700 {lab=C}
N 1800 580 1800 700 {lab=C}
N 1240 640 1240 260 {lab=C}
N 1240 260 1800 260 {lab=C}
N 1800 260 1800 580 {lab=C}
N 1860 640 1980 640 {lab=Q}
N 0 1420 60 1420 {lab=R}
C {devices/lab_pin.sym} 60 1420 0 1 {name=l68 lab=R}
C {devices/ipin.sym} 0 640 0 0 {name=p69 lab=D}
C {devices/ipin.sym} 0 180 0 0 {name=p70 lab=CK}
C {devices/ipin.sym} 0 1420 0 0 {name=p71 lab=R}
C {devices/opin.sym} 1980 640 0 0 {name=p72 lab=Q}
C {devices/iopin.sym} 0 1500 0 1 {name=p73 lab=VDD}
N 0 1500 60 1500 {lab=VDD}
C {devices/lab_pin.sym} 60 1500 0 1 {name=l74 lab=VDD}
C {devices/iopin.sym} 0 1540 0 1 {name=p75 lab=VSS}
N 0 1540 60 1540 {lab=VSS}
C {devices/lab_pin.sym} 60 1540 0 1 {name=l76 lab=VSS}
