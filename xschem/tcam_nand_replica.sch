v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/nand_replica.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
T {column 0} -140 140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 290 0 1 {name=MVPU0A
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
C {sky130_fd_pr/nfet_01v8.sym} 440 410 0 1 {name=MVPD0A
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
N 460 290 500 290 {lab=VB0}
N 500 290 500 360 {lab=VB0}
N 500 360 500 410 {lab=VB0}
N 500 410 460 410 {lab=VB0}
N 420 260 420 240 {lab=VDD}
C {devices/lab_pin.sym} 420 240 0 0 {name=l1 lab=VDD}
N 420 290 380 290 {lab=VDD}
C {devices/lab_pin.sym} 380 290 0 0 {name=l2 lab=VDD}
N 420 440 420 460 {lab=VSS}
C {devices/lab_pin.sym} 420 460 0 0 {name=l3 lab=VSS}
N 420 410 380 410 {lab=VSS}
C {devices/lab_pin.sym} 380 410 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 310 0 1 {name=MVAC0A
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
N 260 310 300 310 {lab=WL0}
N 220 280 100 280 {lab=BLV}
C {sky130_fd_pr/pfet_01v8.sym} 680 290 0 0 {name=MVPU0B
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
C {sky130_fd_pr/nfet_01v8.sym} 680 410 0 0 {name=MVPD0B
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
N 700 320 700 360 {lab=VB0}
N 700 360 700 380 {lab=VB0}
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
C {sky130_fd_pr/nfet_01v8.sym} 880 330 0 0 {name=MVAC0B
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
N 900 360 700 360 {lab=VB0}
N 860 330 820 330 {lab=WL0}
N 900 300 1020 300 {lab=BLVB}
N 420 340 620 340 {lab=VDD}
N 700 360 500 360 {lab=VB0}
C {sky130_fd_pr/pfet_01v8.sym} 2140 290 0 1 {name=MMPU0A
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
C {sky130_fd_pr/nfet_01v8.sym} 2140 410 0 1 {name=MMPD0A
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
N 2120 320 2120 340 {lab=VSS}
N 2120 340 2120 380 {lab=VSS}
N 2160 290 2200 290 {lab=MB0}
N 2200 290 2200 360 {lab=MB0}
N 2200 360 2200 410 {lab=MB0}
N 2200 410 2160 410 {lab=MB0}
N 2120 260 2120 240 {lab=VDD}
C {devices/lab_pin.sym} 2120 240 0 0 {name=l11 lab=VDD}
N 2120 290 2080 290 {lab=VDD}
C {devices/lab_pin.sym} 2080 290 0 0 {name=l12 lab=VDD}
N 2120 440 2120 460 {lab=VSS}
C {devices/lab_pin.sym} 2120 460 0 0 {name=l13 lab=VSS}
N 2120 410 2080 410 {lab=VSS}
C {devices/lab_pin.sym} 2080 410 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 310 0 1 {name=MMAC0A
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
N 1920 310 1880 310 {lab=VSS}
C {devices/lab_pin.sym} 1880 310 0 0 {name=l15 lab=VSS}
N 1920 340 2120 340 {lab=VSS}
N 1960 310 2000 310 {lab=WL0}
N 1920 280 1800 280 {lab=BLM}
C {sky130_fd_pr/pfet_01v8.sym} 2380 290 0 0 {name=MMPU0B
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
C {sky130_fd_pr/nfet_01v8.sym} 2380 410 0 0 {name=MMPD0B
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
N 2400 320 2400 360 {lab=MB0}
N 2400 360 2400 380 {lab=MB0}
N 2360 290 2320 290 {lab=VSS}
N 2320 290 2320 340 {lab=VSS}
N 2320 340 2320 410 {lab=VSS}
N 2320 410 2360 410 {lab=VSS}
N 2400 260 2400 240 {lab=VDD}
C {devices/lab_pin.sym} 2400 240 0 1 {name=l16 lab=VDD}
N 2400 290 2440 290 {lab=VDD}
C {devices/lab_pin.sym} 2440 290 0 1 {name=l17 lab=VDD}
N 2400 440 2400 460 {lab=VSS}
C {devices/lab_pin.sym} 2400 460 0 1 {name=l18 lab=VSS}
N 2400 410 2440 410 {lab=VSS}
C {devices/lab_pin.sym} 2440 410 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 330 0 0 {name=MMAC0B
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
N 2600 330 2640 330 {lab=VSS}
C {devices/lab_pin.sym} 2640 330 0 1 {name=l20 lab=VSS}
N 2600 360 2400 360 {lab=MB0}
N 2560 330 2520 330 {lab=WL0}
N 2600 300 2720 300 {lab=BLMB}
N 2120 340 2320 340 {lab=VSS}
N 2400 360 2200 360 {lab=MB0}
T {value cell} 505 212 0 0 0.3 0.3 {}
T {mask cell} 2210 212 0 0 0.3 0.3 {}
N 300 310 300 200 {lab=WL0}
N 820 330 820 200 {lab=WL0}
N 2000 310 2000 200 {lab=WL0}
N 2520 330 2520 200 {lab=WL0}
N 0 200 300 200 {lab=WL0}
N 300 200 820 200 {lab=WL0}
N 820 200 2000 200 {lab=WL0}
N 2000 200 2520 200 {lab=WL0}
C {devices/lab_pin.sym} 550 340 0 0 {name=l21 lab=VDD}
C {devices/lab_wire.sym} 590 360 0 0 {name=l22 lab=VB0}
C {devices/lab_pin.sym} 2250 340 0 0 {name=l23 lab=VSS}
C {devices/lab_wire.sym} 2290 360 0 0 {name=l24 lab=MB0}
N 500 410 500 490 {lab=VB0}
N 500 490 375 490 {lab=VB0}
N 375 490 375 580 {lab=VB0}
N 375 580 375 680 {lab=VB0}
N 375 580 405 580 {lab=VB0}
N 375 680 405 680 {lab=VB0}
N 620 410 620 490 {lab=VDD}
N 620 490 745 490 {lab=VDD}
N 745 490 745 580 {lab=VDD}
N 745 580 745 680 {lab=VDD}
N 745 580 715 580 {lab=VDD}
N 745 680 715 680 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 425 580 2 1 {name=MCSP0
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
C {sky130_fd_pr/nfet_01v8.sym} 695 580 0 1 {name=MCSN0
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
C {sky130_fd_pr/nfet_01v8.sym} 425 680 2 1 {name=MCBN0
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
C {sky130_fd_pr/pfet_01v8.sym} 695 680 0 1 {name=MCBP0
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
N 445 580 485 580 {lab=VDD}
C {devices/lab_pin.sym} 485 580 0 1 {name=l25 lab=VDD}
N 445 680 485 680 {lab=VSS}
C {devices/lab_pin.sym} 485 680 0 1 {name=l26 lab=VSS}
N 675 580 635 580 {lab=VSS}
C {devices/lab_pin.sym} 635 580 0 0 {name=l27 lab=VSS}
N 675 680 635 680 {lab=VDD}
C {devices/lab_pin.sym} 635 680 0 0 {name=l28 lab=VDD}
N 445 610 445 630 {lab=G0}
N 445 630 445 650 {lab=G0}
N 675 610 675 630 {lab=G0}
N 675 630 675 650 {lab=G0}
N 445 630 675 630 {lab=G0}
C {devices/lab_wire.sym} 560 630 0 0 {name=l29 lab=G0}
N 675 550 445 550 {lab=SL}
N 445 550 60 550 {lab=SL}
N 445 710 675 710 {lab=SLB}
N 675 710 1060 710 {lab=SLB}
T {compare} 515 498 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 630 0 0 {name=MMAT0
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1470 630 0 1 {name=MDC0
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
model=nfet_01v8
spiceprefix=X
}
N 1220 630 1260 630 {lab=VSS}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l30 lab=VSS}
N 1450 630 1410 630 {lab=VSS}
C {devices/lab_pin.sym} 1410 630 0 0 {name=l31 lab=VSS}
N 675 630 1180 630 {lab=G0}
N 2320 410 2320 630 {lab=VSS}
N 2320 630 1490 630 {lab=VSS}
N 1450 600 1450 580 {lab=ML0L}
N 1450 580 1220 580 {lab=ML0L}
N 1220 580 1220 600 {lab=ML0L}
N 1220 580 1140 580 {lab=ML0L}
C {sky130_fd_pr/pfet_01v8.sym} 1560 690 2 1 {name=MPCH0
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
N 1580 690 1620 690 {lab=VDD}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l32 lab=VDD}
N 1580 720 1580 740 {lab=VDD}
C {devices/lab_pin.sym} 1580 740 0 1 {name=l33 lab=VDD}
N 1220 660 1450 660 {lab=ML0R}
N 1450 660 1580 660 {lab=ML0R}
N 1580 660 1680 660 {lab=ML0R}
N 1540 690 1500 690 {lab=PCHB}
T {chain} 1310 540 0 0 0.3 0.3 {}
T {column 1} -140 840 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 990 0 1 {name=MVPU1A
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
C {sky130_fd_pr/nfet_01v8.sym} 440 1110 0 1 {name=MVPD1A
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
N 420 1020 420 1040 {lab=VDD}
N 420 1040 420 1080 {lab=VDD}
N 460 990 500 990 {lab=VB1}
N 500 990 500 1060 {lab=VB1}
N 500 1060 500 1110 {lab=VB1}
N 500 1110 460 1110 {lab=VB1}
N 420 960 420 940 {lab=VDD}
C {devices/lab_pin.sym} 420 940 0 0 {name=l34 lab=VDD}
N 420 990 380 990 {lab=VDD}
C {devices/lab_pin.sym} 380 990 0 0 {name=l35 lab=VDD}
N 420 1140 420 1160 {lab=VSS}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l36 lab=VSS}
N 420 1110 380 1110 {lab=VSS}
C {devices/lab_pin.sym} 380 1110 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 1010 0 1 {name=MVAC1A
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
N 220 1010 180 1010 {lab=VSS}
C {devices/lab_pin.sym} 180 1010 0 0 {name=l38 lab=VSS}
N 220 1040 420 1040 {lab=VDD}
N 260 1010 300 1010 {lab=WL1}
N 220 980 100 980 {lab=BLV}
C {sky130_fd_pr/pfet_01v8.sym} 680 990 0 0 {name=MVPU1B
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
C {sky130_fd_pr/nfet_01v8.sym} 680 1110 0 0 {name=MVPD1B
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
N 700 1020 700 1060 {lab=VB1}
N 700 1060 700 1080 {lab=VB1}
N 660 990 620 990 {lab=VDD}
N 620 990 620 1040 {lab=VDD}
N 620 1040 620 1110 {lab=VDD}
N 620 1110 660 1110 {lab=VDD}
N 700 960 700 940 {lab=VDD}
C {devices/lab_pin.sym} 700 940 0 1 {name=l39 lab=VDD}
N 700 990 740 990 {lab=VDD}
C {devices/lab_pin.sym} 740 990 0 1 {name=l40 lab=VDD}
N 700 1140 700 1160 {lab=VSS}
C {devices/lab_pin.sym} 700 1160 0 1 {name=l41 lab=VSS}
N 700 1110 740 1110 {lab=VSS}
C {devices/lab_pin.sym} 740 1110 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1030 0 0 {name=MVAC1B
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
N 900 1030 940 1030 {lab=VSS}
C {devices/lab_pin.sym} 940 1030 0 1 {name=l43 lab=VSS}
N 900 1060 700 1060 {lab=VB1}
N 860 1030 820 1030 {lab=WL1}
N 900 1000 1020 1000 {lab=BLVB}
N 420 1040 620 1040 {lab=VDD}
N 700 1060 500 1060 {lab=VB1}
C {sky130_fd_pr/pfet_01v8.sym} 2140 990 0 1 {name=MMPU1A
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
C {sky130_fd_pr/nfet_01v8.sym} 2140 1110 0 1 {name=MMPD1A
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
N 2120 1020 2120 1040 {lab=VSS}
N 2120 1040 2120 1080 {lab=VSS}
N 2160 990 2200 990 {lab=MB1}
N 2200 990 2200 1060 {lab=MB1}
N 2200 1060 2200 1110 {lab=MB1}
N 2200 1110 2160 1110 {lab=MB1}
N 2120 960 2120 940 {lab=VDD}
C {devices/lab_pin.sym} 2120 940 0 0 {name=l44 lab=VDD}
N 2120 990 2080 990 {lab=VDD}
C {devices/lab_pin.sym} 2080 990 0 0 {name=l45 lab=VDD}
N 2120 1140 2120 1160 {lab=VSS}
C {devices/lab_pin.sym} 2120 1160 0 0 {name=l46 lab=VSS}
N 2120 1110 2080 1110 {lab=VSS}
C {devices/lab_pin.sym} 2080 1110 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1010 0 1 {name=MMAC1A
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
N 1920 1010 1880 1010 {lab=VSS}
C {devices/lab_pin.sym} 1880 1010 0 0 {name=l48 lab=VSS}
N 1920 1040 2120 1040 {lab=VSS}
N 1960 1010 2000 1010 {lab=WL1}
N 1920 980 1800 980 {lab=BLM}
C {sky130_fd_pr/pfet_01v8.sym} 2380 990 0 0 {name=MMPU1B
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
C {sky130_fd_pr/nfet_01v8.sym} 2380 1110 0 0 {name=MMPD1B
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
N 2400 1020 2400 1060 {lab=MB1}
N 2400 1060 2400 1080 {lab=MB1}
N 2360 990 2320 990 {lab=VSS}
N 2320 990 2320 1040 {lab=VSS}
N 2320 1040 2320 1110 {lab=VSS}
N 2320 1110 2360 1110 {lab=VSS}
N 2400 960 2400 940 {lab=VDD}
C {devices/lab_pin.sym} 2400 940 0 1 {name=l49 lab=VDD}
N 2400 990 2440 990 {lab=VDD}
C {devices/lab_pin.sym} 2440 990 0 1 {name=l50 lab=VDD}
N 2400 1140 2400 1160 {lab=VSS}
C {devices/lab_pin.sym} 2400 1160 0 1 {name=l51 lab=VSS}
N 2400 1110 2440 1110 {lab=VSS}
C {devices/lab_pin.sym} 2440 1110 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1030 0 0 {name=MMAC1B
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
N 2600 1030 2640 1030 {lab=VSS}
C {devices/lab_pin.sym} 2640 1030 0 1 {name=l53 lab=VSS}
N 2600 1060 2400 1060 {lab=MB1}
N 2560 1030 2520 1030 {lab=WL1}
N 2600 1000 2720 1000 {lab=BLMB}
N 2120 1040 2320 1040 {lab=VSS}
N 2400 1060 2200 1060 {lab=MB1}
T {value cell} 505 912 0 0 0.3 0.3 {}
T {mask cell} 2210 912 0 0 0.3 0.3 {}
N 300 1010 300 900 {lab=WL1}
N 820 1030 820 900 {lab=WL1}
N 2000 1010 2000 900 {lab=WL1}
N 2520 1030 2520 900 {lab=WL1}
N 0 900 300 900 {lab=WL1}
N 300 900 820 900 {lab=WL1}
N 820 900 2000 900 {lab=WL1}
N 2000 900 2520 900 {lab=WL1}
C {devices/lab_pin.sym} 550 1040 0 0 {name=l54 lab=VDD}
C {devices/lab_wire.sym} 590 1060 0 0 {name=l55 lab=VB1}
C {devices/lab_pin.sym} 2250 1040 0 0 {name=l56 lab=VSS}
C {devices/lab_wire.sym} 2290 1060 0 0 {name=l57 lab=MB1}
N 500 1110 500 1190 {lab=VB1}
N 500 1190 375 1190 {lab=VB1}
N 375 1190 375 1280 {lab=VB1}
N 375 1280 375 1380 {lab=VB1}
N 375 1280 405 1280 {lab=VB1}
N 375 1380 405 1380 {lab=VB1}
N 620 1110 620 1190 {lab=VDD}
N 620 1190 745 1190 {lab=VDD}
N 745 1190 745 1280 {lab=VDD}
N 745 1280 745 1380 {lab=VDD}
N 745 1280 715 1280 {lab=VDD}
N 745 1380 715 1380 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 425 1280 2 1 {name=MCSP1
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
C {sky130_fd_pr/nfet_01v8.sym} 695 1280 0 1 {name=MCSN1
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
C {sky130_fd_pr/nfet_01v8.sym} 425 1380 2 1 {name=MCBN1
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
C {sky130_fd_pr/pfet_01v8.sym} 695 1380 0 1 {name=MCBP1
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
N 445 1280 485 1280 {lab=VDD}
C {devices/lab_pin.sym} 485 1280 0 1 {name=l58 lab=VDD}
N 445 1380 485 1380 {lab=VSS}
C {devices/lab_pin.sym} 485 1380 0 1 {name=l59 lab=VSS}
N 675 1280 635 1280 {lab=VSS}
C {devices/lab_pin.sym} 635 1280 0 0 {name=l60 lab=VSS}
N 675 1380 635 1380 {lab=VDD}
C {devices/lab_pin.sym} 635 1380 0 0 {name=l61 lab=VDD}
N 445 1310 445 1330 {lab=G1}
N 445 1330 445 1350 {lab=G1}
N 675 1310 675 1330 {lab=G1}
N 675 1330 675 1350 {lab=G1}
N 445 1330 675 1330 {lab=G1}
C {devices/lab_wire.sym} 560 1330 0 0 {name=l62 lab=G1}
N 675 1250 445 1250 {lab=SL}
N 445 1250 60 1250 {lab=SL}
N 445 1410 675 1410 {lab=SLB}
N 675 1410 1060 1410 {lab=SLB}
T {compare} 515 1198 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1330 0 0 {name=MMAT1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1470 1330 0 1 {name=MDC1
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
model=nfet_01v8
spiceprefix=X
}
N 1220 1330 1260 1330 {lab=VSS}
C {devices/lab_pin.sym} 1260 1330 0 1 {name=l63 lab=VSS}
N 1450 1330 1410 1330 {lab=VSS}
C {devices/lab_pin.sym} 1410 1330 0 0 {name=l64 lab=VSS}
N 675 1330 1180 1330 {lab=G1}
N 2320 1110 2320 1330 {lab=VSS}
N 2320 1330 1490 1330 {lab=VSS}
N 1450 1300 1450 1280 {lab=ML1L}
N 1450 1280 1220 1280 {lab=ML1L}
N 1220 1280 1220 1300 {lab=ML1L}
N 1220 1280 1140 1280 {lab=ML1L}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1390 2 1 {name=MPCH1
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
N 1580 1390 1620 1390 {lab=VDD}
C {devices/lab_pin.sym} 1620 1390 0 1 {name=l65 lab=VDD}
N 1580 1420 1580 1440 {lab=VDD}
C {devices/lab_pin.sym} 1580 1440 0 1 {name=l66 lab=VDD}
N 1220 1360 1450 1360 {lab=ML1R}
N 1450 1360 1580 1360 {lab=ML1R}
N 1580 1360 1680 1360 {lab=ML1R}
N 1540 1390 1500 1390 {lab=PCHB}
T {chain} 1310 1240 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1500 1390 0 0 {name=l67 lab=PCHB}
N 100 110 100 280 {lab=BLV}
N 100 280 100 980 {lab=BLV}
N 1020 110 1020 300 {lab=BLVB}
N 1020 300 1020 1000 {lab=BLVB}
N 1800 110 1800 280 {lab=BLM}
N 1800 280 1800 980 {lab=BLM}
N 2720 110 2720 300 {lab=BLMB}
N 2720 300 2720 1000 {lab=BLMB}
N 60 80 60 550 {lab=SL}
N 60 550 60 1250 {lab=SL}
N 1060 80 1060 710 {lab=SLB}
N 1060 710 1060 1410 {lab=SLB}
N -140 50 -80 50 {lab=VDD}
C {devices/lab_pin.sym} -80 50 0 1 {name=l68 lab=VDD}
N -140 80 -80 80 {lab=VSS}
C {devices/lab_pin.sym} -80 80 0 1 {name=l69 lab=VSS}
C {devices/ipin.sym} 0 200 0 0 {name=p70 lab=WL0}
C {devices/ipin.sym} 0 900 0 0 {name=p71 lab=WL1}
C {devices/ipin.sym} 1500 690 0 0 {name=p72 lab=PCHB}
C {devices/ipin.sym} 60 80 0 0 {name=p73 lab=SL}
C {devices/ipin.sym} 1060 80 0 1 {name=p74 lab=SLB}
C {devices/iopin.sym} 100 110 0 0 {name=p75 lab=BLV}
C {devices/iopin.sym} 1020 110 0 1 {name=p76 lab=BLVB}
C {devices/iopin.sym} 1800 110 0 0 {name=p77 lab=BLM}
C {devices/iopin.sym} 2720 110 0 1 {name=p78 lab=BLMB}
C {devices/iopin.sym} 1140 580 0 1 {name=p79 lab=ML0L}
C {devices/iopin.sym} 1680 660 0 0 {name=p80 lab=ML0R}
C {devices/iopin.sym} 1140 1280 0 1 {name=p81 lab=ML1L}
C {devices/iopin.sym} 1680 1360 0 0 {name=p82 lab=ML1R}
C {devices/iopin.sym} -140 50 0 1 {name=p83 lab=VDD}
C {devices/iopin.sym} -140 80 0 1 {name=p84 lab=VSS}
