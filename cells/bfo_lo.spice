.include lo_analog.spice
.include lo_cal.spice

.subckt bfo_lo lo_p lo_n ibias vref clk rst_n en band2 band1 band0
+ code4 code3 code2 code1 code0 done fail vdd vss
xana lo_p lo_n ibias vref clk osc_en done code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 det_rst cmp_en cmp vdd vdd vss lo_analog
xcal clk rst_n en band2 band1 band0 cmp osc_en code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 det_rst cmp_en done fail vdd vss lo_cal
.ends bfo_lo
