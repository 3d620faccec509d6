.subckt band_bank x1 x2 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vdd vss
+ s0=4.55 s1=4.64 s2=4.72 s3=4.85 s4=4.97 s5=5.14 s6=5.26 nvar=240 sfix=8.1

* BIAS DIVIDER
* 6 x 20 kOhm of high-resistance poly: vmid = vdd/2 biases the off switches and
* the varactor wells
xrd1 vdd nd1 vss sky130_fd_pr__res_high_po w=0.35 l=21.3
xrd2 nd1 nd2 vss sky130_fd_pr__res_high_po w=0.35 l=21.3
xrd3 nd2 vmid vss sky130_fd_pr__res_high_po w=0.35 l=21.3
xrd4 vmid nd4 vss sky130_fd_pr__res_high_po w=0.35 l=21.3
xrd5 nd4 nd5 vss sky130_fd_pr__res_high_po w=0.35 l=21.3
xrd6 nd5 vss vss sky130_fd_pr__res_high_po w=0.35 l=21.3
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* FIXED CAPACITANCE
* Accumulation varactors move against the MIM between the corners (about -12% at ss,
* +13% at ff for 1 x 0.18 um units), so the core tank outside the segments stays within
* a few percent. Narrow 1 um gates keep their Q near 30 at 4 GHz. The wells sit at
* vdd/2, so gate to well stays under 1.98 V at the full-scale swing.
* The kit scales a varactor's mismatch by vm, so m copies would share one draw. Each side
* is one instance at vm={nvar}, whose mismatch averages over the units, and the copies of
* varactor_count below for the other units' substrate terms and the unit count of LVS.
xvar1 x1 vmid vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm={nvar}
xvar1s x1 vmid vss varactor_count w=1 l=0.18 units={nvar-1}
xvar2 x2 vmid vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm={nvar}
xvar2s x2 vmid vss varactor_count w=1 l=0.18 units={nvar-1}
* differential MIM: sfix x sfix um between x1 and x2 counts twice on each side
xcfix x1 x2 sky130_fd_pr__cap_mim_m3_1 w={sfix} l={sfix}

* SEGMENTS
* Segment k adds sk x sk um of MIM on each side; smallest first, so that the
* frequency steps stay equal as the tank grows
xseg0 x1 x2 therm0 vmid vdd vss band_segment side={s0}
xseg1 x1 x2 therm1 vmid vdd vss band_segment side={s1}
xseg2 x1 x2 therm2 vmid vdd vss band_segment side={s2}
xseg3 x1 x2 therm3 vmid vdd vss band_segment side={s3}
xseg4 x1 x2 therm4 vmid vdd vss band_segment side={s4}
xseg5 x1 x2 therm5 vmid vdd vss band_segment side={s5}
xseg6 x1 x2 therm6 vmid vdd vss band_segment side={s6}
.ends band_bank

* One switched segment: MIM, NMOS switch, MIM
.subckt band_segment x1 x2 on vmid vdd vss side=5

xc1 x1 a sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xc2 x2 b sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* switch: 0.2 um per fF of segment keeps its series Q above 40 at 4 GHz. It is drawn as
* three fingers and written as m copies of one, as the layout extracts.
xsw a gate b vss sky130_fd_pr__nfet_01v8 w={0.4*side*side/3} l=0.15 m=3 mult=3 ad={0.116*side*side/3} as={0.116*side*side/3} pd={0.8*side*side/3+0.58} ps={0.8*side*side/3+0.58}

* Off, a and b sit at vmid, so the junctions stay reverse-biased and the oxide sees
* about 1.6 V at the largest swing. On, they sit at ground.
xra a bias vss sky130_fd_pr__res_high_po w=0.35 l=43
xrb b bias vss sky130_fd_pr__res_high_po w=0.35 l=43
xpb bias on vmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb bias on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate driver: two inverters
xpi onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpo gate onb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno gate onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends band_segment

* Varactor units that carry only their 0.15 fF from each terminal to substrate (the kit's
* c3 and c4) and the unit count; vm=1e-6 leaves them a millionth of a unit's gate. Their
* mismatch is off, because the kit divides it by sqrt(vm): at 1e-6 it would make their gate
* capacitance negative in about half of the samples, and its inner node then runs away.
* The switch is a parameter of this subcircuit, which the kit's model inside it takes.
.subckt varactor_count gate well sub w=1 l=0.18 units=1 MC_MM_SWITCH=0
xunits gate well sub sky130_fd_pr__cap_var_lvt w={w} l={l} m={units} vm=1e-6
.ends varactor_count
