* read static noise margin of the four storage cells of tcam_nand_pair
* each storage node is forced in turn through a switch resistor while the word lines
* are on and every bitline sits at vdd; the post script reads the butterflies

vdd vdd 0 {vdd}
vss vss 0 0
vwl0 wl0 0 {vdd}
vwl1 wl1 0 {vdd}
vblv blv 0 {vdd}
vblvb blvb 0 {vdd}
vblm blm 0 {vdd}
vblmb blmb 0 {vdd}
vsl sl 0 0
vslb slb 0 0
vpchb pchb 0 {vdd}
vml0l ml0l 0 {vdd}
vml0r ml0r 0 {vdd}
vml1l ml1l 0 {vdd}
vml1r ml1r 0 {vdd}

xdut wl0 wl1 pchb sl slb blv blvb blm blmb ml0l ml0r ml1l ml1r vdd vss tcam_nand_pair

* forcing source and one open switch per storage node
vforce force 0 0
rv0 force xdut.v0 1e12
rvb0 force xdut.vb0 1e12
rm0 force xdut.m0 1e12
rmb0 force xdut.mb0 1e12
rv1 force xdut.v1 1e12
rvb1 force xdut.vb1 1e12
rm1 force xdut.m1 1e12
rmb1 force xdut.mb1 1e12

.control
op
let supply = v(vdd)
set sweep_top = $&supply
set wr_singlescale

alter rv0 1e-3
dc vforce 0 $sweep_top 5m
wrdata v0_a.txt v(xdut.vb0)
alter rv0 1e12
alter rvb0 1e-3
dc vforce 0 $sweep_top 5m
wrdata v0_b.txt v(xdut.v0)
alter rvb0 1e12

alter rm0 1e-3
dc vforce 0 $sweep_top 5m
wrdata m0_a.txt v(xdut.mb0)
alter rm0 1e12
alter rmb0 1e-3
dc vforce 0 $sweep_top 5m
wrdata m0_b.txt v(xdut.m0)
alter rmb0 1e12

alter rv1 1e-3
dc vforce 0 $sweep_top 5m
wrdata v1_a.txt v(xdut.vb1)
alter rv1 1e12
alter rvb1 1e-3
dc vforce 0 $sweep_top 5m
wrdata v1_b.txt v(xdut.v1)
alter rvb1 1e12

alter rm1 1e-3
dc vforce 0 $sweep_top 5m
wrdata m1_a.txt v(xdut.mb1)
alter rm1 1e12
alter rmb1 1e-3
dc vforce 0 $sweep_top 5m
wrdata m1_b.txt v(xdut.m1)
alter rmb1 1e12
.endc

.end
