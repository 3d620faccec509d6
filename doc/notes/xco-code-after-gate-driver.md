# Bare BFO short of current once its gate line settled

**Seen:** the clean-clone CI run of commit 7f93214 (2026-12-22), the first with the tail
DAC's gate-line driver, failed xco_tail_match (0.942) and xco_bfo_mode (115 degrees): the bare
BFO at code 3 drew 1.877 mA against xco_ref's 1.99 mA and ran in the upper mode over the 60
to 80 ns window.

**Cause:** code 3 and 4.0 um of MIM had been chosen on the DAC before the driver, whose gate
line was still falling from its enable kick in that window, so the BFO drew more there than
its settled current. The driver settles the line within about 20 ns, and the BFO then drew
its settled current at code 3, too little for the least MIM that had held its lower mode.

**Fix:** bfo_width runs of 2026-12-22 at typical, eight fingers: code 4 drew 1.99 mA; with
4.0 um of MIM the periods spread by 2.66% (both modes), with 4.1 um (36 fF) by 0.20% at
7.181 GHz and 17.9 degrees. The xco bench now runs the BFO at code 4 with 4.1 um: +42.0%, tail
ratio 0.998 in the CI run of commit 78d6397. Run to 300 ns the BFO held its lower mode at
7.156 GHz. xco_ref's own frequency still drifts after the window (review finding U1).
