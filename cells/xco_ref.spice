.include ../models/coupled_inductor.spice
.include tail_dac.spice

* Cross-coupled oscillator built from the BFO's own parts. Its tank is the two
* windings in series aiding (x2 joined to y1 at vdd), a to b; the bench hangs the
* BFO's band bank, load and detector on a and b.
.subckt xco_ref a b ibias osc_en code4 code3 code2 code1 code0 vdd vss

* TANK
xind a vdd ctx vdd b cty coupled_inductor

* PAIR
* the core and buffer pairs of the BFO side by side: 96 um, 24 fingers of 4 um
xp1 a b tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.9 as=15.1 pd=103 ps=111.6
xp2 b a tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.9 as=15.1 pd=103 ps=111.6

* TAIL
* both DAC outputs joined: the same total current as the BFO at the same code
xdac tail tail ibias osc_en code4 code3 code2 code1 code0 vdd vss tail_dac

* WIRE LOADS
* the BFO's pair and tank wiring on each side: 8 + 5 + 10 + 10 fF
cwa a vss 33f
cwb b vss 33f
.ends xco_ref
