v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/logic_pulse.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 300 0 0 {name=MD1P
L=0.35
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
N 240 300 280 300 {lab=VDD}
C {devices/lab_pin.sym} 280 300 0 1 {name=l1 lab=VDD}
N 240 270 240 250 {lab=VDD}
C {devices/lab_pin.sym} 240 250 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 420 0 0 {name=MD1N
L=0.35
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
N 240 420 280 420 {lab=VSS}
C {devices/lab_pin.sym} 280 420 0 1 {name=l3 lab=VSS}
N 240 450 240 470 {lab=VSS}
C {devices/lab_pin.sym} 240 470 0 1 {name=l4 lab=VSS}
N 240 330 240 390 {lab=D1}
N 200 300 180 300 {lab=A}
N 200 420 180 420 {lab=A}
N 180 300 180 420 {lab=A}
N 0 360 180 360 {lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=MD2P
L=0.35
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
N 480 300 520 300 {lab=VDD}
C {devices/lab_pin.sym} 520 300 0 1 {name=l5 lab=VDD}
N 480 270 480 250 {lab=VDD}
C {devices/lab_pin.sym} 480 250 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 420 0 0 {name=MD2N
L=0.35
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
N 480 420 520 420 {lab=VSS}
C {devices/lab_pin.sym} 520 420 0 1 {name=l7 lab=VSS}
N 480 450 480 470 {lab=VSS}
C {devices/lab_pin.sym} 480 470 0 1 {name=l8 lab=VSS}
N 480 330 480 390 {lab=D2}
N 440 300 420 300 {lab=D1}
N 440 420 420 420 {lab=D1}
N 420 300 420 420 {lab=D1}
N 240 360 420 360 {lab=D1}
C {devices/lab_wire.sym} 330 360 0 0 {name=l9 lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MD3P
L=0.35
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
N 720 300 760 300 {lab=VDD}
C {devices/lab_pin.sym} 760 300 0 1 {name=l10 lab=VDD}
N 720 270 720 250 {lab=VDD}
C {devices/lab_pin.sym} 720 250 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=MD3N
L=0.35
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
N 720 420 760 420 {lab=VSS}
C {devices/lab_pin.sym} 760 420 0 1 {name=l12 lab=VSS}
N 720 450 720 470 {lab=VSS}
C {devices/lab_pin.sym} 720 470 0 1 {name=l13 lab=VSS}
N 720 330 720 390 {lab=D3}
N 680 300 660 300 {lab=D2}
N 680 420 660 420 {lab=D2}
N 660 300 660 420 {lab=D2}
N 480 360 660 360 {lab=D2}
C {devices/lab_wire.sym} 570 360 0 0 {name=l14 lab=D2}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MYBPA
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
N 1060 300 1100 300 {lab=VDD}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l15 lab=VDD}
N 1060 270 1060 250 {lab=VDD}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=MYBPB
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
N 1300 300 1340 300 {lab=VDD}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l17 lab=VDD}
N 1300 270 1300 250 {lab=VDD}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=MYBNA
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
N 1060 420 1100 420 {lab=VSS}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MYBNB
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
N 1060 520 1100 520 {lab=VSS}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l20 lab=VSS}
N 1060 550 1060 570 {lab=VSS}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l21 lab=VSS}
N 1060 330 1060 390 {lab=YB}
N 1300 330 1300 360 {lab=YB}
N 1300 360 1060 360 {lab=YB}
N 1060 450 1060 490 {lab=N1}
C {devices/lab_wire.sym} 1060 470 0 0 {name=l22 lab=N1}
N 1020 300 1000 300 {lab=A}
N 1020 420 1000 420 {lab=A}
N 1000 300 1000 420 {lab=A}
N 1020 520 960 520 {lab=D3}
N 960 520 960 600 {lab=D3}
N 960 600 1220 600 {lab=D3}
N 1220 600 1220 300 {lab=D3}
N 1220 300 1260 300 {lab=D3}
N 720 360 860 360 {lab=D3}
N 860 360 860 520 {lab=D3}
N 860 520 960 520 {lab=D3}
C {devices/lab_wire.sym} 860 440 0 0 {name=l23 lab=D3}
N 120 360 120 120 {lab=A}
N 120 120 940 120 {lab=A}
N 940 120 940 360 {lab=A}
N 940 360 1000 360 {lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MYP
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
N 1520 300 1560 300 {lab=VDD}
C {devices/lab_pin.sym} 1560 300 0 1 {name=l24 lab=VDD}
N 1520 270 1520 250 {lab=VDD}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=MYN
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
N 1520 420 1560 420 {lab=VSS}
C {devices/lab_pin.sym} 1560 420 0 1 {name=l26 lab=VSS}
N 1520 450 1520 470 {lab=VSS}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l27 lab=VSS}
N 1520 330 1520 390 {lab=Y}
N 1480 300 1460 300 {lab=YB}
N 1480 420 1460 420 {lab=YB}
N 1460 300 1460 420 {lab=YB}
N 1300 360 1460 360 {lab=YB}
C {devices/lab_wire.sym} 1420 360 0 0 {name=l28 lab=YB}
N 1520 360 1640 360 {lab=Y}
C {devices/ipin.sym} 0 360 0 0 {name=p29 lab=A}
C {devices/opin.sym} 1640 360 0 0 {name=p30 lab=Y}
C {devices/iopin.sym} 0 720 0 1 {name=p31 lab=VDD}
N 0 720 60 720 {lab=VDD}
C {devices/lab_pin.sym} 60 720 0 1 {name=l32 lab=VDD}
C {devices/iopin.sym} 0 760 0 1 {name=p33 lab=VSS}
N 0 760 60 760 {lab=VSS}
C {devices/lab_pin.sym} 60 760 0 1 {name=l34 lab=VSS}
