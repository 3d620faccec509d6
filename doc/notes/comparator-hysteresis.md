# Comparator hysteresis of 5 mV

**Seen:** the detector bench found the comparator's trip point about 5 mV away from its static
one, always towards the previous decision.

**Cause:** op and on drove the NAND output latch directly. The NAND inputs load op and on by an
amount that depends on the stored state, so the regeneration was unbalanced by the last
decision.

**Fix:** op and on reach the NAND latch through two inverters each, which load both sides
equally whatever the state. trip_error_mv is now under 0.4 mV at every corner in the signoff run of 2026-12-20.
