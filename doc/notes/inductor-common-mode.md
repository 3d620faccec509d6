# Calibrated swing 30% high: the detector read the second harmonic

**Seen:** the calib runs at typical, bands 0 and 7 (signoff sim, 2026-12-20) calibrated to 767 mV at both band ends, and
band 0 ended at code 31 with fail high, although the detector bench put the trip point at
600 mV. At the last trial of band 7, y1 rose only 288 mV above vdd while the differential peak
was 385 mV a side, and the tap's common mode carried 186 mV peak to peak at twice the
oscillation frequency.

**Cause:** the inductor model left the two halves of each winding uncoupled, so the buffer
tap saw a common-mode inductance of 2 nH. With about 300 fF on each end it resonated near
6.5 GHz, close to the second harmonic of the pair currents. The followers of the peak detector
see the single-ended peaks, which the second harmonic lowered by a quarter.

**Fix:** the halves of each winding are coupled with k = 0.5, as in a symmetric centre-tapped
spiral, with the differential inductances and k unchanged. The tap's common-mode inductance
falls to 0.67 nH and its resonance to about 11 GHz. The same two runs, repeated, then calibrated to 586 and
571 mV at bands 0 and 7, with fail low. The value 0.5 is assumed. The calib runs over the coupling
(make khalf) later showed the swing leaving its window below a coupling of 0.225, and the
README states that as the inductor's requirement.
