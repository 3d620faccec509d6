# First trial read as 21.6% unsettled: the figure held the comparator's kickback

**Seen:** the calib run at typical, band 0, of 2026-12-20 gave first_fire_unsettled_pct = 21.6,
which design review D5 took as a detector still settling when the first trial fires. The same
run's waveform (calib.txt, read again on 2026-12-21) shows hold rising from 1.2775 V at the end
of the reset to 1.3352 V at the cmp_en edge, 1.3359 V just before the deciding clk edge, then a
43 mV dip while the latch regenerates and a step to 1.3506 V when it precharges.

**Cause:** the figure took its end point just before the next reset, after the firing, so it
counted the comparator's kickback step (about 15 mV, common to hold and the matched replica) as
acquisition still to come. It also took the firing at the cmp_en edge, 5 ns before the clk edge
on which the latch decides.

**Fix:** the figure now reads hold only before the deciding edge (means over the last
nanosecond before it and before the two instants 5 and 10 ns earlier) and extrapolates the
exponential through them to the settled level. On the same waveform it gives 1.3%, with the
first-wait count of 7 unchanged; the 4 extra cycles that D5 proposed were tried (count of 11,
36 cycles a search) and gave 1.4% on the new circuit, so they were dropped again. The project
row first_fire_settling holds the figure at 5% or less at both band ends and every corner.
