# Calib figures lost when ibias is absent

**Seen:** the calib run at typical, band 7 with ibias open (signoff sim, 2026-12-20) ended in
the post script stopping on "hold did not rise during the first trial", so the run gave no
figures at all, although the macro had ended correctly with done and fail high.

**Cause:** the post script measured the first trial's unsettled share on every finished search,
and a detector without bias never moves. It also gave a frequency read from numerical noise
when there was no oscillation.

**Fix:** the unsettled share is taken only for a search that passed, and the frequency only
when the swing is at least 10 mV.
