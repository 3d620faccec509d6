# Oxide stress of 2.01 V at full scale

**Seen:** the first tail DAC had 31 units of range above a 27-unit floor at a larger unit. The
band bench gave stress_max_v = 2.01 V at full scale, band 0, over the project's 1.98 V row.

**Cause:** the full-scale current was sized against the slow corner's lowest tank resistance
with too much margin, and the settled window of that run also caught the bias still moving.

**Fix:** the unit was cut to 4.66 um (33 uA a side) and the floor to 21 units, so that full
scale is about 1.3 times the target at band 0, slow, and the floor stays near 60% of it at
band 7, fast. The band bench was changed to start the tail from the operating point (see
band-bench-unsettled-bias).
