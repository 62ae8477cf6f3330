v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/bitline_rx.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_bitline_nor.sym} 400 300 0 0 {name=xbl}
N 260 260 220 260 {lab=BLPB}
C {devices/lab_pin.sym} 220 260 0 1 {name=l1 lab=BLPB}
N 260 280 220 280 {lab=WE}
C {devices/lab_pin.sym} 220 280 0 1 {name=l2 lab=WE}
N 260 300 220 300 {lab=WDATA}
C {devices/lab_pin.sym} 220 300 0 1 {name=l3 lab=WDATA}
N 260 320 220 320 {lab=WMASK}
C {devices/lab_pin.sym} 220 320 0 1 {name=l4 lab=WMASK}
N 260 340 220 340 {lab=SAE}
C {devices/lab_pin.sym} 220 340 0 1 {name=l5 lab=SAE}
N 540 280 580 280 {lab=RDATA}
C {devices/lab_pin.sym} 580 280 0 0 {name=l6 lab=RDATA}
N 540 300 580 300 {lab=RMASK}
C {devices/lab_pin.sym} 580 300 0 0 {name=l7 lab=RMASK}
N 540 320 580 320 {lab=ERROR}
C {devices/lab_pin.sym} 580 320 0 0 {name=l8 lab=ERROR}
N 380 200 380 160 {lab=BLX}
C {devices/lab_pin.sym} 380 160 0 0 {name=l9 lab=BLX}
N 400 200 400 160 {lab=BLXB}
C {devices/lab_pin.sym} 400 160 0 0 {name=l10 lab=BLXB}
N 420 200 420 160 {lab=BLY}
C {devices/lab_pin.sym} 420 160 0 0 {name=l11 lab=BLY}
N 440 200 440 160 {lab=BLYB}
C {devices/lab_pin.sym} 440 160 0 0 {name=l12 lab=BLYB}
N 400 400 400 440 {lab=VDD}
C {devices/lab_pin.sym} 400 440 0 0 {name=l13 lab=VDD}
N 420 400 420 440 {lab=VSS}
C {devices/lab_pin.sym} 420 440 0 0 {name=l14 lab=VSS}
C {tcam_bitline_replica_nor.sym} 1000 300 0 0 {name=xr}
N 860 280 820 280 {lab=RD}
C {devices/lab_pin.sym} 820 280 0 1 {name=l15 lab=RD}
N 860 300 820 300 {lab=PHASE}
C {devices/lab_pin.sym} 820 300 0 1 {name=l16 lab=PHASE}
N 860 320 820 320 {lab=BLPB}
C {devices/lab_pin.sym} 820 320 0 1 {name=l17 lab=BLPB}
N 860 340 820 340 {lab=WE}
C {devices/lab_pin.sym} 820 340 0 1 {name=l18 lab=WE}
N 1140 300 1180 300 {lab=SAE}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l19 lab=SAE}
N 1000 380 1000 420 {lab=VDD}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l20 lab=VDD}
N 1020 380 1020 420 {lab=VSS}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l21 lab=VSS}
C {devices/ipin.sym} -200 100 0 0 {name=p22 lab=BLPB}
N -200 100 -140 100 {lab=BLPB}
C {devices/lab_pin.sym} -140 100 0 1 {name=l23 lab=BLPB}
C {devices/ipin.sym} -200 140 0 0 {name=p24 lab=WE}
N -200 140 -140 140 {lab=WE}
C {devices/lab_pin.sym} -140 140 0 1 {name=l25 lab=WE}
C {devices/ipin.sym} -200 180 0 0 {name=p26 lab=WDATA}
N -200 180 -140 180 {lab=WDATA}
C {devices/lab_pin.sym} -140 180 0 1 {name=l27 lab=WDATA}
C {devices/ipin.sym} -200 220 0 0 {name=p28 lab=WMASK}
N -200 220 -140 220 {lab=WMASK}
C {devices/lab_pin.sym} -140 220 0 1 {name=l29 lab=WMASK}
C {devices/ipin.sym} -200 260 0 0 {name=p30 lab=SAE}
N -200 260 -140 260 {lab=SAE}
C {devices/lab_pin.sym} -140 260 0 1 {name=l31 lab=SAE}
C {devices/ipin.sym} -200 300 0 0 {name=p32 lab=RD}
N -200 300 -140 300 {lab=RD}
C {devices/lab_pin.sym} -140 300 0 1 {name=l33 lab=RD}
C {devices/ipin.sym} -200 340 0 0 {name=p34 lab=PHASE}
N -200 340 -140 340 {lab=PHASE}
C {devices/lab_pin.sym} -140 340 0 1 {name=l35 lab=PHASE}
C {devices/opin.sym} -200 380 0 0 {name=p36 lab=RDATA}
N -200 380 -140 380 {lab=RDATA}
C {devices/lab_pin.sym} -140 380 0 1 {name=l37 lab=RDATA}
C {devices/opin.sym} -200 420 0 0 {name=p38 lab=RMASK}
N -200 420 -140 420 {lab=RMASK}
C {devices/lab_pin.sym} -140 420 0 1 {name=l39 lab=RMASK}
C {devices/opin.sym} -200 460 0 0 {name=p40 lab=ERROR}
N -200 460 -140 460 {lab=ERROR}
C {devices/lab_pin.sym} -140 460 0 1 {name=l41 lab=ERROR}
C {devices/iopin.sym} -200 500 0 0 {name=p42 lab=BLX}
N -200 500 -140 500 {lab=BLX}
C {devices/lab_pin.sym} -140 500 0 1 {name=l43 lab=BLX}
C {devices/iopin.sym} -200 540 0 0 {name=p44 lab=BLXB}
N -200 540 -140 540 {lab=BLXB}
C {devices/lab_pin.sym} -140 540 0 1 {name=l45 lab=BLXB}
C {devices/iopin.sym} -200 580 0 0 {name=p46 lab=BLY}
N -200 580 -140 580 {lab=BLY}
C {devices/lab_pin.sym} -140 580 0 1 {name=l47 lab=BLY}
C {devices/iopin.sym} -200 620 0 0 {name=p48 lab=BLYB}
N -200 620 -140 620 {lab=BLYB}
C {devices/lab_pin.sym} -140 620 0 1 {name=l49 lab=BLYB}
C {devices/iopin.sym} -200 660 0 0 {name=p50 lab=VDD}
N -200 660 -140 660 {lab=VDD}
C {devices/lab_pin.sym} -140 660 0 1 {name=l51 lab=VDD}
C {devices/iopin.sym} -200 700 0 0 {name=p52 lab=VSS}
N -200 700 -140 700 {lab=VSS}
C {devices/lab_pin.sym} -140 700 0 1 {name=l53 lab=VSS}
