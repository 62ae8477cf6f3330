* delay of the match-line repeater into the next half block of the extra bank
* the input falls through the last pair of the half block before it, whose own input
* is pulled low by a step; the output drives four matching pairs and a partial match

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0
vbl bl 0 {vdd}
vsl sl 0 pwl(0 0 0.2n 0 0.3n {vdd})
vslb slb 0 0
vpchb pchb 0 pwl(0 0 0.6n 0 0.7n {vdd})
vdrive drive 0 pwl(0 0 1.0n 0 1.02n {vdd})

xstart0 start0 drive vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
xstart1 start1 drive vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
xprev wl wl pchb sl slb bl bl bl bl start0 in0 start1 in1 vdd vss tcam_nand_pair

xdut pchb in0 out0 in1 out1 vdd vss tcam_repeater

xload0 wl wl pchb sl slb bl bl bl bl out0 n0a out1 n1a vdd vss tcam_nand_pair
xload1 wl wl pchb sl slb bl bl bl bl n0a n0b n1a n1b vdd vss tcam_nand_pair
xload2 wl wl pchb sl slb bl bl bl bl n0b n0c n1b n1c vdd vss tcam_nand_pair
xload3 wl wl pchb sl slb bl bl bl bl n0c end0 n1c end1 vdd vss tcam_nand_pair
xend pchb end0 end1 other0 other1 p0 p1 vdd vss tcam_partial_match

* every pair stores 1 in both columns, so both chains conduct once SL rises
.ic v(xprev.v0)={vdd} v(xprev.vb0)=0 v(xprev.m0)=0 v(xprev.mb0)={vdd}
.ic v(xprev.v1)={vdd} v(xprev.vb1)=0 v(xprev.m1)=0 v(xprev.mb1)={vdd}
.ic v(xload0.v0)={vdd} v(xload0.vb0)=0 v(xload0.m0)=0 v(xload0.mb0)={vdd}
.ic v(xload0.v1)={vdd} v(xload0.vb1)=0 v(xload0.m1)=0 v(xload0.mb1)={vdd}
.ic v(xload1.v0)={vdd} v(xload1.vb0)=0 v(xload1.m0)=0 v(xload1.mb0)={vdd}
.ic v(xload1.v1)={vdd} v(xload1.vb1)=0 v(xload1.m1)=0 v(xload1.mb1)={vdd}
.ic v(xload2.v0)={vdd} v(xload2.vb0)=0 v(xload2.m0)=0 v(xload2.mb0)={vdd}
.ic v(xload2.v1)={vdd} v(xload2.vb1)=0 v(xload2.m1)=0 v(xload2.mb1)={vdd}
.ic v(xload3.v0)={vdd} v(xload3.vb0)=0 v(xload3.m0)=0 v(xload3.mb0)={vdd}
.ic v(xload3.v1)={vdd} v(xload3.vb1)=0 v(xload3.m1)=0 v(xload3.mb1)={vdd}

.control
tran 2p 3n
let half = 0.5 * v(vdd)[0]
meas tran in_fall0 when v(in0)=$&half fall=1
meas tran out_fall0 when v(out0)=$&half fall=1
meas tran in_fall1 when v(in1)=$&half fall=1
meas tran out_fall1 when v(out1)=$&half fall=1
let delay0 = (out_fall0 - in_fall0) * 1e9
let delay1 = (out_fall1 - in_fall1) * 1e9
if delay0 > delay1
  let repeater_delay_ns = delay0
else
  let repeater_delay_ns = delay1
end
print delay0 delay1
print repeater_delay_ns
.endc

.end
