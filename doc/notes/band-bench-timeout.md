# Band bench over its time limit at slow

**Seen:** in a `signoff run --only faults` run of 2026-12-20, which also ran the whole clean
specification on a fully loaded machine, the band bench at slow was stopped after its 12
minutes with 15 of its 16 transients done, and every band row read "not measured".

**Cause:** the bench ran each of its 16 transients to 36 ns at a 3 ps step, about 10 minutes of
CPU at slow, so the limit left no room for a loaded machine.

**Fix:** amplitude and frequency are flat from 12 ns on, so each transient now ends at 24 ns and
the figures are taken from 16 to 24 ns. The band limit is 25 minutes and the calib limit 30.
