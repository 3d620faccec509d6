# Logic bench: a search one code high when a trial sits within 50 uV of the trip

**Seen:** with model parameters from an early fit, the logic bench's search at band 0 ended at
code 18 where the model's settled figures give 17; with the typical fit it passes, and forcing
+cmp_offset=0.003229 brings the miss back at band 0 (code 23 against 22).

**Cause:** lo_cal reads the comparator 30 ns after each detector reset. The model's hold falls by
reset_drop (0.1 V) while det_rst is high and returns with tau_acq (4 ns), so it is still about
50 uV short when the comparator fires. A trial whose settled margin is smaller than that is
decided low. The transistor detector has the same kind of residue (first_fire_settling), so this
is not a fault of lo_cal.

**Fix:** none in the logic. The model says so beside tau_acq. At the model's defaults (the fit
at typical in the CI run of 2026-12-21) every trial that a search makes at any band is at least
1.25 mV from the trip (band 5), by the model's own equations, so the logic bench's cases are
clear of it. The forced case above is not in the bench; it is recorded here.
