# Gate-line filter no better than 0.14 nA/rtHz, and barely on at slow

**Seen:** .noise of tail_dac at full scale with the filter joined gave 0.137 nA/rtHz at 1 MHz
with 1 MOhm and 3.6 pF, and still 0.135 nA/rtHz with 2 MOhm and 7.2 pF (typical, 2026-12-21).
Without the filter it was 1.0 nA/rtHz, mostly the flicker noise of the diode and of the ibias
mirror device. With 24 um switches the tail bench then met tail_fm at typical (-113.6 dBc/Hz)
and missed it at slow (-108.8 dBc/Hz).

**Cause:** the switch that joins the filter capacitor to the unit gates is in series with the
capacitor, so the thermal noise of its channel reaches the gates unfiltered: 83 pA/rtHz of
the total at typical with a 2 um switch. At slow (ss, 1.7 V, -20 C) a standard nfet with its
source near 0.85 V and its body at vss is barely on: an operating point gave 2.1 kOhm for 24 um
against 340 Ohm for the low-Vt nfet and 270 Ohm with the body on the source. Its noise was then
71 pA/rtHz of the 98 pA/rtHz at code 16.

**Fix:** both switches are low-Vt nfets of 48 um (twelve 4 um fingers). The tail bench of
2026-12-21 on the extracted core gives -115.3, -112.3 and -117.3 dBc/Hz at tt, slow and fast.
Unit mirrors of twice the length were also tried: they halve the units' own flicker noise,
but the larger gate line recovered from the enable kick in about 33 ns instead of 14, and the
calib runs at typical ended 50 to 64 mV under the target, so they were dropped.
