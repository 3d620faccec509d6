# Feed resistor starves the cross-coupled oscillator's tail

**Seen:** with the same tail DAC at code 16, the mean current of xco_ref's pair fell from
2.71 mA with a 51 Ohm feed to 1.52 mA with 306 Ohm (xco_feed runs, typical, 2026-12-21); at
the chosen 4 um and 170 Ohm it is 1.92 mA against the bare BFO's 2.65 mA. Raising the code to
31 raised it only to 2.03 mA (xco_code runs).

**Cause:** the feed's drop and the narrow pair's gate-source voltage leave the tail node low,
and its swing at twice the frequency takes the DAC out of saturation for part of each cycle.

**Fix:** none within the comparison, which gives both oscillators the same DAC at the same
code. The tail currents are printed by the sweep. The frequency hardly depends on them:
code 31 moved the 4 um pair from 5.042 to 5.050 GHz, and every feed from 51 to 306 Ohm kept
xco_ref between 4.91 and 5.06 GHz, far below the bare BFO's 7.4 GHz.
