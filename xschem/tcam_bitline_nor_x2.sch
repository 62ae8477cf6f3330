v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam.sheets.bitline_array; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_bitline_nor.sym} 140 0 0 0 {name=xb0}
C {tcam_bitline_nor.sym} 660 0 0 0 {name=xb1}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l1 lab=BLPB}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l2 lab=WE}
C {devices/lab_pin.sym} 0 0 0 0 {name=l3 lab=WDATA_B0}
C {devices/lab_pin.sym} 0 20 0 0 {name=l4 lab=WMASK_B0}
C {devices/lab_pin.sym} 0 40 0 0 {name=l5 lab=SAE}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l6 lab=RDATA_B0}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 lab=RMASK_B0}
C {devices/lab_pin.sym} 280 20 0 1 {name=l8 lab=ERROR_B0}
C {devices/lab_pin.sym} 120 -100 1 0 {name=l9 lab=BLX_B0}
C {devices/lab_pin.sym} 140 -100 1 0 {name=l10 lab=BLXB_B0}
C {devices/lab_pin.sym} 160 -100 1 0 {name=l11 lab=BLY_B0}
C {devices/lab_pin.sym} 180 -100 1 0 {name=l12 lab=BLYB_B0}
C {devices/lab_pin.sym} 140 100 3 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 160 100 3 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l15 lab=BLPB}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l16 lab=WE}
C {devices/lab_pin.sym} 520 0 0 0 {name=l17 lab=WDATA_B1}
C {devices/lab_pin.sym} 520 20 0 0 {name=l18 lab=WMASK_B1}
C {devices/lab_pin.sym} 520 40 0 0 {name=l19 lab=SAE}
C {devices/lab_pin.sym} 800 -20 0 1 {name=l20 lab=RDATA_B1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l21 lab=RMASK_B1}
C {devices/lab_pin.sym} 800 20 0 1 {name=l22 lab=ERROR_B1}
C {devices/lab_pin.sym} 640 -100 1 0 {name=l23 lab=BLX_B1}
C {devices/lab_pin.sym} 660 -100 1 0 {name=l24 lab=BLXB_B1}
C {devices/lab_pin.sym} 680 -100 1 0 {name=l25 lab=BLY_B1}
C {devices/lab_pin.sym} 700 -100 1 0 {name=l26 lab=BLYB_B1}
C {devices/lab_pin.sym} 660 100 3 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 680 100 3 0 {name=l28 lab=VSS}
N -1000 -200 -960 -200 {lab=BLPB}
C {devices/ipin.sym} -1000 -200 0 0 {name=p29 lab=BLPB}
C {devices/lab_pin.sym} -960 -200 0 1 {name=l30 lab=BLPB}
N -1000 -170 -960 -170 {lab=WE}
C {devices/ipin.sym} -1000 -170 0 0 {name=p31 lab=WE}
C {devices/lab_pin.sym} -960 -170 0 1 {name=l32 lab=WE}
N -1000 -140 -960 -140 {lab=SAE}
C {devices/ipin.sym} -1000 -140 0 0 {name=p33 lab=SAE}
C {devices/lab_pin.sym} -960 -140 0 1 {name=l34 lab=SAE}
N -1000 -110 -960 -110 {lab=WDATA_B0}
C {devices/ipin.sym} -1000 -110 0 0 {name=p35 lab=WDATA_B0}
C {devices/lab_pin.sym} -960 -110 0 1 {name=l36 lab=WDATA_B0}
N -1000 -80 -960 -80 {lab=WMASK_B0}
C {devices/ipin.sym} -1000 -80 0 0 {name=p37 lab=WMASK_B0}
C {devices/lab_pin.sym} -960 -80 0 1 {name=l38 lab=WMASK_B0}
N -1000 -50 -960 -50 {lab=WDATA_B1}
C {devices/ipin.sym} -1000 -50 0 0 {name=p39 lab=WDATA_B1}
C {devices/lab_pin.sym} -960 -50 0 1 {name=l40 lab=WDATA_B1}
N -1000 -20 -960 -20 {lab=WMASK_B1}
C {devices/ipin.sym} -1000 -20 0 0 {name=p41 lab=WMASK_B1}
C {devices/lab_pin.sym} -960 -20 0 1 {name=l42 lab=WMASK_B1}
N -640 -200 -600 -200 {lab=RDATA_B0}
C {devices/lab_pin.sym} -640 -200 0 0 {name=l43 lab=RDATA_B0}
C {devices/opin.sym} -600 -200 0 0 {name=p44 lab=RDATA_B0}
N -640 -170 -600 -170 {lab=RMASK_B0}
C {devices/lab_pin.sym} -640 -170 0 0 {name=l45 lab=RMASK_B0}
C {devices/opin.sym} -600 -170 0 0 {name=p46 lab=RMASK_B0}
N -640 -140 -600 -140 {lab=ERROR_B0}
C {devices/lab_pin.sym} -640 -140 0 0 {name=l47 lab=ERROR_B0}
C {devices/opin.sym} -600 -140 0 0 {name=p48 lab=ERROR_B0}
N -640 -110 -600 -110 {lab=RDATA_B1}
C {devices/lab_pin.sym} -640 -110 0 0 {name=l49 lab=RDATA_B1}
C {devices/opin.sym} -600 -110 0 0 {name=p50 lab=RDATA_B1}
N -640 -80 -600 -80 {lab=RMASK_B1}
C {devices/lab_pin.sym} -640 -80 0 0 {name=l51 lab=RMASK_B1}
C {devices/opin.sym} -600 -80 0 0 {name=p52 lab=RMASK_B1}
N -640 -50 -600 -50 {lab=ERROR_B1}
C {devices/lab_pin.sym} -640 -50 0 0 {name=l53 lab=ERROR_B1}
C {devices/opin.sym} -600 -50 0 0 {name=p54 lab=ERROR_B1}
N -280 -200 -240 -200 {lab=BLX_B0}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l55 lab=BLX_B0}
C {devices/iopin.sym} -240 -200 0 0 {name=p56 lab=BLX_B0}
N -280 -170 -240 -170 {lab=BLXB_B0}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l57 lab=BLXB_B0}
C {devices/iopin.sym} -240 -170 0 0 {name=p58 lab=BLXB_B0}
N -280 -140 -240 -140 {lab=BLY_B0}
C {devices/lab_pin.sym} -280 -140 0 0 {name=l59 lab=BLY_B0}
C {devices/iopin.sym} -240 -140 0 0 {name=p60 lab=BLY_B0}
N -280 -110 -240 -110 {lab=BLYB_B0}
C {devices/lab_pin.sym} -280 -110 0 0 {name=l61 lab=BLYB_B0}
C {devices/iopin.sym} -240 -110 0 0 {name=p62 lab=BLYB_B0}
N -280 -80 -240 -80 {lab=BLX_B1}
C {devices/lab_pin.sym} -280 -80 0 0 {name=l63 lab=BLX_B1}
C {devices/iopin.sym} -240 -80 0 0 {name=p64 lab=BLX_B1}
N -280 -50 -240 -50 {lab=BLXB_B1}
C {devices/lab_pin.sym} -280 -50 0 0 {name=l65 lab=BLXB_B1}
C {devices/iopin.sym} -240 -50 0 0 {name=p66 lab=BLXB_B1}
N -280 -20 -240 -20 {lab=BLY_B1}
C {devices/lab_pin.sym} -280 -20 0 0 {name=l67 lab=BLY_B1}
C {devices/iopin.sym} -240 -20 0 0 {name=p68 lab=BLY_B1}
N -280 10 -240 10 {lab=BLYB_B1}
C {devices/lab_pin.sym} -280 10 0 0 {name=l69 lab=BLYB_B1}
C {devices/iopin.sym} -240 10 0 0 {name=p70 lab=BLYB_B1}
N -280 40 -240 40 {lab=VDD}
C {devices/lab_pin.sym} -280 40 0 0 {name=l71 lab=VDD}
C {devices/iopin.sym} -240 40 0 0 {name=p72 lab=VDD}
N -280 70 -240 70 {lab=VSS}
C {devices/lab_pin.sym} -280 70 0 0 {name=l73 lab=VSS}
C {devices/iopin.sym} -240 70 0 0 {name=p74 lab=VSS}
