.include ../models/coupled_inductor.spice
.include tail_dac.spice

* Cross-coupled oscillator built from the BFO's own parts. Its tank is the two
* windings in series aiding (x2 joined to y1 at the junction), a to b. It carries no
* band bank and no tuning capacitance of its own, so it runs at the highest frequency
* that its pair allows.
.subckt xco_ref a b junction feed ibias osc_en code4 code3 code2 code1 code0 vdd vss
+ npair=1 wfinger=4 lfeed=4.6

* TANK
xind a junction ctx junction b cty coupled_inductor

* SUPPLY FEED
* vdd reaches the junction through two 5.73 um strips of high-resistance poly in
* parallel, about 170 Ohm. Tied straight to vdd, the junction is an AC ground between a
* 2 nH and a 4 nH winding: the ends swing by half of each other and the tank runs 5%
* lower. Through the resistor the tank floats and its ends swing within 10% of each
* other. The junction still swings about a tenth of the tank voltage, so the feed loads
* the tank like some 12 kOhm across it, and it drops about 0.3 V. Its supply end is the
* port feed, so that a bench can read the tank current there.
xrf feed junction vss sky130_fd_pr__res_high_po w=5.73 l={lfeed} m=2

* PAIR
* npair fingers of wfinger um a device. One 3.7 um finger gave the highest frequency of
* the pairs that start at tail code 31 with the BFO's load and detector (make xco-width);
* 3.6 um and narrower only ring down from the enable step.
xp1 a b tail vss sky130_fd_pr__nfet_01v8 w={wfinger} l=0.15 m={npair} mult={npair} ad={0.29*wfinger} as={0.29*wfinger} pd={2*wfinger+0.58} ps={2*wfinger+0.58}
xp2 b a tail vss sky130_fd_pr__nfet_01v8 w={wfinger} l=0.15 m={npair} mult={npair} ad={0.29*wfinger} as={0.29*wfinger} pd={2*wfinger+0.58} ps={2*wfinger+0.58}

* TAIL
* both DAC outputs joined: the same DAC at the same code as the BFO
xdac tail tail ibias vbias osc_en vss code4 code3 code2 code1 code0 vdd vss tail_dac

* WIRE LOADS
* the BFO's pair and tank wiring on each side: 8 + 5 + 10 + 10 fF
cwa a vss 33f
cwb b vss 33f
.ends xco_ref
