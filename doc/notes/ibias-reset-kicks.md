# Trials settling worse once the unit gates left ibias

**Seen:** with the gate-line driver of the note on the filter join at power-up, the calib run
at slow, band 7 on the extracted core of commit b437137 ended at code 8 with its worst firing
5.2% unsettled (second trial, 2.5 mV of hold missing) and its first 3.5%, against 2.6% and
0.5% on the landed design (code 7). The gate line itself was steadier than before: the enable
kick was gone within about 20 ns, and every code change moved it by under 2 mV for about 10
ns, as on the landed design.

**Cause:** the detector's sinks and reset mirrors took their bias from ibias. Their reset
switches sit at the mirrors' drains, and each det_rst edge kicked ibias through the drain
capacitance: +15 mV as the reset starts and -9 mV as it ends, each gone in a few nanoseconds.
On the landed design the 3.5 pF of unit gates sat on the same net and held these kicks under
1 mV. With the unit gates on vbias, only the diode, xrm's gate and the detector's own gates
were left, and the reset removed less charge than its design assumes.

**Fix:** the detector takes its bias from vbias, which carries 11 pF and six times the
diode's current; vbias became a port of tail_dac and bfo_core for it. A capacitor on ibias was
tried first: an ideal one on the ibias pin gave a worst firing of 3.1% with 2 pF and 2.6% with
4 pF in the same run, and a drawn 4.2 pF (ten 7 x 8 um nfet gates, commit 267dfaa) gave 2.6%.
It was dropped because the diode then charged it from ibias alone after power-up: at slow
ibias reached 0.82 V only 130 ns after the ramp began, and the gate line stood at 0.827 V at
200 ns against its final 0.853 V, so the first trial would have decided on a low current.

With the detector on vbias the same calib run gave 3.5%, and the power-up run of the model
bench at slow gave 5.8% in its second trial (code 15 to 7): only 0.48 mV was missing, but the
reset had left hold just 8.3 mV under its new level. vbias sits 2.7 mV below the diode at
slow, so the detector's reset was about 2% weaker than its design. The reset mirrors are now
2.6 um instead of 2.5 um: the calib run gave 3.3% and the power-up run 1.8% (second trial
1.7%), and detector_acquire at slow went from 19.2 to 19.6 ns (row: at most 20). These runs
are of 2026-12-22 on the extracted core of commit 495ccbf.
