# Start-up imbalance of 0.2 mV, not 1 mV

**Seen:** the start-up run at typical, band 0 (signoff sim, 2026-12-20) showed only about
0.2 mV across the buffer tank after the enable edge, coupled into lo_p through 0.15 fF.

**Cause:** 0.15 fF was sized for the full step on one end of the tank. The tank sees much less:
the edge takes 100 ps, and the differential part is half of a single-ended kick.

**Fix:** 1 fF in every bench that starts the oscillator; a run with 1.2 fF showed about 1.5 mV,
so 1 fF gives about 1 mV.
