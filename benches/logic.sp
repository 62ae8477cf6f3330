* function and timing of the seven logic cells
* one transient drives every cell through its table; then a grid of data-edge offsets
* around the flip-flop's clock edge, one run and one raw file per point

.param offset=0

vdd vdd 0 {vdd}
vss vss 0 0

* gates, delay and pulse: a and b step through 00 01 10 11 00, 1 ns a combination
va a 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
vb b 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0)
xinv a inv_y vdd vss tcam_logic_inv
xnand a b nand_y vdd vss tcam_logic_nand2
xnor a b nor_y vdd vss tcam_logic_nor2
xdelay a delay_y vdd vss tcam_logic_delay
xpulse a pulse_y vdd vss tcam_logic_pulse

* latch: clear, transparent, hold 1, hold 0, clear while closed
vld ld 0 pwl(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd}
+ 8n {vdd} 8.05n 0 11n 0 11.05n {vdd} 12n {vdd} 12.05n 0 13n 0 13.05n {vdd} 18n {vdd} 18.05n 0 19n 0 19.05n {vdd})
vlg lg 0 pwl(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 10n {vdd} 10.05n 0 14n 0 14.05n {vdd}
+ 15n {vdd} 15.05n 0)
vlclr lclr 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 16n 0 16.05n {vdd} 17n {vdd} 17.05n 0)
xlatch ld lg lclr latch_q vdd vss tcam_logic_latch

* flip-flop: reset, capture 1 and 0, data moving while the clock is high, reset at
* either clock level
vfd fd 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 7n 0 7.05n {vdd})
vfck fck 0 pwl(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd}
+ 12n {vdd} 12.05n 0 13n 0 13.05n {vdd} 14n {vdd} 14.05n 0 17n 0 17.05n {vdd} 18n {vdd} 18.05n 0)
vfr fr 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0 15n 0 15.05n {vdd} 16n {vdd} 16.05n 0)
xdff fd fck fr dff_q vdd vss tcam_logic_dff

* each output drives one inverter
xload_inv inv_y inv_load vdd vss tcam_logic_inv
xload_nand nand_y nand_load vdd vss tcam_logic_inv
xload_nor nor_y nor_load vdd vss tcam_logic_inv
xload_delay delay_y delay_load vdd vss tcam_logic_inv
xload_pulse pulse_y pulse_load vdd vss tcam_logic_inv
xload_latch latch_q latch_load vdd vss tcam_logic_inv
xload_dff dff_q dff_load vdd vss tcam_logic_inv

* setup and hold: the clock rises at 1 ns to load the old value and at 3 ns for the
* test; the data edge sits offset before the test edge (setup) or offset after it (hold)
vsck sck 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0)
vsr sr 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vsetup_rise setup_rise_d 0 pwl(0 0 {3n-offset} 0 {3.05n-offset} {vdd})
vsetup_fall setup_fall_d 0 pwl(0 {vdd} {3n-offset} {vdd} {3.05n-offset} 0)
vhold_rise hold_rise_d 0 pwl(0 0 {3n+offset} 0 {3.05n+offset} {vdd})
vhold_fall hold_fall_d 0 pwl(0 {vdd} {3n+offset} {vdd} {3.05n+offset} 0)
xsetup_rise setup_rise_d sck sr setup_rise_q vdd vss tcam_logic_dff
xsetup_fall setup_fall_d sck sr setup_fall_q vdd vss tcam_logic_dff
xhold_rise hold_rise_d sck sr hold_rise_q vdd vss tcam_logic_dff
xhold_fall hold_fall_d sck sr hold_fall_q vdd vss tcam_logic_dff
xload_setup_rise setup_rise_q setup_rise_load vdd vss tcam_logic_inv
xload_setup_fall setup_fall_q setup_fall_load vdd vss tcam_logic_inv
xload_hold_rise hold_rise_q hold_rise_load vdd vss tcam_logic_inv
xload_hold_fall hold_fall_q hold_fall_load vdd vss tcam_logic_inv

.control
tran 1p 20n 0 5p
write logic.raw v(vdd) v(a) v(b) v(inv_y) v(nand_y) v(nor_y) v(delay_y) v(pulse_y) v(ld) v(lg) v(lclr) v(latch_q)
+ v(fd) v(fck) v(fr) v(dff_q)

* offsets -0.4 ns to 0.4 ns in 10 ps, as the post script expects; the counter lives
* in the const plot, because every tran makes a new current plot
setplot const
let point = 0
while point < 81
  setplot const
  let value = -0.4e-9 + point * 10e-12
  alterparam offset = $&value
  reset
  tran 1p 4n 0 5p
  write search_{$&point}.raw v(vdd) v(sck) v(setup_rise_d) v(setup_fall_d) v(hold_rise_d) v(hold_fall_d)
+ v(setup_rise_q) v(setup_fall_q) v(hold_rise_q) v(hold_fall_q)
  setplot const
  let point = point + 1
end
.endc

.end
