.include ../models/coupled_inductor.spice
.include ../cells/bfo_pair.spice
.include ../cells/tail_dac.spice
.include ../cells/load_cs.spice
.include ../cells/peak_det.spice

* BFO ON THE SCHEMATIC
* lo_analog's tank with its estimated wire loads, kept in every run: 8 and 5 fF of pair
* wiring, 10 fF of bank wiring and 10 fF of tank wiring. Each device of both pairs has
* fingers fingers of 4 um. vtap reads the tank current at the centre taps.
ib vdd ibias 20u
rb vdd ibias 1meg
vtap vdd taps 0
xind x1 x2 taps y1 y2 taps coupled_inductor
xpair x1 x2 y1 y2 tail_c tail_b 0 bfo_pair fingers={fingers}
xdac tail_c tail_b ibias vbias bfo_en zero code4 code3 code2 code1 code0 vdd 0 tail_dac
xload y1 y2 my1 my2 vdd 0 load_cs
xdet y1 y2 vref zero hold rep ibias vdd 0 peak_det
cwx1 x1 0 28f
cwx2 x2 0 28f
cwy1 y1 0 15f
cwy2 y2 0 15f
ckb bfo_en y1 1f

* FIXED CORE-TANK CAPACITANCE
* sfix x sfix um of MIM between x1 and x2, as the bank's own fixed MIM: it adds only to
* the differential tank, where both modes live, and gives each side the capacitance of
* a MIM of twice the area to ground. Joined through 1 mOhm when fixed is 1, left off
* through 1 TOhm when it is 0.
rfx x1 fx {1e-3 + (1 - fixed) * 1e12}
xcfix fx x2 sky130_fd_pr__cap_mim_m3_1 w={sfix} l={sfix}
