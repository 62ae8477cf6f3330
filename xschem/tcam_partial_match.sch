v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam.sheets.partial_match; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=PCHB}
N -200 0 -160 0 {lab=PCHB}
C {devices/lab_pin.sym} -160 0 0 1 {name=l2 lab=PCHB}
C {devices/iopin.sym} -200 30 0 1 {name=p3 lab=VDD}
N -200 30 -160 30 {lab=VDD}
C {devices/lab_pin.sym} -160 30 0 1 {name=l4 lab=VDD}
C {devices/iopin.sym} -200 60 0 1 {name=p5 lab=VSS}
N -200 60 -160 60 {lab=VSS}
C {devices/lab_pin.sym} -160 60 0 1 {name=l6 lab=VSS}
T {column 0} 0 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 200 0 0 {name=MPA0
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
C {devices/lab_pin.sym} 140 200 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 1 {name=MKA0
L=1.0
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
C {devices/lab_pin.sym} 280 200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 100 0 1 {name=MKPA0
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
C {devices/lab_pin.sym} 420 100 0 0 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 1 {name=MKNA0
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
C {devices/lab_pin.sym} 420 200 0 0 {name=l10 lab=VSS}
N 140 230 140 300 {lab=ML0A}
N 140 170 140 140 {lab=VDD}
C {devices/lab_pin.sym} 140 140 3 0 {name=l11 lab=VDD}
N 280 230 280 300 {lab=ML0A}
N 280 170 280 140 {lab=VDD}
C {devices/lab_pin.sym} 280 140 3 0 {name=l12 lab=VDD}
N 100 200 80 200 {lab=PCHB}
C {devices/lab_pin.sym} 80 200 0 0 {name=l13 lab=PCHB}
N 420 130 420 150 {lab=KA0}
N 420 150 420 170 {lab=KA0}
N 420 150 340 150 {lab=KA0}
N 340 150 340 200 {lab=KA0}
N 340 200 320 200 {lab=KA0}
C {devices/lab_wire.sym} 380 150 0 0 {name=l14 lab=KA0}
N 420 70 420 40 {lab=VDD}
C {devices/lab_pin.sym} 420 40 3 0 {name=l15 lab=VDD}
N 420 230 420 260 {lab=VSS}
C {devices/lab_pin.sym} 420 260 1 0 {name=l16 lab=VSS}
N 460 100 480 100 {lab=ML0A}
N 480 100 480 200 {lab=ML0A}
N 460 200 480 200 {lab=ML0A}
N 480 200 480 300 {lab=ML0A}
C {devices/iopin.sym} 0 300 0 1 {name=p17 lab=ML0A}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 1 {name=MPB0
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
C {devices/lab_pin.sym} 1460 200 0 0 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MKB0
L=1.0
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
C {devices/lab_pin.sym} 1320 200 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=MKPB0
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
C {devices/lab_pin.sym} 1180 100 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=MKNB0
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
C {devices/lab_pin.sym} 1180 200 0 1 {name=l21 lab=VSS}
N 1460 230 1460 300 {lab=ML0B}
N 1460 170 1460 140 {lab=VDD}
C {devices/lab_pin.sym} 1460 140 3 0 {name=l22 lab=VDD}
N 1320 230 1320 300 {lab=ML0B}
N 1320 170 1320 140 {lab=VDD}
C {devices/lab_pin.sym} 1320 140 3 0 {name=l23 lab=VDD}
N 1500 200 1520 200 {lab=PCHB}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l24 lab=PCHB}
N 1180 130 1180 150 {lab=KB0}
N 1180 150 1180 170 {lab=KB0}
N 1180 150 1260 150 {lab=KB0}
N 1260 150 1260 200 {lab=KB0}
N 1260 200 1280 200 {lab=KB0}
C {devices/lab_wire.sym} 1220 150 0 0 {name=l25 lab=KB0}
N 1180 70 1180 40 {lab=VDD}
C {devices/lab_pin.sym} 1180 40 3 0 {name=l26 lab=VDD}
N 1180 230 1180 260 {lab=VSS}
C {devices/lab_pin.sym} 1180 260 1 0 {name=l27 lab=VSS}
N 1140 100 1120 100 {lab=ML0B}
N 1120 100 1120 200 {lab=ML0B}
N 1140 200 1120 200 {lab=ML0B}
N 1120 200 1120 300 {lab=ML0B}
C {devices/iopin.sym} 1600 300 0 0 {name=p28 lab=ML0B}
C {sky130_fd_pr/pfet_01v8.sym} 680 100 0 0 {name=MOPA0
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 100 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 1 {name=MOPB0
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 200 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 380 0 0 {name=MONA0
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
C {devices/lab_pin.sym} 700 380 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 1 {name=MONB0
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
C {devices/lab_pin.sym} 880 380 0 0 {name=l32 lab=VSS}
N 700 70 700 40 {lab=VDD}
C {devices/lab_pin.sym} 700 40 3 0 {name=l33 lab=VDD}
N 700 130 700 170 {lab=N0}
C {devices/lab_wire.sym} 700 150 0 0 {name=l34 lab=N0}
N 700 410 700 440 {lab=VSS}
C {devices/lab_pin.sym} 700 440 1 0 {name=l35 lab=VSS}
N 880 410 880 440 {lab=VSS}
C {devices/lab_pin.sym} 880 440 1 0 {name=l36 lab=VSS}
N 700 230 700 320 {lab=P0}
N 700 320 700 350 {lab=P0}
N 700 320 790 320 {lab=P0}
N 790 320 880 320 {lab=P0}
N 880 320 880 350 {lab=P0}
N 790 320 790 500 {lab=P0}
N 790 500 1000 500 {lab=P0}
C {devices/opin.sym} 1000 500 0 0 {name=p37 lab=P0}
N 660 100 620 100 {lab=ML0A}
N 620 100 620 300 {lab=ML0A}
N 620 300 620 380 {lab=ML0A}
N 620 380 660 380 {lab=ML0A}
N 740 200 960 200 {lab=ML0B}
N 960 200 960 300 {lab=ML0B}
N 960 300 960 380 {lab=ML0B}
N 960 380 920 380 {lab=ML0B}
N 0 300 480 300 {lab=ML0A}
N 480 300 620 300 {lab=ML0A}
N 1600 300 1120 300 {lab=ML0B}
N 1120 300 960 300 {lab=ML0B}
T {column 1} 0 580 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 780 0 0 {name=MPA1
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
C {devices/lab_pin.sym} 140 780 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 1 {name=MKA1
L=1.0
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
C {devices/lab_pin.sym} 280 780 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 680 0 1 {name=MKPA1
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
C {devices/lab_pin.sym} 420 680 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 1 {name=MKNA1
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
C {devices/lab_pin.sym} 420 780 0 0 {name=l41 lab=VSS}
N 140 810 140 880 {lab=ML1A}
N 140 750 140 720 {lab=VDD}
C {devices/lab_pin.sym} 140 720 3 0 {name=l42 lab=VDD}
N 280 810 280 880 {lab=ML1A}
N 280 750 280 720 {lab=VDD}
C {devices/lab_pin.sym} 280 720 3 0 {name=l43 lab=VDD}
N 100 780 80 780 {lab=PCHB}
C {devices/lab_pin.sym} 80 780 0 0 {name=l44 lab=PCHB}
N 420 710 420 730 {lab=KA1}
N 420 730 420 750 {lab=KA1}
N 420 730 340 730 {lab=KA1}
N 340 730 340 780 {lab=KA1}
N 340 780 320 780 {lab=KA1}
C {devices/lab_wire.sym} 380 730 0 0 {name=l45 lab=KA1}
N 420 650 420 620 {lab=VDD}
C {devices/lab_pin.sym} 420 620 3 0 {name=l46 lab=VDD}
N 420 810 420 840 {lab=VSS}
C {devices/lab_pin.sym} 420 840 1 0 {name=l47 lab=VSS}
N 460 680 480 680 {lab=ML1A}
N 480 680 480 780 {lab=ML1A}
N 460 780 480 780 {lab=ML1A}
N 480 780 480 880 {lab=ML1A}
C {devices/iopin.sym} 0 880 0 1 {name=p48 lab=ML1A}
C {sky130_fd_pr/pfet_01v8.sym} 1480 780 0 1 {name=MPB1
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
C {devices/lab_pin.sym} 1460 780 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 780 0 0 {name=MKB1
L=1.0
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
C {devices/lab_pin.sym} 1320 780 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 680 0 0 {name=MKPB1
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
C {devices/lab_pin.sym} 1180 680 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 780 0 0 {name=MKNB1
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
C {devices/lab_pin.sym} 1180 780 0 1 {name=l52 lab=VSS}
N 1460 810 1460 880 {lab=ML1B}
N 1460 750 1460 720 {lab=VDD}
C {devices/lab_pin.sym} 1460 720 3 0 {name=l53 lab=VDD}
N 1320 810 1320 880 {lab=ML1B}
N 1320 750 1320 720 {lab=VDD}
C {devices/lab_pin.sym} 1320 720 3 0 {name=l54 lab=VDD}
N 1500 780 1520 780 {lab=PCHB}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l55 lab=PCHB}
N 1180 710 1180 730 {lab=KB1}
N 1180 730 1180 750 {lab=KB1}
N 1180 730 1260 730 {lab=KB1}
N 1260 730 1260 780 {lab=KB1}
N 1260 780 1280 780 {lab=KB1}
C {devices/lab_wire.sym} 1220 730 0 0 {name=l56 lab=KB1}
N 1180 650 1180 620 {lab=VDD}
C {devices/lab_pin.sym} 1180 620 3 0 {name=l57 lab=VDD}
N 1180 810 1180 840 {lab=VSS}
C {devices/lab_pin.sym} 1180 840 1 0 {name=l58 lab=VSS}
N 1140 680 1120 680 {lab=ML1B}
N 1120 680 1120 780 {lab=ML1B}
N 1140 780 1120 780 {lab=ML1B}
N 1120 780 1120 880 {lab=ML1B}
C {devices/iopin.sym} 1600 880 0 0 {name=p59 lab=ML1B}
C {sky130_fd_pr/pfet_01v8.sym} 680 680 0 0 {name=MOPA1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 680 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 1 {name=MOPB1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 780 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 960 0 0 {name=MONA1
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
C {devices/lab_pin.sym} 700 960 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 1 {name=MONB1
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
C {devices/lab_pin.sym} 880 960 0 0 {name=l63 lab=VSS}
N 700 650 700 620 {lab=VDD}
C {devices/lab_pin.sym} 700 620 3 0 {name=l64 lab=VDD}
N 700 710 700 750 {lab=N1}
C {devices/lab_wire.sym} 700 730 0 0 {name=l65 lab=N1}
N 700 990 700 1020 {lab=VSS}
C {devices/lab_pin.sym} 700 1020 1 0 {name=l66 lab=VSS}
N 880 990 880 1020 {lab=VSS}
C {devices/lab_pin.sym} 880 1020 1 0 {name=l67 lab=VSS}
N 700 810 700 900 {lab=P1}
N 700 900 700 930 {lab=P1}
N 700 900 790 900 {lab=P1}
N 790 900 880 900 {lab=P1}
N 880 900 880 930 {lab=P1}
N 790 900 790 1080 {lab=P1}
N 790 1080 1000 1080 {lab=P1}
C {devices/opin.sym} 1000 1080 0 0 {name=p68 lab=P1}
N 660 680 620 680 {lab=ML1A}
N 620 680 620 880 {lab=ML1A}
N 620 880 620 960 {lab=ML1A}
N 620 960 660 960 {lab=ML1A}
N 740 780 960 780 {lab=ML1B}
N 960 780 960 880 {lab=ML1B}
N 960 880 960 960 {lab=ML1B}
N 960 960 920 960 {lab=ML1B}
N 0 880 480 880 {lab=ML1A}
N 480 880 620 880 {lab=ML1A}
N 1600 880 1120 880 {lab=ML1B}
N 1120 880 960 880 {lab=ML1B}
