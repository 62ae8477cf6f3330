v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/precharge.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 200 0 0 {name=MPRE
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
N 200 200 240 200 {lab=VDD}
C {devices/lab_pin.sym} 240 200 0 1 {name=l1 lab=VDD}
N 200 170 200 150 {lab=VDD}
C {devices/lab_pin.sym} 200 150 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 200 0 0 {name=MKEEP
L=0.45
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
N 360 200 400 200 {lab=VDD}
C {devices/lab_pin.sym} 400 200 0 1 {name=l3 lab=VDD}
N 360 170 360 150 {lab=VDD}
C {devices/lab_pin.sym} 360 150 0 1 {name=l4 lab=VDD}
N 200 230 200 260 {lab=ML}
N 200 260 360 260 {lab=ML}
N 360 260 360 230 {lab=ML}
N 160 200 120 200 {lab=PREB}
N 200 260 120 260 {lab=ML}
C {sky130_fd_pr/pfet_01v8.sym} 580 200 0 0 {name=MSP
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
N 600 200 640 200 {lab=VDD}
C {devices/lab_pin.sym} 640 200 0 1 {name=l5 lab=VDD}
N 600 170 600 150 {lab=VDD}
C {devices/lab_pin.sym} 600 150 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 320 0 0 {name=MSN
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
N 600 320 640 320 {lab=VSS}
C {devices/lab_pin.sym} 640 320 0 1 {name=l7 lab=VSS}
N 600 350 600 370 {lab=VSS}
C {devices/lab_pin.sym} 600 370 0 1 {name=l8 lab=VSS}
N 600 230 600 290 {lab=MLB}
N 560 200 540 200 {lab=ML}
N 560 320 540 320 {lab=ML}
N 540 200 540 320 {lab=ML}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MOP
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
N 860 200 900 200 {lab=VDD}
C {devices/lab_pin.sym} 900 200 0 1 {name=l9 lab=VDD}
N 860 170 860 150 {lab=VDD}
C {devices/lab_pin.sym} 860 150 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=MON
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
N 860 320 900 320 {lab=VSS}
C {devices/lab_pin.sym} 900 320 0 1 {name=l11 lab=VSS}
N 860 350 860 370 {lab=VSS}
C {devices/lab_pin.sym} 860 370 0 1 {name=l12 lab=VSS}
N 860 230 860 290 {lab=MLS}
N 820 200 800 200 {lab=MLB}
N 820 320 800 320 {lab=MLB}
N 800 200 800 320 {lab=MLB}
N 360 260 540 260 {lab=ML}
N 600 260 800 260 {lab=MLB}
N 860 260 940 260 {lab=MLS}
C {devices/lab_wire.sym} 700 260 0 0 {name=l13 lab=MLB}
N 320 200 300 200 {lab=MLB}
N 300 200 300 120 {lab=MLB}
N 300 120 720 120 {lab=MLB}
N 720 120 720 260 {lab=MLB}
C {devices/ipin.sym} 120 200 0 0 {name=p14 lab=PREB}
C {devices/iopin.sym} 120 260 0 0 {name=p15 lab=ML}
C {devices/opin.sym} 940 260 0 1 {name=p16 lab=MLS}
C {devices/iopin.sym} 80 420 0 1 {name=p17 lab=VDD}
N 80 420 140 420 {lab=VDD}
C {devices/lab_pin.sym} 140 420 0 1 {name=l18 lab=VDD}
C {devices/iopin.sym} 80 460 0 1 {name=p19 lab=VSS}
N 80 460 140 460 {lab=VSS}
C {devices/lab_pin.sym} 140 460 0 1 {name=l20 lab=VSS}
