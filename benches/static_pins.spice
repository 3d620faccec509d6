* Supplies, references and static pins of lo_analog for the benches that hold its
* tail code and band: 1 kOhm sources, the comparator idle with clk and cmp_en low, the
* centre taps fed through vtap so that its current is the tail current of both pairs.
.param band=0 code=0 osc=1 done=0

* SUPPLIES AND REFERENCES
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vtap vdd tap 0
iref vdd ibias 20u
rref vdd ibias 1meg
vvref vref_src 0 {vdd+0.24}
rvref vref_src vref 1k

* STATIC PINS
vclk clk_src 0 0
rclk clk_src clk 50
vcen cmp_en_src 0 0
rcen cmp_en_src cmp_en 1k
vdrst det_rst_src 0 0
rdrst det_rst_src det_rst 1k
ven en_src 0 {osc*vdd}
ren en_src osc_en 1k
vdone done_src 0 {done*vdd}
rdone done_src done 1k
vc4 c4_src 0 {(floor(code/16)-2*floor(code/32))*vdd}
vc3 c3_src 0 {(floor(code/8)-2*floor(code/16))*vdd}
vc2 c2_src 0 {(floor(code/4)-2*floor(code/8))*vdd}
vc1 c1_src 0 {(floor(code/2)-2*floor(code/4))*vdd}
vc0 c0_src 0 {(floor(code/1)-2*floor(code/2))*vdd}
rc4 c4_src code4 1k
rc3 c3_src code3 1k
rc2 c2_src code2 1k
rc1 c1_src code1 1k
rc0 c0_src code0 1k
vt6 t6_src 0 {(band<1)*vdd}
vt5 t5_src 0 {(band<2)*vdd}
vt4 t4_src 0 {(band<3)*vdd}
vt3 t3_src 0 {(band<4)*vdd}
vt2 t2_src 0 {(band<5)*vdd}
vt1 t1_src 0 {(band<6)*vdd}
vt0 t0_src 0 {(band<7)*vdd}
rt6 t6_src therm6 1k
rt5 t5_src therm5 1k
rt4 t4_src therm4 1k
rt3 t3_src therm3 1k
rt2 t2_src therm2 1k
rt1 t1_src therm1 1k
rt0 t0_src therm0 1k

* START-UP IMBALANCE
* The tail is on from the operating point, so that the DAC gate line has settled;
* a 1 fF step into lo_p at 1 ns gives the buffer tank about 1 mV of imbalance.
vkick kick_src 0 pwl(0 0 1n 0 1.1n {vdd})
ckick kick_src lo_p 1f

* MACRO
xlo lo_p lo_n ibias vref clk osc_en done code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 det_rst cmp_en cmp tap vdd 0 lo_analog
