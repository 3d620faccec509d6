# Feed resistor starves the cross-coupled oscillator's tail

**Seen:** with the same tail DAC at code 16 the bare BFO drew about 3.6 mA and xco_ref with its
4 um pair and 170 Ohm feed about 2.0 mA; code 31 raised xco_ref only to 2.08 mA (xco_width
and bfo_width runs, typical, 2026-12-21, after the DAC's unit grew). The first version of
the comparison ran both at code 16 and so compared them at unequal currents, which the row's
definition does not allow. The same runs also read their tail currents as the sum of the pair
devices' @m[id], which disagreed by up to 25% between one run alone and the same run after
another in one deck, with the same frequency and swing to 0.2%.

**Cause:** the feed's drop and the narrow pair's gate-source voltage leave the tail node low,
and its swing at twice the frequency takes the DAC out of saturation for part of each cycle.
The device currents are read from the model's stored state, which the device bypass of the
benches (option bypass=1) leaves stale where a device is not evaluated again.

**Fix:** xco_ref runs at code 31, where it draws what its compliance allows, and the BFO at
code 4, which gives it the same current; the bench prints both currents and the project row
xco_tail_match holds their ratio within 5%. The currents are read by 0 V sources in the
fixtures, at the BFO's centre taps and at xco_ref's feed, which xco_ref brings out as the
port feed. The xco bench of 2026-12-21 read 2.093 mA against 2.073 mA (ratio 1.01).
