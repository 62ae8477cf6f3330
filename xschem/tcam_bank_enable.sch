v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by pipit_tcam/sheets/bank_enable.py; edit the generator, not this file} 0 -80 0 0 0.3 0.3 {}
C {tcam_logic_latch.sym} 1200 200 0 0 {name=xlatch0}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l3 lab=STB1}
N 1340 200 1440 200 {lab=BEN0}
C {tcam_logic_latch.sym} 1200 520 0 0 {name=xlatch1}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l6 lab=STB1}
N 1340 520 1440 520 {lab=BEN1}
C {tcam_logic_latch.sym} 1200 840 0 0 {name=xlatch2}
C {devices/lab_pin.sym} 1200 920 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 1220 920 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1060 840 0 0 {name=l9 lab=STB1}
N 1340 840 1440 840 {lab=BEN2}
C {tcam_logic_nor2.sym} 600 820 0 0 {name=xnone}
C {devices/lab_pin.sym} 600 880 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 620 880 0 1 {name=l11 lab=VSS}
N 740 820 1060 820 {lab=NONE}
C {devices/lab_wire.sym} 800 820 0 0 {name=l12 lab=NONE}
N 0 180 1060 180 {lab=ML0}
N 200 180 200 820 {lab=ML0}
N 200 820 460 820 {lab=ML0}
N 0 500 1060 500 {lab=ML1}
N 160 500 160 840 {lab=ML1}
N 160 840 460 840 {lab=ML1}
C {tcam_logic_pulse.sym} 600 1100 0 0 {name=xclear}
C {devices/lab_pin.sym} 600 1160 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 1160 0 1 {name=l14 lab=VSS}
N 0 1100 460 1100 {lab=CLK}
N 740 1100 940 1100 {lab=CLR}
N 940 1100 940 220 {lab=CLR}
N 940 220 1060 220 {lab=CLR}
N 940 540 1060 540 {lab=CLR}
N 940 860 1060 860 {lab=CLR}
C {devices/lab_wire.sym} 840 1100 0 0 {name=l15 lab=CLR}
N 0 1220 60 1220 {lab=STB1}
C {devices/lab_pin.sym} 60 1220 0 1 {name=l16 lab=STB1}
C {devices/ipin.sym} 0 180 0 0 {name=p17 lab=ML0}
C {devices/ipin.sym} 0 500 0 0 {name=p18 lab=ML1}
C {devices/ipin.sym} 0 1220 0 0 {name=p19 lab=STB1}
C {devices/ipin.sym} 0 1100 0 0 {name=p20 lab=CLK}
C {devices/opin.sym} 1440 200 0 0 {name=p21 lab=BEN0}
C {devices/opin.sym} 1440 520 0 0 {name=p22 lab=BEN1}
C {devices/opin.sym} 1440 840 0 0 {name=p23 lab=BEN2}
C {devices/iopin.sym} 0 1300 0 1 {name=p24 lab=VDD}
N 0 1300 60 1300 {lab=VDD}
C {devices/lab_pin.sym} 60 1300 0 1 {name=l25 lab=VDD}
C {devices/iopin.sym} 0 1340 0 1 {name=p26 lab=VSS}
N 0 1340 60 1340 {lab=VSS}
C {devices/lab_pin.sym} 60 1340 0 1 {name=l27 lab=VSS}
