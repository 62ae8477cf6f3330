* replica chains of the sub-bank and extra-bank rows against the slowest full match of real rows
* written by benches/replica_nand_deck.py

.options klu
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vhit hit 0 pwl(0.0000n 0 1.6000n 0 1.7000n {vdd} 4.3500n {vdd} 4.4500n 0 5.1000n 0 5.2000n {vdd} 7.8500n {vdd} 7.9500n 0)
vpchb pchb 0 pwl(0.0000n 0 1.9000n 0 2.2000n {vdd} 4.5500n {vdd} 4.8500n 0 5.4000n 0 5.7000n {vdd} 8.0500n {vdd} 8.3500n 0)
veval eval 0 pwl(0.0000n 0 2.2000n 0 2.5000n {vdd} 4.3500n {vdd} 4.6500n 0 5.7000n 0 6.0000n {vdd} 7.8500n {vdd} 8.1500n 0)
vclr clr 0 pwl(0.0000n 0 0.0000n 0 0.0500n {vdd} 1.0000n {vdd} 1.0500n 0)

* 12-bit rows
xreal6_ones vdd vss vss vss pchb eval vss clr real6_ones_out0 real6_ones_out1 hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl tcam_nand_row6
creal6_ones_out0 real6_ones_out0 0 10f
creal6_ones_out1 real6_ones_out1 0 10f
xreal6_zeros vdd vss vss vss pchb eval vss clr real6_zeros_out0 real6_zeros_out1 vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl tcam_nand_row6
creal6_zeros_out0 real6_zeros_out0 0 10f
creal6_zeros_out1 real6_zeros_out1 0 10f
xreal6_alternate vdd vss vss vss pchb eval vss clr real6_alternate_out0 real6_alternate_out1 vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl tcam_nand_row6
creal6_alternate_out0 real6_alternate_out0 0 10f
creal6_alternate_out1 real6_alternate_out1 0 10f
xreplica6 vdd vss vss vss pchb eval vss clr replica6_out0 replica6_out1 replica6_p0 replica6_p1 hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl tcam_nand_replica_row6
creplica6_out0 replica6_out0 0 10f
creplica6_out1 replica6_out1 0 10f
xsense6 replica6_p0 replica6_p1 replica6_sense vdd vss tcam_logic_nand2
xstrobe6 replica6_sense strobe6 vdd vss tcam_strobe

* 16-bit rows
xreal8_ones vdd vss vss vss pchb eval vss clr real8_ones_out0 real8_ones_out1 hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl tcam_nand_row8
creal8_ones_out0 real8_ones_out0 0 10f
creal8_ones_out1 real8_ones_out1 0 10f
xreal8_zeros vdd vss vss vss pchb eval vss clr real8_zeros_out0 real8_zeros_out1 vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl vss hit bl bl bl bl tcam_nand_row8
creal8_zeros_out0 real8_zeros_out0 0 10f
creal8_zeros_out1 real8_zeros_out1 0 10f
xreal8_alternate vdd vss vss vss pchb eval vss clr real8_alternate_out0 real8_alternate_out1 vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl vss hit bl bl bl bl hit vss bl bl bl bl tcam_nand_row8
creal8_alternate_out0 real8_alternate_out0 0 10f
creal8_alternate_out1 real8_alternate_out1 0 10f
xreplica8 vdd vss vss vss pchb eval vss clr replica8_out0 replica8_out1 replica8_p0 replica8_p1 hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl hit vss bl bl bl bl tcam_nand_replica_row8
creplica8_out0 replica8_out0 0 10f
creplica8_out1 replica8_out1 0 10f
xsense8 replica8_p0 replica8_p1 replica8_sense vdd vss tcam_logic_nand2
xstrobe8 replica8_sense strobe8 vdd vss tcam_strobe

* real storage only; the replica's is wired
.ic v(xreal6_ones.xa0_v0)={1*vdd}
.ic v(xreal6_ones.xa0_vb0)={0*vdd}
.ic v(xreal6_ones.xa0_m0)={0*vdd}
.ic v(xreal6_ones.xa0_mb0)={1*vdd}
.ic v(xreal6_ones.xa0_v1)={1*vdd}
.ic v(xreal6_ones.xa0_vb1)={0*vdd}
.ic v(xreal6_ones.xa0_m1)={0*vdd}
.ic v(xreal6_ones.xa0_mb1)={1*vdd}
.ic v(xreal6_ones.xa1_v0)={1*vdd}
.ic v(xreal6_ones.xa1_vb0)={0*vdd}
.ic v(xreal6_ones.xa1_m0)={0*vdd}
.ic v(xreal6_ones.xa1_mb0)={1*vdd}
.ic v(xreal6_ones.xa1_v1)={1*vdd}
.ic v(xreal6_ones.xa1_vb1)={0*vdd}
.ic v(xreal6_ones.xa1_m1)={0*vdd}
.ic v(xreal6_ones.xa1_mb1)={1*vdd}
.ic v(xreal6_ones.xa2_v0)={1*vdd}
.ic v(xreal6_ones.xa2_vb0)={0*vdd}
.ic v(xreal6_ones.xa2_m0)={0*vdd}
.ic v(xreal6_ones.xa2_mb0)={1*vdd}
.ic v(xreal6_ones.xa2_v1)={1*vdd}
.ic v(xreal6_ones.xa2_vb1)={0*vdd}
.ic v(xreal6_ones.xa2_m1)={0*vdd}
.ic v(xreal6_ones.xa2_mb1)={1*vdd}
.ic v(xreal6_ones.xa3_v0)={1*vdd}
.ic v(xreal6_ones.xa3_vb0)={0*vdd}
.ic v(xreal6_ones.xa3_m0)={0*vdd}
.ic v(xreal6_ones.xa3_mb0)={1*vdd}
.ic v(xreal6_ones.xa3_v1)={1*vdd}
.ic v(xreal6_ones.xa3_vb1)={0*vdd}
.ic v(xreal6_ones.xa3_m1)={0*vdd}
.ic v(xreal6_ones.xa3_mb1)={1*vdd}
.ic v(xreal6_ones.xa4_v0)={1*vdd}
.ic v(xreal6_ones.xa4_vb0)={0*vdd}
.ic v(xreal6_ones.xa4_m0)={0*vdd}
.ic v(xreal6_ones.xa4_mb0)={1*vdd}
.ic v(xreal6_ones.xa4_v1)={1*vdd}
.ic v(xreal6_ones.xa4_vb1)={0*vdd}
.ic v(xreal6_ones.xa4_m1)={0*vdd}
.ic v(xreal6_ones.xa4_mb1)={1*vdd}
.ic v(xreal6_ones.xa5_v0)={1*vdd}
.ic v(xreal6_ones.xa5_vb0)={0*vdd}
.ic v(xreal6_ones.xa5_m0)={0*vdd}
.ic v(xreal6_ones.xa5_mb0)={1*vdd}
.ic v(xreal6_ones.xa5_v1)={1*vdd}
.ic v(xreal6_ones.xa5_vb1)={0*vdd}
.ic v(xreal6_ones.xa5_m1)={0*vdd}
.ic v(xreal6_ones.xa5_mb1)={1*vdd}
.ic v(xreal6_ones.xb0_v0)={1*vdd}
.ic v(xreal6_ones.xb0_vb0)={0*vdd}
.ic v(xreal6_ones.xb0_m0)={0*vdd}
.ic v(xreal6_ones.xb0_mb0)={1*vdd}
.ic v(xreal6_ones.xb0_v1)={1*vdd}
.ic v(xreal6_ones.xb0_vb1)={0*vdd}
.ic v(xreal6_ones.xb0_m1)={0*vdd}
.ic v(xreal6_ones.xb0_mb1)={1*vdd}
.ic v(xreal6_ones.xb1_v0)={1*vdd}
.ic v(xreal6_ones.xb1_vb0)={0*vdd}
.ic v(xreal6_ones.xb1_m0)={0*vdd}
.ic v(xreal6_ones.xb1_mb0)={1*vdd}
.ic v(xreal6_ones.xb1_v1)={1*vdd}
.ic v(xreal6_ones.xb1_vb1)={0*vdd}
.ic v(xreal6_ones.xb1_m1)={0*vdd}
.ic v(xreal6_ones.xb1_mb1)={1*vdd}
.ic v(xreal6_ones.xb2_v0)={1*vdd}
.ic v(xreal6_ones.xb2_vb0)={0*vdd}
.ic v(xreal6_ones.xb2_m0)={0*vdd}
.ic v(xreal6_ones.xb2_mb0)={1*vdd}
.ic v(xreal6_ones.xb2_v1)={1*vdd}
.ic v(xreal6_ones.xb2_vb1)={0*vdd}
.ic v(xreal6_ones.xb2_m1)={0*vdd}
.ic v(xreal6_ones.xb2_mb1)={1*vdd}
.ic v(xreal6_ones.xb3_v0)={1*vdd}
.ic v(xreal6_ones.xb3_vb0)={0*vdd}
.ic v(xreal6_ones.xb3_m0)={0*vdd}
.ic v(xreal6_ones.xb3_mb0)={1*vdd}
.ic v(xreal6_ones.xb3_v1)={1*vdd}
.ic v(xreal6_ones.xb3_vb1)={0*vdd}
.ic v(xreal6_ones.xb3_m1)={0*vdd}
.ic v(xreal6_ones.xb3_mb1)={1*vdd}
.ic v(xreal6_ones.xb4_v0)={1*vdd}
.ic v(xreal6_ones.xb4_vb0)={0*vdd}
.ic v(xreal6_ones.xb4_m0)={0*vdd}
.ic v(xreal6_ones.xb4_mb0)={1*vdd}
.ic v(xreal6_ones.xb4_v1)={1*vdd}
.ic v(xreal6_ones.xb4_vb1)={0*vdd}
.ic v(xreal6_ones.xb4_m1)={0*vdd}
.ic v(xreal6_ones.xb4_mb1)={1*vdd}
.ic v(xreal6_ones.xb5_v0)={1*vdd}
.ic v(xreal6_ones.xb5_vb0)={0*vdd}
.ic v(xreal6_ones.xb5_m0)={0*vdd}
.ic v(xreal6_ones.xb5_mb0)={1*vdd}
.ic v(xreal6_ones.xb5_v1)={1*vdd}
.ic v(xreal6_ones.xb5_vb1)={0*vdd}
.ic v(xreal6_ones.xb5_m1)={0*vdd}
.ic v(xreal6_ones.xb5_mb1)={1*vdd}
.ic v(xreal6_zeros.xa0_v0)={0*vdd}
.ic v(xreal6_zeros.xa0_vb0)={1*vdd}
.ic v(xreal6_zeros.xa0_m0)={0*vdd}
.ic v(xreal6_zeros.xa0_mb0)={1*vdd}
.ic v(xreal6_zeros.xa0_v1)={0*vdd}
.ic v(xreal6_zeros.xa0_vb1)={1*vdd}
.ic v(xreal6_zeros.xa0_m1)={0*vdd}
.ic v(xreal6_zeros.xa0_mb1)={1*vdd}
.ic v(xreal6_zeros.xa1_v0)={0*vdd}
.ic v(xreal6_zeros.xa1_vb0)={1*vdd}
.ic v(xreal6_zeros.xa1_m0)={0*vdd}
.ic v(xreal6_zeros.xa1_mb0)={1*vdd}
.ic v(xreal6_zeros.xa1_v1)={0*vdd}
.ic v(xreal6_zeros.xa1_vb1)={1*vdd}
.ic v(xreal6_zeros.xa1_m1)={0*vdd}
.ic v(xreal6_zeros.xa1_mb1)={1*vdd}
.ic v(xreal6_zeros.xa2_v0)={0*vdd}
.ic v(xreal6_zeros.xa2_vb0)={1*vdd}
.ic v(xreal6_zeros.xa2_m0)={0*vdd}
.ic v(xreal6_zeros.xa2_mb0)={1*vdd}
.ic v(xreal6_zeros.xa2_v1)={0*vdd}
.ic v(xreal6_zeros.xa2_vb1)={1*vdd}
.ic v(xreal6_zeros.xa2_m1)={0*vdd}
.ic v(xreal6_zeros.xa2_mb1)={1*vdd}
.ic v(xreal6_zeros.xa3_v0)={0*vdd}
.ic v(xreal6_zeros.xa3_vb0)={1*vdd}
.ic v(xreal6_zeros.xa3_m0)={0*vdd}
.ic v(xreal6_zeros.xa3_mb0)={1*vdd}
.ic v(xreal6_zeros.xa3_v1)={0*vdd}
.ic v(xreal6_zeros.xa3_vb1)={1*vdd}
.ic v(xreal6_zeros.xa3_m1)={0*vdd}
.ic v(xreal6_zeros.xa3_mb1)={1*vdd}
.ic v(xreal6_zeros.xa4_v0)={0*vdd}
.ic v(xreal6_zeros.xa4_vb0)={1*vdd}
.ic v(xreal6_zeros.xa4_m0)={0*vdd}
.ic v(xreal6_zeros.xa4_mb0)={1*vdd}
.ic v(xreal6_zeros.xa4_v1)={0*vdd}
.ic v(xreal6_zeros.xa4_vb1)={1*vdd}
.ic v(xreal6_zeros.xa4_m1)={0*vdd}
.ic v(xreal6_zeros.xa4_mb1)={1*vdd}
.ic v(xreal6_zeros.xa5_v0)={0*vdd}
.ic v(xreal6_zeros.xa5_vb0)={1*vdd}
.ic v(xreal6_zeros.xa5_m0)={0*vdd}
.ic v(xreal6_zeros.xa5_mb0)={1*vdd}
.ic v(xreal6_zeros.xa5_v1)={0*vdd}
.ic v(xreal6_zeros.xa5_vb1)={1*vdd}
.ic v(xreal6_zeros.xa5_m1)={0*vdd}
.ic v(xreal6_zeros.xa5_mb1)={1*vdd}
.ic v(xreal6_zeros.xb0_v0)={0*vdd}
.ic v(xreal6_zeros.xb0_vb0)={1*vdd}
.ic v(xreal6_zeros.xb0_m0)={0*vdd}
.ic v(xreal6_zeros.xb0_mb0)={1*vdd}
.ic v(xreal6_zeros.xb0_v1)={0*vdd}
.ic v(xreal6_zeros.xb0_vb1)={1*vdd}
.ic v(xreal6_zeros.xb0_m1)={0*vdd}
.ic v(xreal6_zeros.xb0_mb1)={1*vdd}
.ic v(xreal6_zeros.xb1_v0)={0*vdd}
.ic v(xreal6_zeros.xb1_vb0)={1*vdd}
.ic v(xreal6_zeros.xb1_m0)={0*vdd}
.ic v(xreal6_zeros.xb1_mb0)={1*vdd}
.ic v(xreal6_zeros.xb1_v1)={0*vdd}
.ic v(xreal6_zeros.xb1_vb1)={1*vdd}
.ic v(xreal6_zeros.xb1_m1)={0*vdd}
.ic v(xreal6_zeros.xb1_mb1)={1*vdd}
.ic v(xreal6_zeros.xb2_v0)={0*vdd}
.ic v(xreal6_zeros.xb2_vb0)={1*vdd}
.ic v(xreal6_zeros.xb2_m0)={0*vdd}
.ic v(xreal6_zeros.xb2_mb0)={1*vdd}
.ic v(xreal6_zeros.xb2_v1)={0*vdd}
.ic v(xreal6_zeros.xb2_vb1)={1*vdd}
.ic v(xreal6_zeros.xb2_m1)={0*vdd}
.ic v(xreal6_zeros.xb2_mb1)={1*vdd}
.ic v(xreal6_zeros.xb3_v0)={0*vdd}
.ic v(xreal6_zeros.xb3_vb0)={1*vdd}
.ic v(xreal6_zeros.xb3_m0)={0*vdd}
.ic v(xreal6_zeros.xb3_mb0)={1*vdd}
.ic v(xreal6_zeros.xb3_v1)={0*vdd}
.ic v(xreal6_zeros.xb3_vb1)={1*vdd}
.ic v(xreal6_zeros.xb3_m1)={0*vdd}
.ic v(xreal6_zeros.xb3_mb1)={1*vdd}
.ic v(xreal6_zeros.xb4_v0)={0*vdd}
.ic v(xreal6_zeros.xb4_vb0)={1*vdd}
.ic v(xreal6_zeros.xb4_m0)={0*vdd}
.ic v(xreal6_zeros.xb4_mb0)={1*vdd}
.ic v(xreal6_zeros.xb4_v1)={0*vdd}
.ic v(xreal6_zeros.xb4_vb1)={1*vdd}
.ic v(xreal6_zeros.xb4_m1)={0*vdd}
.ic v(xreal6_zeros.xb4_mb1)={1*vdd}
.ic v(xreal6_zeros.xb5_v0)={0*vdd}
.ic v(xreal6_zeros.xb5_vb0)={1*vdd}
.ic v(xreal6_zeros.xb5_m0)={0*vdd}
.ic v(xreal6_zeros.xb5_mb0)={1*vdd}
.ic v(xreal6_zeros.xb5_v1)={0*vdd}
.ic v(xreal6_zeros.xb5_vb1)={1*vdd}
.ic v(xreal6_zeros.xb5_m1)={0*vdd}
.ic v(xreal6_zeros.xb5_mb1)={1*vdd}
.ic v(xreal6_alternate.xa0_v0)={0*vdd}
.ic v(xreal6_alternate.xa0_vb0)={1*vdd}
.ic v(xreal6_alternate.xa0_m0)={0*vdd}
.ic v(xreal6_alternate.xa0_mb0)={1*vdd}
.ic v(xreal6_alternate.xa0_v1)={0*vdd}
.ic v(xreal6_alternate.xa0_vb1)={1*vdd}
.ic v(xreal6_alternate.xa0_m1)={0*vdd}
.ic v(xreal6_alternate.xa0_mb1)={1*vdd}
.ic v(xreal6_alternate.xa1_v0)={1*vdd}
.ic v(xreal6_alternate.xa1_vb0)={0*vdd}
.ic v(xreal6_alternate.xa1_m0)={0*vdd}
.ic v(xreal6_alternate.xa1_mb0)={1*vdd}
.ic v(xreal6_alternate.xa1_v1)={1*vdd}
.ic v(xreal6_alternate.xa1_vb1)={0*vdd}
.ic v(xreal6_alternate.xa1_m1)={0*vdd}
.ic v(xreal6_alternate.xa1_mb1)={1*vdd}
.ic v(xreal6_alternate.xa2_v0)={0*vdd}
.ic v(xreal6_alternate.xa2_vb0)={1*vdd}
.ic v(xreal6_alternate.xa2_m0)={0*vdd}
.ic v(xreal6_alternate.xa2_mb0)={1*vdd}
.ic v(xreal6_alternate.xa2_v1)={0*vdd}
.ic v(xreal6_alternate.xa2_vb1)={1*vdd}
.ic v(xreal6_alternate.xa2_m1)={0*vdd}
.ic v(xreal6_alternate.xa2_mb1)={1*vdd}
.ic v(xreal6_alternate.xa3_v0)={1*vdd}
.ic v(xreal6_alternate.xa3_vb0)={0*vdd}
.ic v(xreal6_alternate.xa3_m0)={0*vdd}
.ic v(xreal6_alternate.xa3_mb0)={1*vdd}
.ic v(xreal6_alternate.xa3_v1)={1*vdd}
.ic v(xreal6_alternate.xa3_vb1)={0*vdd}
.ic v(xreal6_alternate.xa3_m1)={0*vdd}
.ic v(xreal6_alternate.xa3_mb1)={1*vdd}
.ic v(xreal6_alternate.xa4_v0)={0*vdd}
.ic v(xreal6_alternate.xa4_vb0)={1*vdd}
.ic v(xreal6_alternate.xa4_m0)={0*vdd}
.ic v(xreal6_alternate.xa4_mb0)={1*vdd}
.ic v(xreal6_alternate.xa4_v1)={0*vdd}
.ic v(xreal6_alternate.xa4_vb1)={1*vdd}
.ic v(xreal6_alternate.xa4_m1)={0*vdd}
.ic v(xreal6_alternate.xa4_mb1)={1*vdd}
.ic v(xreal6_alternate.xa5_v0)={1*vdd}
.ic v(xreal6_alternate.xa5_vb0)={0*vdd}
.ic v(xreal6_alternate.xa5_m0)={0*vdd}
.ic v(xreal6_alternate.xa5_mb0)={1*vdd}
.ic v(xreal6_alternate.xa5_v1)={1*vdd}
.ic v(xreal6_alternate.xa5_vb1)={0*vdd}
.ic v(xreal6_alternate.xa5_m1)={0*vdd}
.ic v(xreal6_alternate.xa5_mb1)={1*vdd}
.ic v(xreal6_alternate.xb0_v0)={0*vdd}
.ic v(xreal6_alternate.xb0_vb0)={1*vdd}
.ic v(xreal6_alternate.xb0_m0)={0*vdd}
.ic v(xreal6_alternate.xb0_mb0)={1*vdd}
.ic v(xreal6_alternate.xb0_v1)={0*vdd}
.ic v(xreal6_alternate.xb0_vb1)={1*vdd}
.ic v(xreal6_alternate.xb0_m1)={0*vdd}
.ic v(xreal6_alternate.xb0_mb1)={1*vdd}
.ic v(xreal6_alternate.xb1_v0)={1*vdd}
.ic v(xreal6_alternate.xb1_vb0)={0*vdd}
.ic v(xreal6_alternate.xb1_m0)={0*vdd}
.ic v(xreal6_alternate.xb1_mb0)={1*vdd}
.ic v(xreal6_alternate.xb1_v1)={1*vdd}
.ic v(xreal6_alternate.xb1_vb1)={0*vdd}
.ic v(xreal6_alternate.xb1_m1)={0*vdd}
.ic v(xreal6_alternate.xb1_mb1)={1*vdd}
.ic v(xreal6_alternate.xb2_v0)={0*vdd}
.ic v(xreal6_alternate.xb2_vb0)={1*vdd}
.ic v(xreal6_alternate.xb2_m0)={0*vdd}
.ic v(xreal6_alternate.xb2_mb0)={1*vdd}
.ic v(xreal6_alternate.xb2_v1)={0*vdd}
.ic v(xreal6_alternate.xb2_vb1)={1*vdd}
.ic v(xreal6_alternate.xb2_m1)={0*vdd}
.ic v(xreal6_alternate.xb2_mb1)={1*vdd}
.ic v(xreal6_alternate.xb3_v0)={1*vdd}
.ic v(xreal6_alternate.xb3_vb0)={0*vdd}
.ic v(xreal6_alternate.xb3_m0)={0*vdd}
.ic v(xreal6_alternate.xb3_mb0)={1*vdd}
.ic v(xreal6_alternate.xb3_v1)={1*vdd}
.ic v(xreal6_alternate.xb3_vb1)={0*vdd}
.ic v(xreal6_alternate.xb3_m1)={0*vdd}
.ic v(xreal6_alternate.xb3_mb1)={1*vdd}
.ic v(xreal6_alternate.xb4_v0)={0*vdd}
.ic v(xreal6_alternate.xb4_vb0)={1*vdd}
.ic v(xreal6_alternate.xb4_m0)={0*vdd}
.ic v(xreal6_alternate.xb4_mb0)={1*vdd}
.ic v(xreal6_alternate.xb4_v1)={0*vdd}
.ic v(xreal6_alternate.xb4_vb1)={1*vdd}
.ic v(xreal6_alternate.xb4_m1)={0*vdd}
.ic v(xreal6_alternate.xb4_mb1)={1*vdd}
.ic v(xreal6_alternate.xb5_v0)={1*vdd}
.ic v(xreal6_alternate.xb5_vb0)={0*vdd}
.ic v(xreal6_alternate.xb5_m0)={0*vdd}
.ic v(xreal6_alternate.xb5_mb0)={1*vdd}
.ic v(xreal6_alternate.xb5_v1)={1*vdd}
.ic v(xreal6_alternate.xb5_vb1)={0*vdd}
.ic v(xreal6_alternate.xb5_m1)={0*vdd}
.ic v(xreal6_alternate.xb5_mb1)={1*vdd}
.ic v(xreal8_ones.xa0_v0)={1*vdd}
.ic v(xreal8_ones.xa0_vb0)={0*vdd}
.ic v(xreal8_ones.xa0_m0)={0*vdd}
.ic v(xreal8_ones.xa0_mb0)={1*vdd}
.ic v(xreal8_ones.xa0_v1)={1*vdd}
.ic v(xreal8_ones.xa0_vb1)={0*vdd}
.ic v(xreal8_ones.xa0_m1)={0*vdd}
.ic v(xreal8_ones.xa0_mb1)={1*vdd}
.ic v(xreal8_ones.xa1_v0)={1*vdd}
.ic v(xreal8_ones.xa1_vb0)={0*vdd}
.ic v(xreal8_ones.xa1_m0)={0*vdd}
.ic v(xreal8_ones.xa1_mb0)={1*vdd}
.ic v(xreal8_ones.xa1_v1)={1*vdd}
.ic v(xreal8_ones.xa1_vb1)={0*vdd}
.ic v(xreal8_ones.xa1_m1)={0*vdd}
.ic v(xreal8_ones.xa1_mb1)={1*vdd}
.ic v(xreal8_ones.xa2_v0)={1*vdd}
.ic v(xreal8_ones.xa2_vb0)={0*vdd}
.ic v(xreal8_ones.xa2_m0)={0*vdd}
.ic v(xreal8_ones.xa2_mb0)={1*vdd}
.ic v(xreal8_ones.xa2_v1)={1*vdd}
.ic v(xreal8_ones.xa2_vb1)={0*vdd}
.ic v(xreal8_ones.xa2_m1)={0*vdd}
.ic v(xreal8_ones.xa2_mb1)={1*vdd}
.ic v(xreal8_ones.xa3_v0)={1*vdd}
.ic v(xreal8_ones.xa3_vb0)={0*vdd}
.ic v(xreal8_ones.xa3_m0)={0*vdd}
.ic v(xreal8_ones.xa3_mb0)={1*vdd}
.ic v(xreal8_ones.xa3_v1)={1*vdd}
.ic v(xreal8_ones.xa3_vb1)={0*vdd}
.ic v(xreal8_ones.xa3_m1)={0*vdd}
.ic v(xreal8_ones.xa3_mb1)={1*vdd}
.ic v(xreal8_ones.xa4_v0)={1*vdd}
.ic v(xreal8_ones.xa4_vb0)={0*vdd}
.ic v(xreal8_ones.xa4_m0)={0*vdd}
.ic v(xreal8_ones.xa4_mb0)={1*vdd}
.ic v(xreal8_ones.xa4_v1)={1*vdd}
.ic v(xreal8_ones.xa4_vb1)={0*vdd}
.ic v(xreal8_ones.xa4_m1)={0*vdd}
.ic v(xreal8_ones.xa4_mb1)={1*vdd}
.ic v(xreal8_ones.xa5_v0)={1*vdd}
.ic v(xreal8_ones.xa5_vb0)={0*vdd}
.ic v(xreal8_ones.xa5_m0)={0*vdd}
.ic v(xreal8_ones.xa5_mb0)={1*vdd}
.ic v(xreal8_ones.xa5_v1)={1*vdd}
.ic v(xreal8_ones.xa5_vb1)={0*vdd}
.ic v(xreal8_ones.xa5_m1)={0*vdd}
.ic v(xreal8_ones.xa5_mb1)={1*vdd}
.ic v(xreal8_ones.xa6_v0)={1*vdd}
.ic v(xreal8_ones.xa6_vb0)={0*vdd}
.ic v(xreal8_ones.xa6_m0)={0*vdd}
.ic v(xreal8_ones.xa6_mb0)={1*vdd}
.ic v(xreal8_ones.xa6_v1)={1*vdd}
.ic v(xreal8_ones.xa6_vb1)={0*vdd}
.ic v(xreal8_ones.xa6_m1)={0*vdd}
.ic v(xreal8_ones.xa6_mb1)={1*vdd}
.ic v(xreal8_ones.xa7_v0)={1*vdd}
.ic v(xreal8_ones.xa7_vb0)={0*vdd}
.ic v(xreal8_ones.xa7_m0)={0*vdd}
.ic v(xreal8_ones.xa7_mb0)={1*vdd}
.ic v(xreal8_ones.xa7_v1)={1*vdd}
.ic v(xreal8_ones.xa7_vb1)={0*vdd}
.ic v(xreal8_ones.xa7_m1)={0*vdd}
.ic v(xreal8_ones.xa7_mb1)={1*vdd}
.ic v(xreal8_ones.xb0_v0)={1*vdd}
.ic v(xreal8_ones.xb0_vb0)={0*vdd}
.ic v(xreal8_ones.xb0_m0)={0*vdd}
.ic v(xreal8_ones.xb0_mb0)={1*vdd}
.ic v(xreal8_ones.xb0_v1)={1*vdd}
.ic v(xreal8_ones.xb0_vb1)={0*vdd}
.ic v(xreal8_ones.xb0_m1)={0*vdd}
.ic v(xreal8_ones.xb0_mb1)={1*vdd}
.ic v(xreal8_ones.xb1_v0)={1*vdd}
.ic v(xreal8_ones.xb1_vb0)={0*vdd}
.ic v(xreal8_ones.xb1_m0)={0*vdd}
.ic v(xreal8_ones.xb1_mb0)={1*vdd}
.ic v(xreal8_ones.xb1_v1)={1*vdd}
.ic v(xreal8_ones.xb1_vb1)={0*vdd}
.ic v(xreal8_ones.xb1_m1)={0*vdd}
.ic v(xreal8_ones.xb1_mb1)={1*vdd}
.ic v(xreal8_ones.xb2_v0)={1*vdd}
.ic v(xreal8_ones.xb2_vb0)={0*vdd}
.ic v(xreal8_ones.xb2_m0)={0*vdd}
.ic v(xreal8_ones.xb2_mb0)={1*vdd}
.ic v(xreal8_ones.xb2_v1)={1*vdd}
.ic v(xreal8_ones.xb2_vb1)={0*vdd}
.ic v(xreal8_ones.xb2_m1)={0*vdd}
.ic v(xreal8_ones.xb2_mb1)={1*vdd}
.ic v(xreal8_ones.xb3_v0)={1*vdd}
.ic v(xreal8_ones.xb3_vb0)={0*vdd}
.ic v(xreal8_ones.xb3_m0)={0*vdd}
.ic v(xreal8_ones.xb3_mb0)={1*vdd}
.ic v(xreal8_ones.xb3_v1)={1*vdd}
.ic v(xreal8_ones.xb3_vb1)={0*vdd}
.ic v(xreal8_ones.xb3_m1)={0*vdd}
.ic v(xreal8_ones.xb3_mb1)={1*vdd}
.ic v(xreal8_ones.xb4_v0)={1*vdd}
.ic v(xreal8_ones.xb4_vb0)={0*vdd}
.ic v(xreal8_ones.xb4_m0)={0*vdd}
.ic v(xreal8_ones.xb4_mb0)={1*vdd}
.ic v(xreal8_ones.xb4_v1)={1*vdd}
.ic v(xreal8_ones.xb4_vb1)={0*vdd}
.ic v(xreal8_ones.xb4_m1)={0*vdd}
.ic v(xreal8_ones.xb4_mb1)={1*vdd}
.ic v(xreal8_ones.xb5_v0)={1*vdd}
.ic v(xreal8_ones.xb5_vb0)={0*vdd}
.ic v(xreal8_ones.xb5_m0)={0*vdd}
.ic v(xreal8_ones.xb5_mb0)={1*vdd}
.ic v(xreal8_ones.xb5_v1)={1*vdd}
.ic v(xreal8_ones.xb5_vb1)={0*vdd}
.ic v(xreal8_ones.xb5_m1)={0*vdd}
.ic v(xreal8_ones.xb5_mb1)={1*vdd}
.ic v(xreal8_ones.xb6_v0)={1*vdd}
.ic v(xreal8_ones.xb6_vb0)={0*vdd}
.ic v(xreal8_ones.xb6_m0)={0*vdd}
.ic v(xreal8_ones.xb6_mb0)={1*vdd}
.ic v(xreal8_ones.xb6_v1)={1*vdd}
.ic v(xreal8_ones.xb6_vb1)={0*vdd}
.ic v(xreal8_ones.xb6_m1)={0*vdd}
.ic v(xreal8_ones.xb6_mb1)={1*vdd}
.ic v(xreal8_ones.xb7_v0)={1*vdd}
.ic v(xreal8_ones.xb7_vb0)={0*vdd}
.ic v(xreal8_ones.xb7_m0)={0*vdd}
.ic v(xreal8_ones.xb7_mb0)={1*vdd}
.ic v(xreal8_ones.xb7_v1)={1*vdd}
.ic v(xreal8_ones.xb7_vb1)={0*vdd}
.ic v(xreal8_ones.xb7_m1)={0*vdd}
.ic v(xreal8_ones.xb7_mb1)={1*vdd}
.ic v(xreal8_zeros.xa0_v0)={0*vdd}
.ic v(xreal8_zeros.xa0_vb0)={1*vdd}
.ic v(xreal8_zeros.xa0_m0)={0*vdd}
.ic v(xreal8_zeros.xa0_mb0)={1*vdd}
.ic v(xreal8_zeros.xa0_v1)={0*vdd}
.ic v(xreal8_zeros.xa0_vb1)={1*vdd}
.ic v(xreal8_zeros.xa0_m1)={0*vdd}
.ic v(xreal8_zeros.xa0_mb1)={1*vdd}
.ic v(xreal8_zeros.xa1_v0)={0*vdd}
.ic v(xreal8_zeros.xa1_vb0)={1*vdd}
.ic v(xreal8_zeros.xa1_m0)={0*vdd}
.ic v(xreal8_zeros.xa1_mb0)={1*vdd}
.ic v(xreal8_zeros.xa1_v1)={0*vdd}
.ic v(xreal8_zeros.xa1_vb1)={1*vdd}
.ic v(xreal8_zeros.xa1_m1)={0*vdd}
.ic v(xreal8_zeros.xa1_mb1)={1*vdd}
.ic v(xreal8_zeros.xa2_v0)={0*vdd}
.ic v(xreal8_zeros.xa2_vb0)={1*vdd}
.ic v(xreal8_zeros.xa2_m0)={0*vdd}
.ic v(xreal8_zeros.xa2_mb0)={1*vdd}
.ic v(xreal8_zeros.xa2_v1)={0*vdd}
.ic v(xreal8_zeros.xa2_vb1)={1*vdd}
.ic v(xreal8_zeros.xa2_m1)={0*vdd}
.ic v(xreal8_zeros.xa2_mb1)={1*vdd}
.ic v(xreal8_zeros.xa3_v0)={0*vdd}
.ic v(xreal8_zeros.xa3_vb0)={1*vdd}
.ic v(xreal8_zeros.xa3_m0)={0*vdd}
.ic v(xreal8_zeros.xa3_mb0)={1*vdd}
.ic v(xreal8_zeros.xa3_v1)={0*vdd}
.ic v(xreal8_zeros.xa3_vb1)={1*vdd}
.ic v(xreal8_zeros.xa3_m1)={0*vdd}
.ic v(xreal8_zeros.xa3_mb1)={1*vdd}
.ic v(xreal8_zeros.xa4_v0)={0*vdd}
.ic v(xreal8_zeros.xa4_vb0)={1*vdd}
.ic v(xreal8_zeros.xa4_m0)={0*vdd}
.ic v(xreal8_zeros.xa4_mb0)={1*vdd}
.ic v(xreal8_zeros.xa4_v1)={0*vdd}
.ic v(xreal8_zeros.xa4_vb1)={1*vdd}
.ic v(xreal8_zeros.xa4_m1)={0*vdd}
.ic v(xreal8_zeros.xa4_mb1)={1*vdd}
.ic v(xreal8_zeros.xa5_v0)={0*vdd}
.ic v(xreal8_zeros.xa5_vb0)={1*vdd}
.ic v(xreal8_zeros.xa5_m0)={0*vdd}
.ic v(xreal8_zeros.xa5_mb0)={1*vdd}
.ic v(xreal8_zeros.xa5_v1)={0*vdd}
.ic v(xreal8_zeros.xa5_vb1)={1*vdd}
.ic v(xreal8_zeros.xa5_m1)={0*vdd}
.ic v(xreal8_zeros.xa5_mb1)={1*vdd}
.ic v(xreal8_zeros.xa6_v0)={0*vdd}
.ic v(xreal8_zeros.xa6_vb0)={1*vdd}
.ic v(xreal8_zeros.xa6_m0)={0*vdd}
.ic v(xreal8_zeros.xa6_mb0)={1*vdd}
.ic v(xreal8_zeros.xa6_v1)={0*vdd}
.ic v(xreal8_zeros.xa6_vb1)={1*vdd}
.ic v(xreal8_zeros.xa6_m1)={0*vdd}
.ic v(xreal8_zeros.xa6_mb1)={1*vdd}
.ic v(xreal8_zeros.xa7_v0)={0*vdd}
.ic v(xreal8_zeros.xa7_vb0)={1*vdd}
.ic v(xreal8_zeros.xa7_m0)={0*vdd}
.ic v(xreal8_zeros.xa7_mb0)={1*vdd}
.ic v(xreal8_zeros.xa7_v1)={0*vdd}
.ic v(xreal8_zeros.xa7_vb1)={1*vdd}
.ic v(xreal8_zeros.xa7_m1)={0*vdd}
.ic v(xreal8_zeros.xa7_mb1)={1*vdd}
.ic v(xreal8_zeros.xb0_v0)={0*vdd}
.ic v(xreal8_zeros.xb0_vb0)={1*vdd}
.ic v(xreal8_zeros.xb0_m0)={0*vdd}
.ic v(xreal8_zeros.xb0_mb0)={1*vdd}
.ic v(xreal8_zeros.xb0_v1)={0*vdd}
.ic v(xreal8_zeros.xb0_vb1)={1*vdd}
.ic v(xreal8_zeros.xb0_m1)={0*vdd}
.ic v(xreal8_zeros.xb0_mb1)={1*vdd}
.ic v(xreal8_zeros.xb1_v0)={0*vdd}
.ic v(xreal8_zeros.xb1_vb0)={1*vdd}
.ic v(xreal8_zeros.xb1_m0)={0*vdd}
.ic v(xreal8_zeros.xb1_mb0)={1*vdd}
.ic v(xreal8_zeros.xb1_v1)={0*vdd}
.ic v(xreal8_zeros.xb1_vb1)={1*vdd}
.ic v(xreal8_zeros.xb1_m1)={0*vdd}
.ic v(xreal8_zeros.xb1_mb1)={1*vdd}
.ic v(xreal8_zeros.xb2_v0)={0*vdd}
.ic v(xreal8_zeros.xb2_vb0)={1*vdd}
.ic v(xreal8_zeros.xb2_m0)={0*vdd}
.ic v(xreal8_zeros.xb2_mb0)={1*vdd}
.ic v(xreal8_zeros.xb2_v1)={0*vdd}
.ic v(xreal8_zeros.xb2_vb1)={1*vdd}
.ic v(xreal8_zeros.xb2_m1)={0*vdd}
.ic v(xreal8_zeros.xb2_mb1)={1*vdd}
.ic v(xreal8_zeros.xb3_v0)={0*vdd}
.ic v(xreal8_zeros.xb3_vb0)={1*vdd}
.ic v(xreal8_zeros.xb3_m0)={0*vdd}
.ic v(xreal8_zeros.xb3_mb0)={1*vdd}
.ic v(xreal8_zeros.xb3_v1)={0*vdd}
.ic v(xreal8_zeros.xb3_vb1)={1*vdd}
.ic v(xreal8_zeros.xb3_m1)={0*vdd}
.ic v(xreal8_zeros.xb3_mb1)={1*vdd}
.ic v(xreal8_zeros.xb4_v0)={0*vdd}
.ic v(xreal8_zeros.xb4_vb0)={1*vdd}
.ic v(xreal8_zeros.xb4_m0)={0*vdd}
.ic v(xreal8_zeros.xb4_mb0)={1*vdd}
.ic v(xreal8_zeros.xb4_v1)={0*vdd}
.ic v(xreal8_zeros.xb4_vb1)={1*vdd}
.ic v(xreal8_zeros.xb4_m1)={0*vdd}
.ic v(xreal8_zeros.xb4_mb1)={1*vdd}
.ic v(xreal8_zeros.xb5_v0)={0*vdd}
.ic v(xreal8_zeros.xb5_vb0)={1*vdd}
.ic v(xreal8_zeros.xb5_m0)={0*vdd}
.ic v(xreal8_zeros.xb5_mb0)={1*vdd}
.ic v(xreal8_zeros.xb5_v1)={0*vdd}
.ic v(xreal8_zeros.xb5_vb1)={1*vdd}
.ic v(xreal8_zeros.xb5_m1)={0*vdd}
.ic v(xreal8_zeros.xb5_mb1)={1*vdd}
.ic v(xreal8_zeros.xb6_v0)={0*vdd}
.ic v(xreal8_zeros.xb6_vb0)={1*vdd}
.ic v(xreal8_zeros.xb6_m0)={0*vdd}
.ic v(xreal8_zeros.xb6_mb0)={1*vdd}
.ic v(xreal8_zeros.xb6_v1)={0*vdd}
.ic v(xreal8_zeros.xb6_vb1)={1*vdd}
.ic v(xreal8_zeros.xb6_m1)={0*vdd}
.ic v(xreal8_zeros.xb6_mb1)={1*vdd}
.ic v(xreal8_zeros.xb7_v0)={0*vdd}
.ic v(xreal8_zeros.xb7_vb0)={1*vdd}
.ic v(xreal8_zeros.xb7_m0)={0*vdd}
.ic v(xreal8_zeros.xb7_mb0)={1*vdd}
.ic v(xreal8_zeros.xb7_v1)={0*vdd}
.ic v(xreal8_zeros.xb7_vb1)={1*vdd}
.ic v(xreal8_zeros.xb7_m1)={0*vdd}
.ic v(xreal8_zeros.xb7_mb1)={1*vdd}
.ic v(xreal8_alternate.xa0_v0)={0*vdd}
.ic v(xreal8_alternate.xa0_vb0)={1*vdd}
.ic v(xreal8_alternate.xa0_m0)={0*vdd}
.ic v(xreal8_alternate.xa0_mb0)={1*vdd}
.ic v(xreal8_alternate.xa0_v1)={0*vdd}
.ic v(xreal8_alternate.xa0_vb1)={1*vdd}
.ic v(xreal8_alternate.xa0_m1)={0*vdd}
.ic v(xreal8_alternate.xa0_mb1)={1*vdd}
.ic v(xreal8_alternate.xa1_v0)={1*vdd}
.ic v(xreal8_alternate.xa1_vb0)={0*vdd}
.ic v(xreal8_alternate.xa1_m0)={0*vdd}
.ic v(xreal8_alternate.xa1_mb0)={1*vdd}
.ic v(xreal8_alternate.xa1_v1)={1*vdd}
.ic v(xreal8_alternate.xa1_vb1)={0*vdd}
.ic v(xreal8_alternate.xa1_m1)={0*vdd}
.ic v(xreal8_alternate.xa1_mb1)={1*vdd}
.ic v(xreal8_alternate.xa2_v0)={0*vdd}
.ic v(xreal8_alternate.xa2_vb0)={1*vdd}
.ic v(xreal8_alternate.xa2_m0)={0*vdd}
.ic v(xreal8_alternate.xa2_mb0)={1*vdd}
.ic v(xreal8_alternate.xa2_v1)={0*vdd}
.ic v(xreal8_alternate.xa2_vb1)={1*vdd}
.ic v(xreal8_alternate.xa2_m1)={0*vdd}
.ic v(xreal8_alternate.xa2_mb1)={1*vdd}
.ic v(xreal8_alternate.xa3_v0)={1*vdd}
.ic v(xreal8_alternate.xa3_vb0)={0*vdd}
.ic v(xreal8_alternate.xa3_m0)={0*vdd}
.ic v(xreal8_alternate.xa3_mb0)={1*vdd}
.ic v(xreal8_alternate.xa3_v1)={1*vdd}
.ic v(xreal8_alternate.xa3_vb1)={0*vdd}
.ic v(xreal8_alternate.xa3_m1)={0*vdd}
.ic v(xreal8_alternate.xa3_mb1)={1*vdd}
.ic v(xreal8_alternate.xa4_v0)={0*vdd}
.ic v(xreal8_alternate.xa4_vb0)={1*vdd}
.ic v(xreal8_alternate.xa4_m0)={0*vdd}
.ic v(xreal8_alternate.xa4_mb0)={1*vdd}
.ic v(xreal8_alternate.xa4_v1)={0*vdd}
.ic v(xreal8_alternate.xa4_vb1)={1*vdd}
.ic v(xreal8_alternate.xa4_m1)={0*vdd}
.ic v(xreal8_alternate.xa4_mb1)={1*vdd}
.ic v(xreal8_alternate.xa5_v0)={1*vdd}
.ic v(xreal8_alternate.xa5_vb0)={0*vdd}
.ic v(xreal8_alternate.xa5_m0)={0*vdd}
.ic v(xreal8_alternate.xa5_mb0)={1*vdd}
.ic v(xreal8_alternate.xa5_v1)={1*vdd}
.ic v(xreal8_alternate.xa5_vb1)={0*vdd}
.ic v(xreal8_alternate.xa5_m1)={0*vdd}
.ic v(xreal8_alternate.xa5_mb1)={1*vdd}
.ic v(xreal8_alternate.xa6_v0)={0*vdd}
.ic v(xreal8_alternate.xa6_vb0)={1*vdd}
.ic v(xreal8_alternate.xa6_m0)={0*vdd}
.ic v(xreal8_alternate.xa6_mb0)={1*vdd}
.ic v(xreal8_alternate.xa6_v1)={0*vdd}
.ic v(xreal8_alternate.xa6_vb1)={1*vdd}
.ic v(xreal8_alternate.xa6_m1)={0*vdd}
.ic v(xreal8_alternate.xa6_mb1)={1*vdd}
.ic v(xreal8_alternate.xa7_v0)={1*vdd}
.ic v(xreal8_alternate.xa7_vb0)={0*vdd}
.ic v(xreal8_alternate.xa7_m0)={0*vdd}
.ic v(xreal8_alternate.xa7_mb0)={1*vdd}
.ic v(xreal8_alternate.xa7_v1)={1*vdd}
.ic v(xreal8_alternate.xa7_vb1)={0*vdd}
.ic v(xreal8_alternate.xa7_m1)={0*vdd}
.ic v(xreal8_alternate.xa7_mb1)={1*vdd}
.ic v(xreal8_alternate.xb0_v0)={0*vdd}
.ic v(xreal8_alternate.xb0_vb0)={1*vdd}
.ic v(xreal8_alternate.xb0_m0)={0*vdd}
.ic v(xreal8_alternate.xb0_mb0)={1*vdd}
.ic v(xreal8_alternate.xb0_v1)={0*vdd}
.ic v(xreal8_alternate.xb0_vb1)={1*vdd}
.ic v(xreal8_alternate.xb0_m1)={0*vdd}
.ic v(xreal8_alternate.xb0_mb1)={1*vdd}
.ic v(xreal8_alternate.xb1_v0)={1*vdd}
.ic v(xreal8_alternate.xb1_vb0)={0*vdd}
.ic v(xreal8_alternate.xb1_m0)={0*vdd}
.ic v(xreal8_alternate.xb1_mb0)={1*vdd}
.ic v(xreal8_alternate.xb1_v1)={1*vdd}
.ic v(xreal8_alternate.xb1_vb1)={0*vdd}
.ic v(xreal8_alternate.xb1_m1)={0*vdd}
.ic v(xreal8_alternate.xb1_mb1)={1*vdd}
.ic v(xreal8_alternate.xb2_v0)={0*vdd}
.ic v(xreal8_alternate.xb2_vb0)={1*vdd}
.ic v(xreal8_alternate.xb2_m0)={0*vdd}
.ic v(xreal8_alternate.xb2_mb0)={1*vdd}
.ic v(xreal8_alternate.xb2_v1)={0*vdd}
.ic v(xreal8_alternate.xb2_vb1)={1*vdd}
.ic v(xreal8_alternate.xb2_m1)={0*vdd}
.ic v(xreal8_alternate.xb2_mb1)={1*vdd}
.ic v(xreal8_alternate.xb3_v0)={1*vdd}
.ic v(xreal8_alternate.xb3_vb0)={0*vdd}
.ic v(xreal8_alternate.xb3_m0)={0*vdd}
.ic v(xreal8_alternate.xb3_mb0)={1*vdd}
.ic v(xreal8_alternate.xb3_v1)={1*vdd}
.ic v(xreal8_alternate.xb3_vb1)={0*vdd}
.ic v(xreal8_alternate.xb3_m1)={0*vdd}
.ic v(xreal8_alternate.xb3_mb1)={1*vdd}
.ic v(xreal8_alternate.xb4_v0)={0*vdd}
.ic v(xreal8_alternate.xb4_vb0)={1*vdd}
.ic v(xreal8_alternate.xb4_m0)={0*vdd}
.ic v(xreal8_alternate.xb4_mb0)={1*vdd}
.ic v(xreal8_alternate.xb4_v1)={0*vdd}
.ic v(xreal8_alternate.xb4_vb1)={1*vdd}
.ic v(xreal8_alternate.xb4_m1)={0*vdd}
.ic v(xreal8_alternate.xb4_mb1)={1*vdd}
.ic v(xreal8_alternate.xb5_v0)={1*vdd}
.ic v(xreal8_alternate.xb5_vb0)={0*vdd}
.ic v(xreal8_alternate.xb5_m0)={0*vdd}
.ic v(xreal8_alternate.xb5_mb0)={1*vdd}
.ic v(xreal8_alternate.xb5_v1)={1*vdd}
.ic v(xreal8_alternate.xb5_vb1)={0*vdd}
.ic v(xreal8_alternate.xb5_m1)={0*vdd}
.ic v(xreal8_alternate.xb5_mb1)={1*vdd}
.ic v(xreal8_alternate.xb6_v0)={0*vdd}
.ic v(xreal8_alternate.xb6_vb0)={1*vdd}
.ic v(xreal8_alternate.xb6_m0)={0*vdd}
.ic v(xreal8_alternate.xb6_mb0)={1*vdd}
.ic v(xreal8_alternate.xb6_v1)={0*vdd}
.ic v(xreal8_alternate.xb6_vb1)={1*vdd}
.ic v(xreal8_alternate.xb6_m1)={0*vdd}
.ic v(xreal8_alternate.xb6_mb1)={1*vdd}
.ic v(xreal8_alternate.xb7_v0)={1*vdd}
.ic v(xreal8_alternate.xb7_vb0)={0*vdd}
.ic v(xreal8_alternate.xb7_m0)={0*vdd}
.ic v(xreal8_alternate.xb7_mb0)={1*vdd}
.ic v(xreal8_alternate.xb7_v1)={1*vdd}
.ic v(xreal8_alternate.xb7_vb1)={0*vdd}
.ic v(xreal8_alternate.xb7_m1)={0*vdd}
.ic v(xreal8_alternate.xb7_mb1)={1*vdd}

.control
tran 5p 8.9000n 0 20p uic
write replica_nand.raw v(vdd) v(eval) v(pchb) v(hit) v(xreal6_ones.p0) v(xreal6_ones.p1) v(xreal6_zeros.p0) v(xreal6_zeros.p1) v(xreal6_alternate.p0) v(xreal6_alternate.p1) v(replica6_p0) v(replica6_p1) v(replica6_sense) v(xreal8_ones.p0) v(xreal8_ones.p1) v(xreal8_zeros.p0) v(xreal8_zeros.p1) v(xreal8_alternate.p0) v(xreal8_alternate.p1) v(replica8_p0) v(replica8_p1) v(replica8_sense)
.endc
.end
