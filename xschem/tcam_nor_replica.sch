v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/nor_cell.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 290 0 1 {name=MXPUA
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
C {sky130_fd_pr/nfet_01v8.sym} 440 410 0 1 {name=MXPDA
L=0.15
W=0.64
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
N 420 320 420 340 {lab=VDD}
N 420 340 420 380 {lab=VDD}
N 460 290 500 290 {lab=XB}
N 500 290 500 360 {lab=XB}
N 500 360 500 410 {lab=XB}
N 500 410 460 410 {lab=XB}
N 420 260 420 240 {lab=VDD}
C {devices/lab_pin.sym} 420 240 0 0 {name=l1 lab=VDD}
N 420 290 380 290 {lab=VDD}
C {devices/lab_pin.sym} 380 290 0 0 {name=l2 lab=VDD}
N 420 440 420 460 {lab=VSS}
C {devices/lab_pin.sym} 420 460 0 0 {name=l3 lab=VSS}
N 420 410 380 410 {lab=VSS}
C {devices/lab_pin.sym} 380 410 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 310 0 1 {name=MXACA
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
N 220 310 180 310 {lab=VSS}
C {devices/lab_pin.sym} 180 310 0 0 {name=l5 lab=VSS}
N 220 340 420 340 {lab=VDD}
N 260 310 300 310 {lab=WL}
N 220 280 100 280 {lab=BLX}
C {sky130_fd_pr/pfet_01v8.sym} 680 290 0 0 {name=MXPUB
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
C {sky130_fd_pr/nfet_01v8.sym} 680 410 0 0 {name=MXPDB
L=0.15
W=0.64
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
N 700 320 700 360 {lab=XB}
N 700 360 700 380 {lab=XB}
N 660 290 620 290 {lab=VDD}
N 620 290 620 340 {lab=VDD}
N 620 340 620 410 {lab=VDD}
N 620 410 660 410 {lab=VDD}
N 700 260 700 240 {lab=VDD}
C {devices/lab_pin.sym} 700 240 0 1 {name=l6 lab=VDD}
N 700 290 740 290 {lab=VDD}
C {devices/lab_pin.sym} 740 290 0 1 {name=l7 lab=VDD}
N 700 440 700 460 {lab=VSS}
C {devices/lab_pin.sym} 700 460 0 1 {name=l8 lab=VSS}
N 700 410 740 410 {lab=VSS}
C {devices/lab_pin.sym} 740 410 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 330 0 0 {name=MXACB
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
N 900 330 940 330 {lab=VSS}
C {devices/lab_pin.sym} 940 330 0 1 {name=l10 lab=VSS}
N 900 360 700 360 {lab=XB}
N 860 330 820 330 {lab=WL}
N 900 300 1020 300 {lab=BLXB}
N 420 340 620 340 {lab=VDD}
N 700 360 500 360 {lab=XB}
C {devices/lab_pin.sym} 550 340 0 0 {name=l11 lab=VDD}
C {devices/lab_wire.sym} 590 360 0 0 {name=l12 lab=XB}
T {X latch, X tied to VDD} 520 212 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 290 0 1 {name=MYPUA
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 410 0 1 {name=MYPDA
L=0.15
W=0.64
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
N 1420 320 1420 340 {lab=VDD}
N 1420 340 1420 380 {lab=VDD}
N 1460 290 1500 290 {lab=YB}
N 1500 290 1500 360 {lab=YB}
N 1500 360 1500 410 {lab=YB}
N 1500 410 1460 410 {lab=YB}
N 1420 260 1420 240 {lab=VDD}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l13 lab=VDD}
N 1420 290 1380 290 {lab=VDD}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l14 lab=VDD}
N 1420 440 1420 460 {lab=VSS}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l15 lab=VSS}
N 1420 410 1380 410 {lab=VSS}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 310 0 1 {name=MYACA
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
N 1220 310 1180 310 {lab=VSS}
C {devices/lab_pin.sym} 1180 310 0 0 {name=l17 lab=VSS}
N 1220 340 1420 340 {lab=VDD}
N 1260 310 1300 310 {lab=WL}
N 1220 280 1100 280 {lab=BLY}
C {sky130_fd_pr/pfet_01v8.sym} 1680 290 0 0 {name=MYPUB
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 410 0 0 {name=MYPDB
L=0.15
W=0.64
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
N 1700 320 1700 360 {lab=YB}
N 1700 360 1700 380 {lab=YB}
N 1660 290 1620 290 {lab=VDD}
N 1620 290 1620 340 {lab=VDD}
N 1620 340 1620 410 {lab=VDD}
N 1620 410 1660 410 {lab=VDD}
N 1700 260 1700 240 {lab=VDD}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l18 lab=VDD}
N 1700 290 1740 290 {lab=VDD}
C {devices/lab_pin.sym} 1740 290 0 1 {name=l19 lab=VDD}
N 1700 440 1700 460 {lab=VSS}
C {devices/lab_pin.sym} 1700 460 0 1 {name=l20 lab=VSS}
N 1700 410 1740 410 {lab=VSS}
C {devices/lab_pin.sym} 1740 410 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 330 0 0 {name=MYACB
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
N 1900 330 1940 330 {lab=VSS}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l22 lab=VSS}
N 1900 360 1700 360 {lab=YB}
N 1860 330 1820 330 {lab=WL}
N 1900 300 2020 300 {lab=BLYB}
N 1420 340 1620 340 {lab=VDD}
N 1700 360 1500 360 {lab=YB}
C {devices/lab_pin.sym} 1550 340 0 0 {name=l23 lab=VDD}
C {devices/lab_wire.sym} 1590 360 0 0 {name=l24 lab=YB}
T {Y latch, Y tied to VDD} 1520 212 0 0 0.3 0.3 {}
N 300 310 300 200 {lab=WL}
N 820 330 820 200 {lab=WL}
N 1300 310 1300 200 {lab=WL}
N 1820 330 1820 200 {lab=WL}
N 40 200 300 200 {lab=WL}
N 300 200 820 200 {lab=WL}
N 820 200 1300 200 {lab=WL}
N 1300 200 1820 200 {lab=WL}
C {sky130_fd_pr/nfet_01v8.sym} 750 640 0 0 {name=MSL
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
C {sky130_fd_pr/nfet_01v8.sym} 750 740 0 0 {name=MSX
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
N 770 640 810 640 {lab=VSS}
C {devices/lab_pin.sym} 810 640 0 1 {name=l25 lab=VSS}
N 770 740 810 740 {lab=VSS}
C {devices/lab_pin.sym} 810 740 0 1 {name=l26 lab=VSS}
N 770 770 770 790 {lab=VSS}
C {devices/lab_pin.sym} 770 790 0 1 {name=l27 lab=VSS}
N 770 670 770 710 {lab=NSL}
C {devices/lab_wire.sym} 770 690 0 0 {name=l28 lab=NSL}
N 620 410 620 740 {lab=VDD}
N 620 740 730 740 {lab=VDD}
N 730 640 690 640 {lab=SL}
N 770 610 770 590 {lab=ML}
C {sky130_fd_pr/nfet_01v8.sym} 1490 640 0 1 {name=MSLB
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
C {sky130_fd_pr/nfet_01v8.sym} 1490 740 0 1 {name=MSY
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
N 1470 640 1430 640 {lab=VSS}
C {devices/lab_pin.sym} 1430 640 0 0 {name=l29 lab=VSS}
N 1470 740 1430 740 {lab=VSS}
C {devices/lab_pin.sym} 1430 740 0 0 {name=l30 lab=VSS}
N 1470 770 1470 790 {lab=VSS}
C {devices/lab_pin.sym} 1470 790 0 0 {name=l31 lab=VSS}
N 1470 670 1470 710 {lab=NSLB}
C {devices/lab_wire.sym} 1470 690 0 0 {name=l32 lab=NSLB}
N 1620 410 1620 740 {lab=VDD}
N 1620 740 1510 740 {lab=VDD}
N 1510 640 1550 640 {lab=SLB}
N 1470 610 1470 590 {lab=ML}
N 770 590 1120 590 {lab=ML}
N 1120 590 1470 590 {lab=ML}
N 1120 590 1120 550 {lab=ML}
T {match-line stacks} 1030 510 0 0 0.3 0.3 {}
N 100 110 100 280 {lab=BLX}
N 1020 110 1020 300 {lab=BLXB}
N 1100 110 1100 280 {lab=BLY}
N 2020 110 2020 300 {lab=BLYB}
N -140 80 -80 80 {lab=VDD}
C {devices/lab_pin.sym} -80 80 0 1 {name=l33 lab=VDD}
N -140 110 -80 110 {lab=VSS}
C {devices/lab_pin.sym} -80 110 0 1 {name=l34 lab=VSS}
C {devices/ipin.sym} 40 200 0 0 {name=p35 lab=WL}
C {devices/ipin.sym} 690 640 0 0 {name=p36 lab=SL}
C {devices/ipin.sym} 1550 640 0 1 {name=p37 lab=SLB}
C {devices/iopin.sym} 100 110 0 0 {name=p38 lab=BLX}
C {devices/iopin.sym} 1020 110 0 1 {name=p39 lab=BLXB}
C {devices/iopin.sym} 1100 110 0 0 {name=p40 lab=BLY}
C {devices/iopin.sym} 2020 110 0 1 {name=p41 lab=BLYB}
C {devices/iopin.sym} 1120 550 0 0 {name=p42 lab=ML}
C {devices/iopin.sym} -140 80 0 1 {name=p43 lab=VDD}
C {devices/iopin.sym} -140 110 0 1 {name=p44 lab=VSS}
