# No range left for the reference current

**Seen:** with ibias 20% low (16 uA) the search at slow, band 0, ended in fail at code 31 with
549 mV, and ibias 10% low or vref 40 mV high left it at code 30 (whole-circuit runs on the
extracted core, review finding T6). The datasheet gave ibias as 20 uA with no tolerance.

**Cause:** full scale was 52 units of 33 uA a side, about 1.3 times the target at band 0, slow,
with a nominal reference. An untrimmed on-chip reference spreads by 20%, and a vref 40 mV high
asks for 80 mV more swing.

**Fix:** the unit is 1.5 times wider (6.99 um, 50 uA a side) and the floor is 14 units, so the
floor current is unchanged and full scale is 45 units, 67.5 of the old ones. A code step is
then 27 mV of swing at band 7, fast, on average between the floor (377 mV) and full scale
(1203 mV) in the band bench at fast, inside the 31 mV of the quantisation budget. The wider
array made the enable kick on the gate line settle more slowly, which the longer first trial
takes up (see trial-settling). `make reference-range` ran every combination of ibias 16 and
24 uA and vref 40 mV either way at the three corners and both band ends (2026-12-21): no run
ended in fail, the codes ran from 2 to 25 and the swing from 500 to 716 mV. Two corners of that
range stay tight and are stated in the datasheet: fast with vref 40 mV high ends at 708 to 716
mV, and at slow, band 7, with ibias 16 uA the second trial fires with 37 to 51% of its
post-reset step still missing, while the search still lands inside the window.
