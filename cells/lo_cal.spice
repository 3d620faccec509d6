.subckt lo_cal clk rst_n en band2 band1 band0 cmp osc_en code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 det_rst cmp_en done fail vdd vss
* The logic's co-simulation wrapper, not a transistor cell: rtl/lo_cal.sv runs in Icarus
* through d_cosim, between bridges that switch at vdd/2, with estimated pin and wire loads.
* It holds no kit device and includes nothing; the logic's gates are placed and timed by the
* stock flow, and are not simulated on transistors in the whole circuit.

* INPUT LOADS
* first gate and a short wire on each pin
cclk clk vss 5f
crst rst_n vss 5f
cen en vss 5f
cband2 band2 vss 5f
cband1 band1 vss 5f
cband0 band0 vss 5f
ccmp cmp vss 5f

* INPUT BRIDGES
* Every input switches at vdd/2 after the same 10 ps, so their order is kept.
ain [clk rst_n en band2 band1 band0 cmp]
+ [d_clk d_rst_n d_en d_band2 d_band1 d_band0 d_cmp] lo_cal_in
.model lo_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
* The input and output vectors follow the module's port order, and each
* bus is listed from its MSB.
alogic [d_clk d_rst_n d_en d_band2 d_band1 d_band0 d_cmp]
+ [d_osc_en d_code4 d_code3 d_code2 d_code1 d_code0
+ d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ d_det_rst d_cmp_en d_done d_fail] lo_cal_vvp
* 200 ps stands for clock-to-output of a flop and its output buffer.
.model lo_cal_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lo_cal.vvp"] delay=200p

* OUTPUT BRIDGES
* X leaves as vdd/2, so that an unknown output stands out on every net.
aout [d_osc_en d_code4 d_code3 d_code2 d_code1 d_code0
+ d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ d_det_rst d_cmp_en d_done d_fail]
+ [osc_en code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ det_rst cmp_en done fail] lo_cal_out
.model lo_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* WIRES TO THE ANALOG BLOCKS AND PINS
* The bridges stand for the logic's own output cells, which drive the pins and the
* tail_dac and band_bank drivers directly.
cosc_en osc_en vss 10f
ctherm6 therm6 vss 10f
ctherm5 therm5 vss 10f
ctherm4 therm4 vss 10f
ctherm3 therm3 vss 10f
ctherm2 therm2 vss 10f
ctherm1 therm1 vss 10f
ctherm0 therm0 vss 10f
cdet_rst det_rst vss 10f
ccmp_en cmp_en vss 10f
ccode4 code4 vss 10f
ccode3 code3 vss 10f
ccode2 code2 vss 10f
ccode1 code1 vss 10f
ccode0 code0 vss 10f
cdone done vss 10f

.ends lo_cal
