v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/logic_nor2.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 160 0 0 {name=MPB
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
N 240 160 280 160 {lab=VDD}
C {devices/lab_pin.sym} 280 160 0 1 {name=l1 lab=VDD}
N 240 130 240 110 {lab=VDD}
C {devices/lab_pin.sym} 240 110 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 240 0 0 {name=MPA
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
N 240 240 280 240 {lab=VDD}
C {devices/lab_pin.sym} 280 240 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 360 0 0 {name=MNA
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
N 240 360 280 360 {lab=VSS}
C {devices/lab_pin.sym} 280 360 0 1 {name=l4 lab=VSS}
N 240 390 240 410 {lab=VSS}
C {devices/lab_pin.sym} 240 410 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=MNB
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
N 480 360 520 360 {lab=VSS}
C {devices/lab_pin.sym} 520 360 0 1 {name=l6 lab=VSS}
N 480 390 480 410 {lab=VSS}
C {devices/lab_pin.sym} 480 410 0 1 {name=l7 lab=VSS}
N 240 270 240 330 {lab=Y}
N 480 330 480 300 {lab=Y}
N 480 300 240 300 {lab=Y}
N 240 190 240 210 {lab=P1}
C {devices/lab_wire.sym} 240 200 0 0 {name=l8 lab=P1}
N 200 240 180 240 {lab=A}
N 200 360 180 360 {lab=A}
N 180 240 180 360 {lab=A}
N 200 160 140 160 {lab=B}
N 140 160 140 60 {lab=B}
N 140 60 400 60 {lab=B}
N 400 60 400 360 {lab=B}
N 400 360 440 360 {lab=B}
N 40 300 180 300 {lab=A}
N 40 160 140 160 {lab=B}
N 480 300 600 300 {lab=Y}
C {devices/ipin.sym} 40 300 0 0 {name=p9 lab=A}
C {devices/ipin.sym} 40 160 0 0 {name=p10 lab=B}
C {devices/opin.sym} 600 300 0 0 {name=p11 lab=Y}
C {devices/iopin.sym} 40 500 0 1 {name=p12 lab=VDD}
N 40 500 100 500 {lab=VDD}
C {devices/lab_pin.sym} 100 500 0 1 {name=l13 lab=VDD}
C {devices/iopin.sym} 40 540 0 1 {name=p14 lab=VSS}
N 40 540 100 540 {lab=VSS}
C {devices/lab_pin.sym} 100 540 0 1 {name=l15 lab=VSS}
