.subckt tail_dac tail_c tail_b ibias osc_en code4 code3 code2 code1 code0 vdd vss
+ wu=4.66 nfloor=21

* REFERENCE
* ibias (20 uA) into a diode at gm/ID 8, L = 1 um: 7.2 uA/um, so 2.8 um. The diode's
* gate is the gate line of every unit, so ibias is also the bias of the detector sinks.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
* No decap on the gate line. Enable takes every unit out of triode at once, and the
* released channel charge lifts the line by about 0.1 V; with only the units' own
* 2 pF it settles with the diode's 6 kOhm in about 14 ns, well before the first trial.

* UNIT MIRRORS
* One unit per side is wu at the reference density: 33 uA a side, 67 uA a code step.
* The floor of 21 units (1.4 mA) starts the core with margin at band 0, slow, and stays
* near 60% of the swing target at band 7, fast; full scale is 52 units (3.5 mA), about
* 1.3 times the target at band 0, slow.
* L = 1 um for matching and output resistance; each device is its own instance.
xflc nflc ibias vss vss sky130_fd_pr__nfet_01v8 w={nfloor*wu} l=1 ad={nfloor*wu*0.29} as={nfloor*wu*0.29} pd={2*nfloor*wu+0.58} ps={2*nfloor*wu+0.58}
xflb nflb ibias vss vss sky130_fd_pr__nfet_01v8 w={nfloor*wu} l=1 ad={nfloor*wu*0.29} as={nfloor*wu*0.29} pd={2*nfloor*wu+0.58} ps={2*nfloor*wu+0.58}
x4c n4c ibias vss vss sky130_fd_pr__nfet_01v8 w={16*wu} l=1 ad={16*wu*0.29} as={16*wu*0.29} pd={2*16*wu+0.58} ps={2*16*wu+0.58}
x4b n4b ibias vss vss sky130_fd_pr__nfet_01v8 w={16*wu} l=1 ad={16*wu*0.29} as={16*wu*0.29} pd={2*16*wu+0.58} ps={2*16*wu+0.58}
x3c n3c ibias vss vss sky130_fd_pr__nfet_01v8 w={8*wu} l=1 ad={8*wu*0.29} as={8*wu*0.29} pd={2*8*wu+0.58} ps={2*8*wu+0.58}
x3b n3b ibias vss vss sky130_fd_pr__nfet_01v8 w={8*wu} l=1 ad={8*wu*0.29} as={8*wu*0.29} pd={2*8*wu+0.58} ps={2*8*wu+0.58}
x2c n2c ibias vss vss sky130_fd_pr__nfet_01v8 w={4*wu} l=1 ad={4*wu*0.29} as={4*wu*0.29} pd={2*4*wu+0.58} ps={2*4*wu+0.58}
x2b n2b ibias vss vss sky130_fd_pr__nfet_01v8 w={4*wu} l=1 ad={4*wu*0.29} as={4*wu*0.29} pd={2*4*wu+0.58} ps={2*4*wu+0.58}
x1c n1c ibias vss vss sky130_fd_pr__nfet_01v8 w={2*wu} l=1 ad={2*wu*0.29} as={2*wu*0.29} pd={2*2*wu+0.58} ps={2*2*wu+0.58}
x1b n1b ibias vss vss sky130_fd_pr__nfet_01v8 w={2*wu} l=1 ad={2*wu*0.29} as={2*wu*0.29} pd={2*2*wu+0.58} ps={2*2*wu+0.58}
x0c n0c ibias vss vss sky130_fd_pr__nfet_01v8 w={1*wu} l=1 ad={1*wu*0.29} as={1*wu*0.29} pd={2*1*wu+0.58} ps={2*1*wu+0.58}
x0b n0b ibias vss vss sky130_fd_pr__nfet_01v8 w={1*wu} l=1 ad={1*wu*0.29} as={1*wu*0.29} pd={2*1*wu+0.58} ps={2*1*wu+0.58}

* OUTPUT SWITCHES
* Each code bit steers its units either into the tail or into vdd, so the unit drains
* and the gate line stay put while the search changes the code. Only enable moves them.
* Switches are 0.6 um per unit: about 40 mV at Vgs 1 V, slow.
xsflc tail_c gfl nflc vss sky130_fd_pr__nfet_01v8 w={nfloor*0.6} l=0.15 ad={nfloor*0.6*0.29} as={nfloor*0.6*0.29} pd={2*nfloor*0.6+0.58} ps={2*nfloor*0.6+0.58}
xsflb tail_b gfl nflb vss sky130_fd_pr__nfet_01v8 w={nfloor*0.6} l=0.15 ad={nfloor*0.6*0.29} as={nfloor*0.6*0.29} pd={2*nfloor*0.6+0.58} ps={2*nfloor*0.6+0.58}
xs4c tail_c g4 n4c vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.8 ps=19.8
xd4c vdd d4 n4c vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.8 ps=19.8
xs4b tail_b g4 n4b vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.8 ps=19.8
xd4b vdd d4 n4b vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.8 ps=19.8
xs3c tail_c g3 n3c vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xd3c vdd d3 n3c vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xs3b tail_b g3 n3b vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xd3b vdd d3 n3b vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xs2c tail_c g2 n2c vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xd2c vdd d2 n2c vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs2b tail_b g2 n2b vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xd2b vdd d2 n2b vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs1c tail_c g1 n1c vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd1c vdd d1 n1c vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xs1b tail_b g1 n1b vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd1b vdd d1 n1b vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xs0c tail_c g0 n0c vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd0c vdd d0 n0c vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xs0b tail_b g0 n0b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd0b vdd d0 n0b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* SWITCH DRIVERS
* osc_en gates every switch here, so en low turns the whole DAC off without a clock.
xdfl osc_en osc_en gfl dfl vdd vss tail_dac_steer
xd4 code4 osc_en g4 d4 vdd vss tail_dac_steer
xd3 code3 osc_en g3 d3 vdd vss tail_dac_steer
xd2 code2 osc_en g2 d2 vdd vss tail_dac_steer
xd1 code1 osc_en g1 d1 vdd vss tail_dac_steer
xd0 code0 osc_en g0 d0 vdd vss tail_dac_steer

* WIRE LOADS
cwc tail_c vss 40f
cwb tail_b vss 40f
cwv ibias vss 30f
.ends tail_dac

* Steering driver: on = a and en, off = not a and en
.subckt tail_dac_steer a en on off vdd vss
xpi ab a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni ab a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp1a onb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b onb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1a onb a s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1b s1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1 on onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno1 on onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp2a offb ab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b offb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2a offb ab s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2b s2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2 off offb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno2 off offb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends tail_dac_steer
