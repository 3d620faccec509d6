comparator offset and decision time of bfo_lo's strongarm, for the model
.include ../cells/strongarm.spice

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* INPUTS
* rep sits at its level in the macro. hold ramps from 4 mV below rep to 4 mV above over
* 32 firings, drops 5 mV below it for the firing at 335 ns and returns 5 mV above it for
* the one at 345 ns, which times the decision.
vrep rep_src 0 1.4
rrep rep_src rep 1k
vhold hold_src 0 pwl(0 1.396 320n 1.404 330n 1.404 330.1n 1.395 340n 1.395 340.1n 1.405)
rhold hold_src hold 1k
chold hold 0 1p
crep rep 0 1p

* CLOCK
* Rising edges at 5.05 ns + k x 10 ns, every one a firing
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src cmp_en 1k

xsa hold rep clk cmp_en cmp vdd 0 strongarm
ccmp cmp 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(hold) v(rep) v(clk) v(cmp) v(vdd)
tran 10p 352n 0 10p
wrdata cmp.txt v(hold) v(rep) v(clk) v(cmp) v(vdd)
.endc
.end
