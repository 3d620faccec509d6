buffer-feedback oscillator against a cross-coupled one built from the same windings
.include ../cells/band_bank.spice
.include xco_pins.spice
.include xco_bfo.spice
.include xco_cross.spice
.param code=4 band=7 bfo=1 xco=0 bfo_bank=0 fixed=1 sfix=4.1 fingers=8 xco_bank=0 npair=1 wfinger=3.7 lfeed=4.6

* CHOSEN SIZES
* Both oscillators at their highest frequency and the same total tail current (make
* xco-width). xco_ref has one 3.7 um finger a side, the narrowest pair that starts and
* the fastest. Its feed and its pair's Vgs leave the DAC at its compliance, so it draws
* about 2.0 mA even at code 31, where it runs. The BFO runs at code 4, which gives it the
* same current. There its highest frequency in the lower mode is with 8 fingers of 4 um
* in each device of both pairs and 4.1 x 4.1 um of MIM (36 fF) between x1 and x2, the
* least that kept the lower mode alone over the last 20 ns of 80 ns; at 4.0 um both modes
* were present, and at 3.8 um it ran in the upper mode. Either counts as started with 100
* mV or more over that window and its second half at least 0.75 of its first.

* BAND PINS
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

* BANKS
* joined through 1 mOhm for the readings with the bank, else left off through 1 TOhm;
* the cross-coupled oscillator's copy is held at band 3
rbk1 x1 bk1 {1e-3 + (1 - bfo_bank) * 1e12}
rbk2 x2 bk2 {1e-3 + (1 - bfo_bank) * 1e12}
xbank bk1 bk2 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vdd 0 band_bank
rba a ba {1e-3 + (1 - xco_bank) * 1e12}
rbb b bb {1e-3 + (1 - xco_bank) * 1e12}
xbankx ba bb zero zero zero vdd vdd vdd vdd vdd 0 band_bank

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu bypass=1
save v(x1) v(x2) v(y1) v(y2) v(a) v(b)
save i(vtap) i(vfeed)
let bfo_fixed_ff = 1e15 * @c.xcfix.c1[capacitance]
print bfo_fixed_ff

* RUNS
* 0 and 1, 80 ns: the bare BFO at code 4 and xco_ref at code 31, at their chosen sizes
* (advantage_pct). 2 and 3, 30 ns: the BFO as designed at bands 7 and 3, code 16. 4,
* 30 ns: xco_ref with the bank at band 3 and 24 fingers of 4 um a side, as wide as the
* BFO's four devices, code 16.
foreach run 0 1 2 3 4
  if $run = 1
    alterparam bfo = 0
    alterparam xco = 1
    alterparam code = 31
  end
  if $run = 2
    alterparam code = 16
    alterparam bfo = 1
    alterparam xco = 0
    alterparam fingers = 12
    alterparam fixed = 0
    alterparam bfo_bank = 1
  end
  if $run = 3
    alterparam band = 3
  end
  if $run = 4
    alterparam bfo = 0
    alterparam xco = 1
    alterparam xco_bank = 1
    alterparam npair = 24
    alterparam wfinger = 4
  end
  reset
  if $run < 2
    tran 4p 80n 0 4p
  else
    tran 4p 30n 0 4p
  end
  let itail_bfo = i(vtap)
  let itail_xco = i(vfeed)
  wrdata xco_run{$run}.txt v(x1) v(x2) v(y1) v(y2) v(a) v(b) itail_bfo itail_xco
  destroy all
end
.endc
.end
