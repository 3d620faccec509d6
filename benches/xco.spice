buffer-feedback oscillator against a cross-coupled one built from the same windings
.include ../models/coupled_inductor.spice
.include ../cells/bfo_pair.spice
.include ../cells/tail_dac.spice
.include ../cells/band_bank.spice
.include ../cells/load_cs.spice
.include ../cells/peak_det.spice
.include ../cells/xco_ref.spice
.param code=16 band=7 bfo=1 xco=0 coupling=0.4 bank=0 npair=1 wfinger=6

* SUPPLY AND SHARED PINS
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vvref vref_src 0 {vdd+0.24}
rvref vref_src vref 1k
vzero zero_src 0 0
rzero zero_src zero 1k
vbfo bfo_src 0 pwl(0 0 1n 0 1.1n {bfo*vdd})
rbfo bfo_src bfo_en 1k
vxco xco_src 0 pwl(0 0 1n 0 1.1n {xco*vdd})
rxco xco_src xco_en 1k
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

* BFO ON THE SCHEMATIC
* lo_analog's tank with its estimated wire loads: 8 and 5 fF of pair wiring, 10 fF of
* bank wiring and 10 fF of tank wiring. The coupling between the windings is a
* parameter, so that the same circuit without feedback can be run.
ib vdd ibias 20u
rb vdd ibias 1meg
xind x1 x2 vdd y1 y2 vdd coupled_inductor k={coupling}
xpair x1 x2 y1 y2 tail_c tail_b 0 bfo_pair
xdac tail_c tail_b ibias bfo_en zero code4 code3 code2 code1 code0 vdd 0 tail_dac
xbank x1 x2 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vdd 0 band_bank
xload y1 y2 my1 my2 vdd 0 load_cs
xdet y1 y2 vref zero hold rep ibias vdd 0 peak_det
cwx1 x1 0 28f
cwx2 x2 0 28f
cwy1 y1 0 15f
cwy2 y2 0 15f
ckb bfo_en y1 1f

* CROSS-COUPLED OSCILLATOR
* For the reading with the bank at band 3 a copy of band_bank is joined to the tank
* through 1 mOhm; otherwise 1 TOhm leaves it off.
ibx vdd ibiasx 20u
rbx vdd ibiasx 1meg
xxco a b ibiasx xco_en code4 code3 code2 code1 code0 vdd 0 xco_ref npair={npair} wfinger={wfinger}
xloadx a b mxa mxb vdd 0 load_cs
xdetx a b vref zero holdx repx ibiasx vdd 0 peak_det
ckx xco_en a 1f
rba a ba {1e-3 + (1 - bank) * 1e12}
rbb b bb {1e-3 + (1 - bank) * 1e12}
xbankx ba bb zero zero zero vdd vdd vdd vdd vdd 0 band_bank

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu bypass=1
save v(x1) v(x2) v(a) v(b)

* RUNS
* bfo7: as designed, band 7; xco: no bank, the narrowest pair that starts; bfo3 and
* xco3: both with the bank at band 3, the XCO with the width of the BFO's four
* devices, as the narrow pair does not start on the bank; open: band 7 with the
* windings uncoupled
foreach run 0 1 2 3 4
  if $run = 0
    alterparam bfo = 1
    alterparam xco = 0
    alterparam band = 7
    alterparam coupling = 0.4
    alterparam bank = 0
  end
  if $run = 1
    alterparam bfo = 0
    alterparam xco = 1
  end
  if $run = 2
    alterparam bfo = 1
    alterparam xco = 0
    alterparam band = 3
  end
  if $run = 3
    alterparam bfo = 0
    alterparam xco = 1
    alterparam bank = 1
    alterparam npair = 24
    alterparam wfinger = 4
  end
  if $run = 4
    alterparam bfo = 1
    alterparam xco = 0
    alterparam band = 7
    alterparam bank = 0
    alterparam coupling = 0
  end
  reset
  tran 4p 30n 0 4p
  wrdata xco_run{$run}.txt v(x1) v(x2) v(a) v(b)
  destroy all
end
.endc
.end
