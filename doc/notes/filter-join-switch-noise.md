# Gate-line filter no better than 0.14 nA/rtHz

**Seen:** .noise of tail_dac at full scale with the filter joined gave 0.137 nA/rtHz at 1 MHz
with 1 MOhm and 3.6 pF, and still 0.135 nA/rtHz with 2 MOhm and 7.2 pF. Without the filter it
was 1.0 nA/rtHz, mostly the flicker noise of the diode and of the ibias mirror device.

**Cause:** the switch that joins the filter capacitor to the unit gates is in series with the
capacitor, so the thermal noise of its channel (2 um, about 1.5 kOhm) reaches the gates
unfiltered: 83 pA/rtHz of the total by the noise summary at 1 MHz, next to 78 pA/rtHz from the
1 MOhm resistor.

**Fix:** both switches are 24 um, and the filter is 2 MOhm and 7.2 pF. The tail bench gives the
figures at every corner.
