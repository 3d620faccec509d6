# Reversed L2 not caught: the start-up bench gave no value

**Seen:** with the reverse_l2 patch applied, the start-up runs at every corner ended with the
post script stopping on "no oscillation", and `signoff run --only faults` (2026-12-20) reported
that no item of startup_mode went from pass to fail. A run that gives no value is an error,
not a caught fault.

**Cause:** with L2 reversed the buffer pair degenerates the lower mode, and the floor code does
not start the oscillator at all. The bench only read the mode from a settled oscillation.

**Fix:** a tank that does not start is judged by the phase of its ring-down after enable, in the
last 1 ns window in which both tanks still ring above 10 uV. The faster-decaying mode has gone
by then, so the phase shows the mode that the loop favours: about 135 degrees with L2 reversed,
against 8 to 12 degrees for the good design. The bench then prints no t90, so the start-up
time row still fails for such a tank.
