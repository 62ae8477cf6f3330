v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/starter.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
T {column 0} 180 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 140 0 0 {name=MPCH0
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
C {sky130_fd_pr/nfet_01v8.sym} 240 260 0 0 {name=MEVAL0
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
N 260 170 260 230 {lab=ML0}
N 260 200 340 200 {lab=ML0}
C {devices/iopin.sym} 340 200 0 0 {name=p1 lab=ML0}
N 180 40 180 140 {lab=PCHB}
N 180 140 220 140 {lab=PCHB}
N 180 340 180 260 {lab=EVAL}
N 180 260 220 260 {lab=EVAL}
N 260 110 260 80 {lab=VDD}
N 260 290 260 300 {lab=VSS}
N 260 140 280 140 {lab=VDD}
C {devices/lab_pin.sym} 280 140 0 1 {name=l2 lab=VDD}
N 260 260 280 260 {lab=VSS}
C {devices/lab_pin.sym} 280 260 0 1 {name=l3 lab=VSS}
T {column 1} 480 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 140 0 0 {name=MPCH1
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
C {sky130_fd_pr/nfet_01v8.sym} 540 260 0 0 {name=MEVAL1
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
N 560 170 560 230 {lab=ML1}
N 560 200 640 200 {lab=ML1}
C {devices/iopin.sym} 640 200 0 0 {name=p4 lab=ML1}
N 480 40 480 140 {lab=PCHB}
N 480 140 520 140 {lab=PCHB}
N 480 340 480 260 {lab=EVAL}
N 480 260 520 260 {lab=EVAL}
N 560 110 560 80 {lab=VDD}
N 560 290 560 300 {lab=VSS}
N 560 140 580 140 {lab=VDD}
C {devices/lab_pin.sym} 580 140 0 1 {name=l5 lab=VDD}
N 560 260 580 260 {lab=VSS}
C {devices/lab_pin.sym} 580 260 0 1 {name=l6 lab=VSS}
N 40 40 480 40 {lab=PCHB}
N 40 340 480 340 {lab=EVAL}
N 40 80 560 80 {lab=VDD}
N 40 300 560 300 {lab=VSS}
C {devices/ipin.sym} 40 40 0 0 {name=p7 lab=PCHB}
C {devices/ipin.sym} 40 340 0 0 {name=p8 lab=EVAL}
C {devices/iopin.sym} 40 80 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} 40 300 0 1 {name=p10 lab=VSS}
