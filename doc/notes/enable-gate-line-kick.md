# Calibration ending at code 31 with fail

**Seen:** the first whole-circuit run at typical, band 0, ended at code 31 with fail high and
641 mV of swing: every trial read below target.

**Cause:** two things. The DAC switched its units at their sources with a decoupling capacitor
on the gate line; at every code change the released channel charge kicked the gate line, and
the capacitor made it settle for longer than a trial, so each trial read a lower current than
its code. The full-scale current was also cut too far at that point.

**Fix:** the DAC steers each unit's current either into the tail or into vdd, so the unit
drains and the gate line stay put while the code changes; only enable moves them. The
decoupling capacitor was removed (with only the units' own 2 pF the line settles in about
14 ns after enable), and full scale was set to about 1.3 times the target at band 0, slow.
