# Tail FM term over its limit at slow after the DAC grew

**Seen:** with the wider DAC the tail bench at slow gave -110.4 dBc/Hz for band 7 against the
project row's -112 (`signoff sim signoff/bfo_lo.toml tail --corner slow`, 2026-12-21).

**Cause:** the bench bounds the tail noise at the calibrated code by the noise at the upper end
of the code segment that brackets it, and its codes were 0, 16 and 31. Band 7 at slow now
calibrates near code 7 instead of 13, so the bound took the noise of code 16, which with the
larger unit carries 45% more current than code 7: 82 pA/rtHz against 69 at code 8.

**Fix:** the bench runs code 8 as well, for the noise and the pushing, so the bound is the noise
at code 8 for a calibration below it. The same run then gave -112.5 dBc/Hz (code 7.4, 48.7
MHz/mA, 68.7 pA/rtHz). The noise bench, which takes the noise at the calibrated code itself,
was not affected. The margin at slow stays about half a decibel, as it was before the change.
