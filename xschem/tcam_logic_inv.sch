v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/logic_inv.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 140 0 0 {name=MP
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
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=MN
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
N 240 170 240 230 {lab=Y}
N 200 140 180 140 {lab=A}
N 200 260 180 260 {lab=A}
N 180 140 180 260 {lab=A}
N 60 200 180 200 {lab=A}
N 240 200 360 200 {lab=Y}
C {devices/ipin.sym} 60 200 0 0 {name=p5 lab=A}
C {devices/opin.sym} 360 200 0 0 {name=p6 lab=Y}
C {devices/iopin.sym} 60 360 0 1 {name=p7 lab=VDD}
N 60 360 120 360 {lab=VDD}
C {devices/lab_pin.sym} 120 360 0 1 {name=l8 lab=VDD}
C {devices/iopin.sym} 60 400 0 1 {name=p9 lab=VSS}
N 60 400 120 400 {lab=VSS}
C {devices/lab_pin.sym} 120 400 0 1 {name=l10 lab=VSS}
