v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/repeater.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
T {column 0} 40 30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 180 0 0 {name=MPI0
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
C {sky130_fd_pr/pfet_01v8.sym} 280 180 0 0 {name=MPU0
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
C {sky130_fd_pr/nfet_01v8.sym} 280 360 0 0 {name=MPN0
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
C {sky130_fd_pr/pfet_01v8.sym} 460 180 0 0 {name=MPO0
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
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=MPD0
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
N 260 180 240 180 {lab=ML0L}
N 240 180 240 360 {lab=ML0L}
N 240 360 260 360 {lab=ML0L}
N 40 270 240 270 {lab=ML0L}
N 160 210 160 270 {lab=ML0L}
C {devices/iopin.sym} 40 270 0 1 {name=p1 lab=ML0L}
N 300 210 300 330 {lab=G0}
N 300 270 400 270 {lab=G0}
N 400 270 400 360 {lab=G0}
N 400 360 440 360 {lab=G0}
C {devices/lab_wire.sym} 350 270 0 0 {name=l2 lab=G0}
N 480 210 480 330 {lab=ML0R}
N 480 270 560 270 {lab=ML0R}
C {devices/iopin.sym} 560 270 0 0 {name=p3 lab=ML0R}
N 120 180 100 180 {lab=PCHB}
N 100 180 100 80 {lab=PCHB}
N 440 180 420 180 {lab=PCHB}
N 420 180 420 80 {lab=PCHB}
N 40 80 420 80 {lab=PCHB}
N 160 150 160 120 {lab=VDD}
N 300 150 300 120 {lab=VDD}
N 480 150 480 120 {lab=VDD}
N 300 390 300 420 {lab=VSS}
N 480 390 480 420 {lab=VSS}
N 40 120 480 120 {lab=VDD}
N 40 420 480 420 {lab=VSS}
N 160 180 180 180 {lab=VDD}
C {devices/lab_pin.sym} 180 180 0 1 {name=l4 lab=VDD}
N 300 180 320 180 {lab=VDD}
C {devices/lab_pin.sym} 320 180 0 1 {name=l5 lab=VDD}
N 480 180 500 180 {lab=VDD}
C {devices/lab_pin.sym} 500 180 0 1 {name=l6 lab=VDD}
N 300 360 320 360 {lab=VSS}
C {devices/lab_pin.sym} 320 360 0 1 {name=l7 lab=VSS}
N 480 360 500 360 {lab=VSS}
C {devices/lab_pin.sym} 500 360 0 1 {name=l8 lab=VSS}
C {devices/ipin.sym} 40 80 0 0 {name=p9 lab=PCHB}
C {devices/iopin.sym} 40 120 0 1 {name=p10 lab=VDD}
C {devices/iopin.sym} 40 420 0 1 {name=p11 lab=VSS}
T {column 1} 40 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 620 0 0 {name=MPI1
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
C {sky130_fd_pr/pfet_01v8.sym} 280 620 0 0 {name=MPU1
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
C {sky130_fd_pr/nfet_01v8.sym} 280 800 0 0 {name=MPN1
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
C {sky130_fd_pr/pfet_01v8.sym} 460 620 0 0 {name=MPO1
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
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=MPD1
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
N 260 620 240 620 {lab=ML1L}
N 240 620 240 800 {lab=ML1L}
N 240 800 260 800 {lab=ML1L}
N 40 710 240 710 {lab=ML1L}
N 160 650 160 710 {lab=ML1L}
C {devices/iopin.sym} 40 710 0 1 {name=p12 lab=ML1L}
N 300 650 300 770 {lab=G1}
N 300 710 400 710 {lab=G1}
N 400 710 400 800 {lab=G1}
N 400 800 440 800 {lab=G1}
C {devices/lab_wire.sym} 350 710 0 0 {name=l13 lab=G1}
N 480 650 480 770 {lab=ML1R}
N 480 710 560 710 {lab=ML1R}
C {devices/iopin.sym} 560 710 0 0 {name=p14 lab=ML1R}
N 120 620 100 620 {lab=PCHB}
N 100 620 100 520 {lab=PCHB}
N 440 620 420 620 {lab=PCHB}
N 420 620 420 520 {lab=PCHB}
N 40 520 420 520 {lab=PCHB}
N 160 590 160 560 {lab=VDD}
N 300 590 300 560 {lab=VDD}
N 480 590 480 560 {lab=VDD}
N 300 830 300 860 {lab=VSS}
N 480 830 480 860 {lab=VSS}
N 40 560 480 560 {lab=VDD}
N 40 860 480 860 {lab=VSS}
N 160 620 180 620 {lab=VDD}
C {devices/lab_pin.sym} 180 620 0 1 {name=l15 lab=VDD}
N 300 620 320 620 {lab=VDD}
C {devices/lab_pin.sym} 320 620 0 1 {name=l16 lab=VDD}
N 480 620 500 620 {lab=VDD}
C {devices/lab_pin.sym} 500 620 0 1 {name=l17 lab=VDD}
N 300 800 320 800 {lab=VSS}
C {devices/lab_pin.sym} 320 800 0 1 {name=l18 lab=VSS}
N 480 800 500 800 {lab=VSS}
C {devices/lab_pin.sym} 500 800 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 40 520 0 0 {name=l20 lab=PCHB}
C {devices/lab_pin.sym} 40 560 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 40 860 0 0 {name=l22 lab=VSS}
