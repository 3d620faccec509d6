.subckt tail_dac tail_c tail_b ibias vbias osc_en done code4 code3 code2 code1 code0 vdd vss
+ wu=6.99 nfloor=14 lfilt=2188

* REFERENCE
* ibias (20 uA) into a diode at gm/ID 8, L = 1 um: 7.2 uA/um, so 2.8 um.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* GATE-LINE DRIVER
* A copy of the diode at six times its current drives the unit gates during the search
* and the filter at all times, so the filter capacitor is charged about 150 ns after
* power-up instead of the 14 us that the resistor alone takes. xrm and each xrd finger
* are the same device at the same current, so vbias sits within a few millivolts of the
* diode, and what is left is a gain error of the DAC that the search takes up. L = 2 um
* and low-Vt pfets keep the drains of xrm and xrd within 0.3 V of each other at every
* corner. Six copies load the line with 11 pF and still settle it faster than the diode
* settled the unit gates alone. vbias is a port because it also biases the detector's
* sinks and reset mirrors: the reset switches kick their bias line at every det_rst edge,
* by about 15 mV on the bare diode, and the 11 pF here holds that under a millivolt.
xrm pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=2 ad=1.62 as=1.62 pd=11.78 ps=11.78
xrp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xro vbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=6 mult=6 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrd vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=2 m=6 mult=6 ad=1.62 as=1.62 pd=11.78 ps=11.78

* GATE-LINE FILTER
* 2 MOhm and 7.2 pF (14 us) take the noise of ibias, of the driver and of the resistor
* itself to a few nV/rtHz at 1 MHz. xsp holds the capacitor on vbias until done, and
* the capacitor joins the unit gates only once done is high, when both sit at vbias.
* During the search the gates hang on vbias alone, so the enable kick settles within the
* first trial instead of being held by the filter through every trial. xsp is about
* 2 kOhm, 15 ns with the capacitor.
xrf vbias filt vss sky130_fd_pr__res_high_po w=0.35 l={lfilt}
xcf filt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 mult=4
xsp filt done_b vbias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The join switch is in series with the filter capacitor, so its channel noise reaches
* the unit gates unfiltered. At slow a standard nfet with its source near 0.85 V and its
* body at vss is barely on (2 kOhm for 24 um), so both switches are low-Vt and 48 um
* (about 170 Ohm). The switch that leaves the driver has the same size, so their channel
* charges cancel on the gates. Each is written as the twelve 4 um fingers it is drawn with.
xsd vgate done_b vbias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf vgate done filt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd done_b done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* UNIT MIRRORS
* One unit per side is one finger of wu at the reference density: 50 uA a side, 100 uA a
* code step. The floor of 14 units (1.4 mA) starts the core with margin at band 0, slow,
* and stays near 60% of the swing target at band 7, fast. Full scale is 45 units
* (4.5 mA), so that band 0 at slow still calibrates with ibias 20% low and vref 40 mV
* high. L = 1 um for matching and output resistance. Each group is drawn as that many
* fingers in parallel, so mult gives the group the mismatch of its whole area.
xflc nflc vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m={nfloor} mult={nfloor} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
xflb nflb vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m={nfloor} mult={nfloor} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x4c n4c vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m=16 mult=16 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x4b n4b vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m=16 mult=16 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x3c n3c vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m=8 mult=8 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x3b n3b vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m=8 mult=8 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x2c n2c vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m=4 mult=4 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x2b n2b vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m=4 mult=4 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x1c n1c vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m=2 mult=2 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x1b n1b vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 m=2 mult=2 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x0c n0c vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
x0b n0b vgate vss vss sky130_fd_pr__nfet_01v8 w={wu} l=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}

* OUTPUT SWITCHES
* Each code bit steers its units either into the tail or into the dump node, so the unit
* drains and the gate line stay put while the search changes the code. Only enable moves
* them: with osc_en low the floor, every tail switch and the dump switch are open.
* Switches are 0.6 um per unit (0.9 um for the floor), so that their drop at Vgs 1 V, slow,
* stays inside the unit mirrors' headroom. The floor and bit 4 switches are written as the
* fingers they are drawn with (four and two).
xsflc tail_c en_on nflc vss sky130_fd_pr__nfet_01v8 w={nfloor*0.225} l=0.15 m=4 mult=4 ad={nfloor*0.225*0.29} as={nfloor*0.225*0.29} pd={2*nfloor*0.225+0.58} ps={2*nfloor*0.225+0.58}
xsflb tail_b en_on nflb vss sky130_fd_pr__nfet_01v8 w={nfloor*0.225} l=0.15 m=4 mult=4 ad={nfloor*0.225*0.29} as={nfloor*0.225*0.29} pd={2*nfloor*0.225+0.58} ps={2*nfloor*0.225+0.58}
xs4c tail_c g4 n4c vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 m=2 mult=2 ad=1.39 as=1.39 pd=10.2 ps=10.2
xd4c dump d4 n4c vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 m=2 mult=2 ad=1.39 as=1.39 pd=10.2 ps=10.2
xs4b tail_b g4 n4b vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 m=2 mult=2 ad=1.39 as=1.39 pd=10.2 ps=10.2
xd4b dump d4 n4b vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 m=2 mult=2 ad=1.39 as=1.39 pd=10.2 ps=10.2
xs3c tail_c g3 n3c vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xd3c dump d3 n3c vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xs3b tail_b g3 n3b vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xd3b dump d3 n3b vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xs2c tail_c g2 n2c vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xd2c dump d2 n2c vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs2b tail_b g2 n2b vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xd2b dump d2 n2b vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs1c tail_c g1 n1c vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd1c dump d1 n1c vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xs1b tail_b g1 n1b vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd1b dump d1 n1b vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xs0c tail_c g0 n0c vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd0c dump d0 n0c vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xs0b tail_b g0 n0b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd0b dump d0 n0b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* DUMP SWITCH
* Carries up to 31 units (3.1 mA) to vdd. It must hold the dump node well above the tail
* node, or the dumped units fall into triode and every code change kicks the gate line.
* Written as the twelve 4 um fingers it is drawn with.
xdump dump en_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SWITCH DRIVERS
* A bit's tail switches take code and osc_en, its dump switches the inverted code alone:
* the dump switch already opens with osc_en.
xpe en_off osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne en_off osc_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo en_on en_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno en_on en_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4 code4 en_off g4 d4 vdd vss tail_dac_steer
xb3 code3 en_off g3 d3 vdd vss tail_dac_steer
xb2 code2 en_off g2 d2 vdd vss tail_dac_steer
xb1 code1 en_off g1 d1 vdd vss tail_dac_steer
xb0 code0 en_off g0 d0 vdd vss tail_dac_steer
.ends tail_dac

* Steering driver: on = a and not en_off, off = not a
.subckt tail_dac_steer a en_off on off vdd vss
xpi off a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni off a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* NOR of off and en_off; two series pfets at twice the width
xpa mid off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb on en_off mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna on off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnb on en_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends tail_dac_steer
