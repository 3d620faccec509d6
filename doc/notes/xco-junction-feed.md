# Cross-coupled tank unbalanced by its supply

**Seen:** xco_ref with vdd tied to the junction of its two windings (`make xco-width`, the
xco_tied runs at typical, 2026-12-21) swung its two ends by 0.48 of each other. The narrowest
pair that started was one 6 um finger, at 4.731 GHz; 4 and 5 um did not start.

**Cause:** the junction sits between a 2 nH and a 4 nH winding. Tied to vdd it is an AC ground,
so each end sees its own winding to ground instead of half of a floating 8.26 nH tank. The
end on the shorter winding swings less and the pair's loop gain falls.

**Fix:** vdd reaches the junction through two 5.73 um strips of high-resistance poly in
parallel (about 170 Ohm). The junction then swings about a tenth of the tank voltage and the
ends swing within 10% of each other. At 6 um the fed tank runs at 4.979 GHz, 5% above the tied
one, and pairs down to 3.8 um start; 4 um gives the highest frequency, 5.042 GHz. The feed
drops about 0.3 V (see xco-feed-tail-current).
