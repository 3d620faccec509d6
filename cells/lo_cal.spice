.subckt lo_cal clk rst_n en band2 band1 band0 cmp osc_en code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 det_rst cmp_en done fail vdd vss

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
+ [osc_en code4_q code3_q code2_q code1_q code0_q
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ det_rst cmp_en done_q fail_q] lo_cal_out
.model lo_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* WIRES TO THE ANALOG BLOCKS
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

* PIN BUFFERS
* Each of these pins is driven by two inverters. The first (n 0.42, p 0.84)
* switches the second in about 60 ps. The second (n 1.0, p 2.0) sinks
* 0.48 mA and sources 0.37 mA, which gives the estimated 20 fF of pin wire
* edges of about 100 ps, as the bridges give. The tail_dac inputs on code
* load them further.
xcode4_n1 code4_b code4_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 4 fF of gate and wire
xcode4_p1 code4_b code4_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for the hole mobility
xcode4_n2 code4 code4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.48 mA into 20 fF of pin wire
xcode4_p2 code4 code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for the hole mobility
ccode4_b code4_b vss 1f
ccode4 code4 vss 20f

xcode3_n1 code3_b code3_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 4 fF of gate and wire
xcode3_p1 code3_b code3_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for the hole mobility
xcode3_n2 code3 code3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.48 mA into 20 fF of pin wire
xcode3_p2 code3 code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for the hole mobility
ccode3_b code3_b vss 1f
ccode3 code3 vss 20f

xcode2_n1 code2_b code2_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 4 fF of gate and wire
xcode2_p1 code2_b code2_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for the hole mobility
xcode2_n2 code2 code2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.48 mA into 20 fF of pin wire
xcode2_p2 code2 code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for the hole mobility
ccode2_b code2_b vss 1f
ccode2 code2 vss 20f

xcode1_n1 code1_b code1_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 4 fF of gate and wire
xcode1_p1 code1_b code1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for the hole mobility
xcode1_n2 code1 code1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.48 mA into 20 fF of pin wire
xcode1_p2 code1 code1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for the hole mobility
ccode1_b code1_b vss 1f
ccode1 code1 vss 20f

xcode0_n1 code0_b code0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 4 fF of gate and wire
xcode0_p1 code0_b code0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for the hole mobility
xcode0_n2 code0 code0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.48 mA into 20 fF of pin wire
xcode0_p2 code0 code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for the hole mobility
ccode0_b code0_b vss 1f
ccode0 code0 vss 20f

xdone_n1 done_b done_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 4 fF of gate and wire
xdone_p1 done_b done_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for the hole mobility
xdone_n2 done done_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.48 mA into 20 fF of pin wire
xdone_p2 done done_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for the hole mobility
cdone_b done_b vss 1f
cdone done vss 20f

xfail_n1 fail_b fail_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 4 fF of gate and wire
xfail_p1 fail_b fail_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for the hole mobility
xfail_n2 fail fail_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.48 mA into 20 fF of pin wire
xfail_p2 fail fail_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for the hole mobility
cfail_b fail_b vss 1f
cfail fail vss 20f

.ends lo_cal
