whole-circuit calibration of bfo_lo with its logic
.include ../cells/bfo_lo.spice
.param band=0 vref_offset=0.24 ibias_dc=20u ibias_r=1meg en_drop=1 tlim=700n kick=1f

* SUPPLIES AND REFERENCES
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iref vdd ibias {ibias_dc}
rref vdd ibias {ibias_r}
vvref vref_src 0 {vdd+vref_offset}
rvref vref_src vref 1k

* CLOCK AND CONTROL
* en rises 0.1 ns after the clock edge at 30 ns, which loads the band into the bank;
* en_drop, when set inside the run, takes it low again to abort the search
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 30.1n 0 30.2n {vdd} {max(en_drop, 31n)} {vdd} {max(en_drop, 31n)+0.1n} 0)
ren en_src en 1k
vb2 b2_src 0 {(floor(band/4)-2*floor(band/8))*vdd}
vb1 b1_src 0 {(floor(band/2)-2*floor(band/4))*vdd}
vb0 b0_src 0 {(floor(band/1)-2*floor(band/2))*vdd}
rb2 b2_src band2 1k
rb1 b1_src band1 1k
rb0 b0_src band0 1k

* START-UP IMBALANCE
* 1 fF from the enable pin to lo_p: about 1 mV across the buffer tank at the enable
* edge, as seen in the start-up run at typical (0.15 fF gave about 0.2 mV)
ckick en lo_p {kick}

* MACRO AND PIN LOADS
xlo lo_p lo_n ibias vref clk rst_n en band2 band1 band0
+ code4 code3 code2 code1 code0 done fail vdd 0 bfo_lo
cdone done 0 20f
cfail fail 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f

* RUN LIMIT
vlim lim 0 pwl(0 0 {tlim} 0 {tlim+1n} 1)

.control
set num_threads=1
* Device bypass off: with it on, the tail gate line settled to levels up to 5 mV away from
* the diode's own while the oscillator ran, and the swing followed it by up to 5%
option klu bypass=0
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(clk) v(en) v(lo_p) v(lo_n) v(done) v(fail) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xlo.xana.hold) v(xlo.cmp_en) v(xlo.det_rst) i(vsup) v(lim)
stop when v(done) > 0.9
stop when v(lim) > 0.5
tran 8p 1u 0 8p
let last = length(time) - 1
let finished = v(done)[last]
if finished > 0.9
  let tend = time[last] + 30n
  delete all
  stop when time > $&tend
  resume
end
wrdata calib.txt v(vdd) v(clk) v(en) v(lo_p) v(lo_n) v(done) v(fail) v(code4) v(code3) v(code2) v(code1) v(code0) v(xlo.xana.hold) v(xlo.cmp_en) v(xlo.det_rst) i(vsup)
.endc
.end
