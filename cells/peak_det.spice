.subckt peak_det lo_p lo_n vref det_rst hold rep vbn vdd vss

* FOLLOWERS
* Body on the source: the followers and the replica sit in their own p-well over deep
* n-well (drawn with the layout), so the peak-to-hold gain has no body effect.
* 10 x 0.25 um: about 2.3 uA/um at the peak of each charging pulse (gm/ID 19, fT 5.5 GHz,
* tt table entry nfet 0.25 at 0.70 V), the replica at 0.57 uA/um (gm/ID 21.5). L = 0.25
* rather than 0.15 for gm/gds 65 instead of 24, since the drain stays at vdd while the
* source follows the peak. Vt sigma 2.7 mV from the kit's 3.36 mV.um (times 1.27 for
* its L and W terms). Gate load about 12 fF on each tank node (1.2 fF/um).
xfp vdd lo_p hold hold sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.6 ps=20.6
xfn vdd lo_n hold hold sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.6 ps=20.6
xfr vdd vref rep rep sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.6 ps=20.6

* HOLD CAPACITORS
* 22.2 um square of MIM, 1.0 pF at typical (0.88 pF at ff with low caps)
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr rep vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SINKS
* 0.8 um at L = 1 um on vbn, the tail DAC's vbias: 5.7 uA at 7.1 uA/um. The sink
* sets both the droop (5.7 uA / 0.88 pF = 1.6 mV in 250 ps, worst at ff) and the final
* settling constant C n Vt / I (about 8 ns), whose product is fixed at n Vt x 250 ps.
xsh hold vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xsr rep vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18

* RESET
* 18.2 uA mirrored sinks (2.6 um at L = 1 um) switched at their drains while det_rst is
* high. They remove about 180 mV in one cycle, more than the largest fall of hold between
* trials (about 160 mV, code 15 to 7, slow, band 7), so hold re-acquires from below. Their
* bias, vbias, sits up to 2.7 mV below the diode at slow, where 2.5 um left hold only 8 mV
* under its new level after that fall. A deeper reset slows the re-acquisition at an
* unchanged swing: 3 um took it to 20.7 ns at slow against the 20 ns of detector_acquire,
* 2.6 um to 19.6 ns. The bias line is never switched.
xrmh nrh vbn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xrmr nrr vbn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xrsh hold rst_g nrh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsr rep rst_g nrr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET BUFFER
xpi rst_b det_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni rst_b det_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo rst_g rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xno rst_g rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WIRE LOADS
cwlp lo_p vss 5f
cwln lo_n vss 5f
cwh hold vss 10f
cwr rep vss 10f
cwg rst_g vss 5f
.ends peak_det
