* read static noise margin of the two storage cells of tcam_nor_cell
* each storage node is forced in turn through a switch resistor while the word line
* is on and every bitline sits at vdd; the post script reads the butterflies

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 {vdd}
vblx blx 0 {vdd}
vblxb blxb 0 {vdd}
vbly bly 0 {vdd}
vblyb blyb 0 {vdd}
vsl sl 0 0
vslb slb 0 0
vml ml 0 {vdd}

xdut wl sl slb blx blxb bly blyb ml vdd vss tcam_nor_cell

* forcing source and one open switch per storage node
vforce force 0 0
rx force xdut.x 1e12
rxb force xdut.xb 1e12
ry force xdut.y 1e12
ryb force xdut.yb 1e12

.control
op
let supply = v(vdd)
set sweep_top = $&supply
set wr_singlescale

alter rx 1e-3
dc vforce 0 $sweep_top 5m
wrdata x_a.txt v(xdut.xb)
alter rx 1e12
alter rxb 1e-3
dc vforce 0 $sweep_top 5m
wrdata x_b.txt v(xdut.x)
alter rxb 1e12

alter ry 1e-3
dc vforce 0 $sweep_top 5m
wrdata y_a.txt v(xdut.yb)
alter ry 1e12
alter ryb 1e-3
dc vforce 0 $sweep_top 5m
wrdata y_b.txt v(xdut.y)
alter ryb 1e12
.endc

.end
