Capacitance a side of the drawn band bank at 4 GHz in differential drive, bands 0 and 7
.param band=0

* SUPPLIES AND PINS
* The tank nodes sit at the supply, as the centre taps hold them. osc_en is low, so the
* pairs carry no current and add only their own capacitance.
vsup vdd 0 {vdd}
iref vdd ibias 20u
vx1 x1 0 dc {vdd} ac 1 0
vx2 x2 0 dc {vdd} ac 1 180
vy1 y1 0 {vdd}
vy2 y2 0 {vdd}
ven osc_en 0 0
vdone done 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vt6 therm6 0 {(band<1)*vdd}
vt5 therm5 0 {(band<2)*vdd}
vt4 therm4 0 {(band<3)*vdd}
vt3 therm3 0 {(band<4)*vdd}
vt2 therm2 0 {(band<5)*vdd}
vt1 therm1 0 {(band<6)*vdd}
vt0 therm0 0 {(band<7)*vdd}

xcore x1 x2 y1 y2 ibias vbias osc_en done code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 vdd 0 bfo_core

* Both sides are driven in antiphase, as the tank drives them, so that vmid stays at AC
* ground and each side's figure holds its own varactors in full. The mismatch draw of
* the run stays the same across alterparam and reset.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach b 0 7
  alterparam band = $b
  reset
  ac lin 1 4g 4g
  let conductance_x1 = real(-i(vx1))
  let susceptance_x1 = imag(-i(vx1))
  let conductance_x2 = real(i(vx2))
  let susceptance_x2 = imag(i(vx2))
  wrdata bank_b{$b}.txt conductance_x1 susceptance_x1 conductance_x2 susceptance_x2
  destroy all
end
.endc
.end
