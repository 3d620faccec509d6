whole-circuit calibration of bfo_lo from a supply ramp
.include ../cells/lo_analog.spice
.include ../cells/lo_cal.spice
.param band=7 vref_offset=0.24 ibias_dc=20u ibias_r=1meg tramp=20n twait=100n kick=1f

* SUPPLIES AND REFERENCES
* vdd, ibias and vref rise together from 0 V. The operating point at t = 0, with every
* source at 0 V, is the discharged part: every node, the filter capacitor's too, at 0 V.
* With uic in its place, the varactor count copies of the extracted core stopped the run
* at slow with "timestep too small". On the schematic core they stop it either way within
* its first 10 ns, so the deck runs on the extracted core only.
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
iref vdd ibias pwl(0 0 {tramp} {ibias_dc})
rref vdd ibias {ibias_r}
vvref vref_src 0 pwl(0 0 {tramp} {vdd+vref_offset})
rvref vref_src vref 1k

* CLOCK AND CONTROL
* rst_n follows vdd. en rises twait after the ramp, 0.1 ns after a clock edge.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
rrst vdd rst_n 1k
ven en_src 0 pwl(0 0 {tramp+twait+0.1n} 0 {tramp+twait+0.2n} {vdd})
ren en_src en 1k
vb2 b2_src 0 pwl(0 0 {tramp} {(floor(band/4)-2*floor(band/8))*vdd})
vb1 b1_src 0 pwl(0 0 {tramp} {(floor(band/2)-2*floor(band/4))*vdd})
vb0 b0_src 0 pwl(0 0 {tramp} {(floor(band/1)-2*floor(band/2))*vdd})
rb2 b2_src band2 1k
rb1 b1_src band1 1k
rb0 b0_src band0 1k

* START-UP IMBALANCE
ckick en lo_p {kick}

* MACRO AND PIN LOADS
* The two halves of bfo_lo as the macro joins them, with the centre taps fed through vtap
* so that its current is the tail current of both pairs.
xana lo_p lo_n ibias vref clk osc_en done code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 det_rst cmp_en cmp tap vdd 0 lo_analog
xcal clk rst_n en band2 band1 band0 cmp osc_en code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 det_rst cmp_en done fail vdd 0 lo_cal
vtap vdd tap 0
cdone done 0 20f
cfail fail 0 20f

.control
set num_threads=1
option klu bypass=0
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(clk) v(en) v(lo_p) v(lo_n) v(done) v(fail) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xana.hold) v(cmp_en) v(det_rst) i(vtap)
stop when v(done) > 0.9
tran 8p 1.2u 0 8p
let last = length(time) - 1
let finished = v(done)[last]
if finished > 0.9
  let tend = time[last] + 105n
  delete all
  stop when time > $&tend
  resume
end
wrdata powerup.txt v(vdd) v(clk) v(en) v(lo_p) v(lo_n) v(done) v(fail) v(code4) v(code3) v(code2) v(code1) v(code0) v(xana.hold) v(cmp_en) v(det_rst) i(vtap)
.endc
.end
