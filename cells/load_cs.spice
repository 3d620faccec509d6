.subckt load_cs in_p in_n out_p out_n vdd vss
+ wcs=120 lload=1.2 lbias=75

* BIAS
* Replica diode at 1/16 of the input devices, fed through 25 kOhm of poly from vdd,
* sets about 1.1 mA in each input device (2.2 mA from vdd at tt)
xrb vdd nbias vss sky130_fd_pr__res_high_po w=1 l={lbias}
xdio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w={wcs/16} l=0.15 ad={wcs/16*0.29} as={wcs/16*0.29} pd={wcs/8+0.58} ps={wcs/8+0.58}
xcb nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* AC COUPLING
* 1.4 pF MIM and 40 kOhm of poly to the bias; the series MIM trims the gate
* capacitance seen by the tank by about 12%
xcc1 in_p g1 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcc2 in_n g2 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xrg1 g1 nbias vss sky130_fd_pr__res_high_po w=0.35 l=43
xrg2 g2 nbias vss sky130_fd_pr__res_high_po w=0.35 l=43

* INPUT DEVICES
* 9 uA/um at L = 0.15 um (gm/ID 14.5); gate and Miller capacitance with the
* 330 Ohm loads give 205 fF a side at 4 GHz, and about 740 Ohm in parallel,
* which is the real part of a mixer input and loads the buffer tank
xm1 out_n g1 vss vss sky130_fd_pr__nfet_01v8 w={wcs} l=0.15 nf=16 ad={wcs*0.29/2} as={wcs*0.29*9/16} pd={wcs+9.3} ps={wcs*9/8+10.4}
xm2 out_p g2 vss vss sky130_fd_pr__nfet_01v8 w={wcs} l=0.15 nf=16 ad={wcs*0.29/2} as={wcs*0.29*9/16} pd={wcs+9.3} ps={wcs*9/8+10.4}

* LOADS
* high-resistance poly, 2 um x 1.2 um with its heads: about 330 Ohm
xrl1 vdd out_n vss sky130_fd_pr__res_high_po w=2 l={lload}
xrl2 vdd out_p vss sky130_fd_pr__res_high_po w=2 l={lload}

* WIRE LOADS
cwo1 out_p vss 20f
cwo2 out_n vss 20f
.ends load_cs
