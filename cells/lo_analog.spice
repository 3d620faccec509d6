.include ../models/coupled_inductor.spice
.include bfo_core.spice
.include load_cs.spice
.include peak_det.spice
.include strongarm.spice

* Coupling between the two halves of each winding, assumed for a symmetric spiral
.param khalf=0.5

.subckt lo_analog lo_p lo_n ibias vref clk osc_en done code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 det_rst cmp_en cmp tap vdd vss

* TANK
* y1 is the end of the buffer winding in phase with x1; lo_p = y1, lo_n = y2. The centre
* taps are a port of their own, so that a testbench can measure the tank current.
xind x1 x2 tap lo_p lo_n tap coupled_inductor khalf={khalf}
xcore x1 x2 lo_p lo_n ibias vbias osc_en done code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 vdd vss bfo_core

* LOAD AND DETECTOR
xload lo_p lo_n mix_p mix_n vdd vss load_cs
* the detector sinks mirror the tail DAC's gate-line driver
xdet lo_p lo_n vref det_rst hold rep vbias vdd vss peak_det
xcmp hold rep clk cmp_en cmp vdd vss strongarm

* WIRE LOADS
* tank wiring between the core and the inductor ports
cwx1 x1 vss 10f
cwx2 x2 vss 10f
cwy1 lo_p vss 10f
cwy2 lo_n vss 10f
.ends lo_analog
