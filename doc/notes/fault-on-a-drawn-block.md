# Gate-filter fault first voided the noise bench instead of failing its row

**Seen:** the first version of the phase-noise fault changed only cells/tail_dac.spice (the gate
of xsd, the switch from the gate line to the reference diode, on en_on). Applied to a copy, the
noise bench at typical ended with "build/extracted/bfo_core_merged.spice is not an extraction of
this cell" and gave no figure (2026-12-21).

**Cause:** tail_dac is drawn inside bfo_core, and the sign-off tool checks the extraction that a
bench uses against the schematic. A schematic slip alone is not a slip of the drawn macro.

**Fix:** the fault (tests/faults/gate_filter_bypassed.patch) wires the gate of xsd to done in the
schematic and in layout/tail_dac.py alike, and its build step draws and extracts the copy again
(make extract, about 10 s). The noise bench's block runs are made with done high, the state after
calibration, so the copy still runs: with both switches on, the noise bench at typical gave
-96.0 dBc/Hz against -109.2 dBc/Hz without the fault (tail FM term -96.2 against -115.8 dBc/Hz).
