* bank enables captured by the strobe of the main replica, and the least STB1 pulse
* that the latches capture
* four search cycles of 10 ns with (ML0, ML1) = 11, 10, 01, 00 and a fifth that clears

.param width=0.1n

vdd vdd 0 {vdd}
vss vss 0 0

* clk rises at 1, 11, 21, 31 and 41 ns and is high for 3 ns
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 11n 0 11.05n {vdd} 14n {vdd} 14.05n 0
+ 21n 0 21.05n {vdd} 24n {vdd} 24.05n 0 31n 0 31.05n {vdd} 34n {vdd} 34.05n 0 41n 0 41.05n {vdd})

* the replica match line falls 0.5 ns after each clk rise and precharges at clk fall
vrep rep 0 pwl(0 {vdd} 1.5n {vdd} 1.8n 0 4n 0 4.3n {vdd} 11.5n {vdd} 11.8n 0 14n 0 14.3n {vdd}
+ 21.5n {vdd} 21.8n 0 24n 0 24.3n {vdd} 31.5n {vdd} 31.8n 0 34n 0 34.3n {vdd} 41.5n {vdd} 41.8n 0)

* a mismatching main match line falls 0.4 ns after clk rises, before the replica
vml0 ml0 0 pwl(0 {vdd} 21.4n {vdd} 21.7n 0 24n 0 24.3n {vdd} 31.4n {vdd} 31.7n 0 34n 0 34.3n {vdd})
vml1 ml1 0 pwl(0 {vdd} 11.4n {vdd} 11.7n 0 14n 0 14.3n {vdd} 31.4n {vdd} 31.7n 0 34n 0 34.3n {vdd})

xstrobe rep stb1 vdd vss tcam_strobe
xbank ml0 ml1 stb1 clk ben0 ben1 ben2 vdd vss tcam_bank_enable

* least capture width: an ideal STB1 pulse of the given width (50% points, 30 ps
* edges) after the clear pulse, once with both match lines high and once with both low;
* the clear pulse drives six NOR inputs and ends only about 1.5 ns after clk at ss
vcap_clk cap_clk 0 pwl(0 0 0.3n 0 0.35n {vdd})
vcap_stb1 cap_stb1 0 pwl(0 0 2.5n 0 2.53n {vdd} {2.5n+width} {vdd} {2.53n+width} 0)
xcapture_high vdd vdd cap_stb1 cap_clk high_ben0 high_ben1 high_ben2 vdd vss tcam_bank_enable
xcapture_low vss vss cap_stb1 cap_clk low_ben0 low_ben1 low_ben2 vdd vss tcam_bank_enable

.control
tran 1p 43n 0 10p
write bank_enable.raw v(vdd) v(clk) v(rep) v(ml0) v(ml1) v(stb1) v(xbank.clr) v(ben0) v(ben1) v(ben2)

* widths 0.02 ns to 0.30 ns in 10 ps, as the post script expects; the counter lives in
* the const plot, because every tran makes a new current plot
setplot const
let point = 0
while point < 29
  setplot const
  let value = 0.02e-9 + point * 10e-12
  alterparam width = $&value
  reset
  tran 1p 4n 0 5p
  write capture_{$&point}.raw v(vdd) v(cap_clk) v(cap_stb1) v(xcapture_high.clr) v(xcapture_low.clr)
+ v(high_ben0) v(high_ben1) v(high_ben2) v(low_ben0) v(low_ben1) v(low_ben2)
  setplot const
  let point = point + 1
end
.endc

.end
