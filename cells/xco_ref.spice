.include ../models/coupled_inductor.spice
.include tail_dac.spice

* Cross-coupled oscillator built from the BFO's own parts. Its tank is the two
* windings in series aiding (x2 joined to y1 at vdd), a to b. It carries no band bank
* and no fixed tuning capacitance of its own, so it runs at the highest frequency
* that its pair allows.
.subckt xco_ref a b ibias osc_en code4 code3 code2 code1 code0 vdd vss npair=1 wfinger=6

* TANK
xind a vdd ctx vdd b cty coupled_inductor

* PAIR
* npair fingers of wfinger um a device. One finger of 6 um is the narrowest pair that
* starts at typical with the BFO's load and detector at tail code 16 (make xco-width);
* 5 um does not.
xp1 a b tail vss sky130_fd_pr__nfet_01v8 w={wfinger} l=0.15 m={npair} mult={npair} ad={0.29*wfinger} as={0.29*wfinger} pd={2*wfinger+0.58} ps={2*wfinger+0.58}
xp2 b a tail vss sky130_fd_pr__nfet_01v8 w={wfinger} l=0.15 m={npair} mult={npair} ad={0.29*wfinger} as={0.29*wfinger} pd={2*wfinger+0.58} ps={2*wfinger+0.58}

* TAIL
* both DAC outputs joined: the same total current as the BFO at the same code
xdac tail tail ibias osc_en vss code4 code3 code2 code1 code0 vdd vss tail_dac

* WIRE LOADS
* the BFO's pair and tank wiring on each side: 8 + 5 + 10 + 10 fF
cwa a vss 33f
cwb b vss 33f
.ends xco_ref
