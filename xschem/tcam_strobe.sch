v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/strobe.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_logic_inv.sym} 300 400 0 0 {name=xsense}
C {devices/lab_pin.sym} 300 460 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 320 460 0 1 {name=l2 lab=VSS}
C {tcam_logic_delay.sym} 700 400 0 0 {name=xmargin}
C {devices/lab_pin.sym} 700 460 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 720 460 0 1 {name=l4 lab=VSS}
N 440 400 560 400 {lab=RS}
C {devices/lab_wire.sym} 500 400 0 0 {name=l5 lab=RS}
C {tcam_logic_pulse.sym} 1100 400 0 0 {name=xpulse}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l7 lab=VSS}
N 840 400 960 400 {lab=MD}
C {devices/lab_wire.sym} 900 400 0 0 {name=l8 lab=MD}
C {tcam_logic_inv.sym} 1500 400 0 0 {name=xbuffer}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1520 460 0 1 {name=l10 lab=VSS}
N 1240 400 1360 400 {lab=PY}
C {devices/lab_wire.sym} 1300 400 0 0 {name=l11 lab=PY}
C {tcam_logic_inv.sym} 2100 200 0 0 {name=xdrive0}
C {devices/lab_pin.sym} 2100 260 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l13 lab=VSS}
C {tcam_logic_inv.sym} 2100 400 0 0 {name=xdrive1}
C {devices/lab_pin.sym} 2100 460 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 2120 460 0 1 {name=l15 lab=VSS}
C {tcam_logic_inv.sym} 2100 600 0 0 {name=xdrive2}
C {devices/lab_pin.sym} 2100 660 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l17 lab=VSS}
N 1640 400 1900 400 {lab=STBB}
N 1900 200 1900 600 {lab=STBB}
C {devices/lab_wire.sym} 1770 400 0 0 {name=l18 lab=STBB}
N 1900 200 1960 200 {lab=STBB}
N 1900 400 1960 400 {lab=STBB}
N 1900 600 1960 600 {lab=STBB}
N 2240 200 2300 200 {lab=STB}
N 2240 400 2300 400 {lab=STB}
N 2240 600 2300 600 {lab=STB}
N 2300 200 2300 600 {lab=STB}
N 2300 400 2400 400 {lab=STB}
C {devices/ipin.sym} 60 400 0 0 {name=p19 lab=REP}
N 60 400 160 400 {lab=REP}
C {devices/opin.sym} 2400 400 0 0 {name=p20 lab=STB}
C {devices/iopin.sym} 40 700 0 1 {name=p21 lab=VDD}
N 40 700 100 700 {lab=VDD}
C {devices/lab_pin.sym} 100 700 0 1 {name=l22 lab=VDD}
C {devices/iopin.sym} 40 740 0 1 {name=p23 lab=VSS}
N 40 740 100 740 {lab=VSS}
C {devices/lab_pin.sym} 100 740 0 1 {name=l24 lab=VSS}
