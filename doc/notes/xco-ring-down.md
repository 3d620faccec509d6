# Ring-down read as a start

**Seen:** xco_ref with one 3.5 um finger read 143 mV over the last 20 ns of its 80 ns run
(xco_width, typical, 2026-12-21), over the 100 mV start threshold. Run to 300 ns it had no
swing left: the tank rang down from 1.2 V in the first 10 ns to 121 mV at 70 to 80 ns.

**Cause:** enabling the tail pulls the junction down by the feed's drop within a nanosecond.
Through the unequal windings that step kicks the differential tank hard, and a pair just
short of starting lets it ring for tens of nanoseconds.

**Fix:** a tank counts as started only if its swing over the second half of the window is at
least 0.75 of that over the first half. Pairs of 3.5 to 3.7 um gave 0.25 to 0.48; running
oscillators, settling ones included, gave 0.79 or more. The narrowest pair that starts became 3.8 um.
