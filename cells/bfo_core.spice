.include bfo_pair.spice
.include tail_dac.spice
.include band_bank.spice

.subckt bfo_core x1 x2 y1 y2 ibias vbias osc_en done code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 vdd vss
xpair x1 x2 y1 y2 tail_c tail_b vss bfo_pair
xdac tail_c tail_b ibias vbias osc_en done code4 code3 code2 code1 code0 vdd vss tail_dac
xbank x1 x2 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vdd vss band_bank
.ends bfo_core
