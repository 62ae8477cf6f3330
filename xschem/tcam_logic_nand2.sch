v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/logic_nand2.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 140 0 0 {name=MPA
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
C {sky130_fd_pr/pfet_01v8.sym} 460 140 0 0 {name=MPB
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
N 480 140 520 140 {lab=VDD}
C {devices/lab_pin.sym} 520 140 0 1 {name=l3 lab=VDD}
N 480 110 480 90 {lab=VDD}
C {devices/lab_pin.sym} 480 90 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=MNA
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
N 240 260 280 260 {lab=VSS}
C {devices/lab_pin.sym} 280 260 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 360 0 0 {name=MNB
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
N 240 360 280 360 {lab=VSS}
C {devices/lab_pin.sym} 280 360 0 1 {name=l6 lab=VSS}
N 240 390 240 410 {lab=VSS}
C {devices/lab_pin.sym} 240 410 0 1 {name=l7 lab=VSS}
N 240 170 240 230 {lab=Y}
N 480 170 480 200 {lab=Y}
N 480 200 240 200 {lab=Y}
N 240 290 240 330 {lab=N1}
C {devices/lab_wire.sym} 240 310 0 0 {name=l8 lab=N1}
N 200 140 180 140 {lab=A}
N 200 260 180 260 {lab=A}
N 180 140 180 260 {lab=A}
N 200 360 140 360 {lab=B}
N 140 360 140 440 {lab=B}
N 140 440 400 440 {lab=B}
N 400 440 400 140 {lab=B}
N 400 140 440 140 {lab=B}
N 40 200 180 200 {lab=A}
N 40 360 140 360 {lab=B}
N 480 200 600 200 {lab=Y}
C {devices/ipin.sym} 40 200 0 0 {name=p9 lab=A}
C {devices/ipin.sym} 40 360 0 0 {name=p10 lab=B}
C {devices/opin.sym} 600 200 0 0 {name=p11 lab=Y}
C {devices/iopin.sym} 40 500 0 1 {name=p12 lab=VDD}
N 40 500 100 500 {lab=VDD}
C {devices/lab_pin.sym} 100 500 0 1 {name=l13 lab=VDD}
C {devices/iopin.sym} 40 540 0 1 {name=p14 lab=VSS}
N 40 540 100 540 {lab=VSS}
C {devices/lab_pin.sym} 100 540 0 1 {name=l15 lab=VSS}
