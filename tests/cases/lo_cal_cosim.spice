lo_cal co-simulation through d_cosim with a comparator stand-in

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/lo_cal.spice

.param vdd=1.8

* SCHEDULE
* 0 to 3000 ns: six plain searches of 500 ns each (plain to below).
* 3000 ns: en dropped at 3185 ns mid-search and raised again at 3255 ns.
* 3700 ns: en low for one clk cycle at 3885 ns.
* 4300 ns: rst_n low from 4485 to 4505 ns with en held high.
* 4900 ns: band 3 to 5 at 5350 ns, after done, with a new threshold.
* 5750 ns: band 5 to 2 at 5865 ns, mid-search, with a new threshold.
* 6300 ns: en low for 6 ns between two clk edges mid-search (6396.1 to 6402.1 ns).

* THRESHOLDS
* Lowest code at which the stand-in reports the swing at or above target.
.param thr_plain=16 thr_lsb=1 thr_zero=0 thr_never=32 thr_top=31 thr_below=15
.param thr_abort=16 thr_glitch=7 thr_reset=16 thr_before=16 thr_after=9
.param thr_first=20 thr_mid=12 thr_short=20

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* CLOCK
* Rising edges cross vdd/2 at 5.05 ns + k x 10 ns.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* STATIC PINS
* en rises 0.1 ns after a clk edge in every window.
ven en_src 0 pwl(0 0
+ 25.1n 0 25.2n {vdd} 495n {vdd} 495.1n 0
+ 525.1n 0 525.2n {vdd} 995n {vdd} 995.1n 0
+ 1025.1n 0 1025.2n {vdd} 1495n {vdd} 1495.1n 0
+ 1525.1n 0 1525.2n {vdd} 1995n {vdd} 1995.1n 0
+ 2025.1n 0 2025.2n {vdd} 2495n {vdd} 2495.1n 0
+ 2525.1n 0 2525.2n {vdd} 2995n {vdd} 2995.1n 0
+ 3055.1n 0 3055.2n {vdd} 3185.1n {vdd} 3185.2n 0 3255.1n 0 3255.2n {vdd} 3680n {vdd} 3680.1n 0
+ 3755.1n 0 3755.2n {vdd} 3885.1n {vdd} 3885.2n 0 3895.1n 0 3895.2n {vdd} 4295n {vdd} 4295.1n 0
+ 4355.1n 0 4355.2n {vdd} 4910n {vdd} 4910.1n 0
+ 4925.1n 0 4925.2n {vdd} 5745n {vdd} 5745.1n 0
+ 5805.1n 0 5805.2n {vdd} 6295n {vdd} 6295.1n 0
+ 6305.1n 0 6305.2n {vdd} 6396.1n {vdd} 6396.2n 0 6402.1n 0 6402.2n {vdd} 6795n {vdd} 6795.1n 0)
ren en_src en 1k

vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd} 4485.1n {vdd} 4485.2n 0 4505.1n 0 4505.2n {vdd})
rrst rst_src rst_n 1k

* Bands by window: 3 0 7 6 1 2 4 4 3, 3 then 5, 5 then 2
vband2 band2_src 0 pwl(0 0 1000n 0 1000.1n {vdd} 2000n {vdd} 2000.1n 0
+ 3000n 0 3000.1n {vdd} 4300n {vdd} 4300.1n 0 5350.1n 0 5350.2n {vdd} 5865.1n {vdd} 5865.2n 0)
rband2 band2_src band2 1k
vband1 band1_src 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 1000n 0 1000.1n {vdd} 2000n {vdd} 2000.1n 0
+ 2500n 0 2500.1n {vdd} 3000n {vdd} 3000.1n 0 4300n 0 4300.1n {vdd} 5350.1n {vdd} 5350.2n 0
+ 5865.1n 0 5865.2n {vdd})
rband1 band1_src band1 1k
vband0 band0_src 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 1000n 0 1000.1n {vdd} 1500n {vdd} 1500.1n 0
+ 2000n 0 2000.1n {vdd} 2500n {vdd} 2500.1n 0 4300n 0 4300.1n {vdd} 5865.1n {vdd} 5865.2n 0)
rband0 band0_src band0 1k

* COMPARATOR STAND-IN
* Answers 1 when the code on the pins is at or above the window's threshold.
* pwl() in a B source extrapolates its last segment, so the table ends on a
* flat one far past the run.
bcmp cmp_src 0 v={vdd} * u(
+ 16*u(v(code4)-{vdd/2}) + 8*u(v(code3)-{vdd/2}) + 4*u(v(code2)-{vdd/2})
+ + 2*u(v(code1)-{vdd/2}) + u(v(code0)-{vdd/2}) + 0.5
+ - pwl(time, 0, {thr_plain}, 499.9n, {thr_plain}, 500n, {thr_lsb},
+ 999.9n, {thr_lsb}, 1000n, {thr_zero}, 1499.9n, {thr_zero}, 1500n, {thr_never},
+ 1999.9n, {thr_never}, 2000n, {thr_top}, 2499.9n, {thr_top}, 2500n, {thr_below},
+ 2999.9n, {thr_below}, 3000n, {thr_abort}, 3699.9n, {thr_abort}, 3700n, {thr_glitch},
+ 4299.9n, {thr_glitch}, 4300n, {thr_reset}, 4899.9n, {thr_reset}, 4900n, {thr_before},
+ 5350.1n, {thr_before}, 5350.2n, {thr_after}, 5749.9n, {thr_after}, 5750n, {thr_first},
+ 5865.1n, {thr_first}, 5865.2n, {thr_mid}, 6299.9n, {thr_mid}, 6300n, {thr_short},
+ 1, {thr_short}))
rcmp cmp_src cmp 1k

* DEVICE UNDER TEST
xcal clk rst_n en band2 band1 band0 cmp osc_en code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 det_rst cmp_en done fail vdd 0 lo_cal

.save v(clk) v(en) v(rst_n) v(band2) v(band1) v(band0) v(osc_en)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(therm6) v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0)
+ v(det_rst) v(cmp_en) v(done) v(fail)

.control
set num_threads=1
tran 1n 6800n
set wr_singlescale
set wr_vecnames
wrdata lo_cal_cosim.txt v(clk) v(en) v(rst_n) v(band2) v(band1) v(band0) v(osc_en)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(therm6) v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0)
+ v(det_rst) v(cmp_en) v(done) v(fail)
.endc

.end
