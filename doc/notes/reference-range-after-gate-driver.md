# Reference range: two edges missed after the gate-line driver

**Seen:** make reference-range on commit 78d6397 (2026-12-22) ended with no fail and five codes
spare, but at fast, band 0, ibias 24 uA and vref 40 mV high the swing was 722.3 mV (713 mV on
commit f77467f, 2026-12-21), and at slow, band 7, ibias 16 uA and vref 40 mV low the worst
trial was 5.03% unsettled (4.6%).

**Cause:** not isolated by a run of its own. At fast, band 0 with ibias 20 uA the CI runs put
the same code 13 at 626 mV (bdeabdb) and 639 mV (78d6397), so each code now carries more
current there; the driver's copy of the diode sits 3.1 mV above it at fast (tail_dac alone),
which is that direction. Where the swing lands within a code's step is not held by the search,
and review finding U3 showed that 40 mV of vref tolerance leaves no room for it at the window's
top. At slow the detector's bias comes from vbias, 2.7 mV below the diode, which makes its
sinks and reset slightly weaker, and hold approaches more slowly at 16 uA.

**Fix:** none yet. Both stand in signoff/pending (reference_range_swing and
reference_range_settling) and in the datasheet's limits not met; the datasheet no longer
claims that the offsets fit inside 40 mV of vref. The stated tolerance of review finding U3
is the mend of the first.
