* strobe
.subckt tcam_logic_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 m=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1
Cw0 A VSS 4.6e-16
.ends tcam_logic_inv
.subckt tcam_logic_delay A Y VDD VSS
XM1P N1 A VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=0.84
XM1N N1 A VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.42
XM2P N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XM2N N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XM3P N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=0.84
XM3N N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.42
XM4P Y N3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XM4N Y N3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends
.subckt tcam_logic_pulse A Y VDD VSS
XMD1P D1 A VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=0.84
XMD1N D1 A VSS VSS sky130_fd_pr__nfet_01v8 l=0.35 w=0.42
XMD2P D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=0.84
XMD2N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.35 w=0.42
XMD3P D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=0.84
XMD3N D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.35 w=0.42
XMYBPA YB A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XMYBPB YB D3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XMYBNA YB A N1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84
XMYBNB N1 D3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84
XMYP Y YB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XMYN Y YB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends
.subckt tcam_strobe REP STB VDD VSS
xsense REP RS VDD VSS tcam_logic_inv
xmargin RS MD VDD VSS tcam_logic_delay
xpulse MD PY VDD VSS tcam_logic_pulse
xbuffer PY STBB VDD VSS tcam_logic_inv
xdrive0 STBB STB VDD VSS tcam_logic_inv
xdrive1 STBB STB VDD VSS tcam_logic_inv
+ 
xdrive2 STBB STB VDD VSS
+ tcam_logic_inv
.ends
