v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/logic_delay.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 180 0 0 {name=M1P
L=0.3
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
N 240 180 280 180 {lab=VDD}
C {devices/lab_pin.sym} 280 180 0 1 {name=l1 lab=VDD}
N 240 150 240 130 {lab=VDD}
C {devices/lab_pin.sym} 240 130 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 300 0 0 {name=M1N
L=0.3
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
N 240 300 280 300 {lab=VSS}
C {devices/lab_pin.sym} 280 300 0 1 {name=l3 lab=VSS}
N 240 330 240 350 {lab=VSS}
C {devices/lab_pin.sym} 240 350 0 1 {name=l4 lab=VSS}
N 240 210 240 270 {lab=N1}
N 200 180 180 180 {lab=A}
N 200 300 180 300 {lab=A}
N 180 180 180 300 {lab=A}
N 0 240 180 240 {lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 460 180 0 0 {name=M2P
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
N 480 180 520 180 {lab=VDD}
C {devices/lab_pin.sym} 520 180 0 1 {name=l5 lab=VDD}
N 480 150 480 130 {lab=VDD}
C {devices/lab_pin.sym} 480 130 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M2N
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
N 480 300 520 300 {lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l7 lab=VSS}
N 480 330 480 350 {lab=VSS}
C {devices/lab_pin.sym} 480 350 0 1 {name=l8 lab=VSS}
N 480 210 480 270 {lab=N2}
N 440 180 420 180 {lab=N1}
N 440 300 420 300 {lab=N1}
N 420 180 420 300 {lab=N1}
N 240 240 420 240 {lab=N1}
C {devices/lab_wire.sym} 330 240 0 0 {name=l9 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 700 180 0 0 {name=M3P
L=0.3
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
N 720 180 760 180 {lab=VDD}
C {devices/lab_pin.sym} 760 180 0 1 {name=l10 lab=VDD}
N 720 150 720 130 {lab=VDD}
C {devices/lab_pin.sym} 720 130 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M3N
L=0.3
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
N 720 300 760 300 {lab=VSS}
C {devices/lab_pin.sym} 760 300 0 1 {name=l12 lab=VSS}
N 720 330 720 350 {lab=VSS}
C {devices/lab_pin.sym} 720 350 0 1 {name=l13 lab=VSS}
N 720 210 720 270 {lab=N3}
N 680 180 660 180 {lab=N2}
N 680 300 660 300 {lab=N2}
N 660 180 660 300 {lab=N2}
N 480 240 660 240 {lab=N2}
C {devices/lab_wire.sym} 570 240 0 0 {name=l14 lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 940 180 0 0 {name=M4P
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
N 960 180 1000 180 {lab=VDD}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l15 lab=VDD}
N 960 150 960 130 {lab=VDD}
C {devices/lab_pin.sym} 960 130 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 300 0 0 {name=M4N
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
N 960 300 1000 300 {lab=VSS}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l17 lab=VSS}
N 960 330 960 350 {lab=VSS}
C {devices/lab_pin.sym} 960 350 0 1 {name=l18 lab=VSS}
N 960 210 960 270 {lab=Y}
N 920 180 900 180 {lab=N3}
N 920 300 900 300 {lab=N3}
N 900 180 900 300 {lab=N3}
N 720 240 900 240 {lab=N3}
C {devices/lab_wire.sym} 810 240 0 0 {name=l19 lab=N3}
N 960 240 1080 240 {lab=Y}
C {devices/ipin.sym} 0 240 0 0 {name=p20 lab=A}
C {devices/opin.sym} 1080 240 0 0 {name=p21 lab=Y}
C {devices/iopin.sym} 0 480 0 1 {name=p22 lab=VDD}
N 0 480 60 480 {lab=VDD}
C {devices/lab_pin.sym} 60 480 0 1 {name=l23 lab=VDD}
C {devices/iopin.sym} 0 520 0 1 {name=p24 lab=VSS}
N 0 520 60 520 {lab=VSS}
C {devices/lab_pin.sym} 60 520 0 1 {name=l25 lab=VSS}
