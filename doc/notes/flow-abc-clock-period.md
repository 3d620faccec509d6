# Stock flow: ABC would be given a 10 ps clock

**Seen:** the stock OpenROAD flow's scripts/variables.mk sets ABC_CLOCK_PERIOD_IN_PS from the
number after -period in the design's SDC, and synth_preamble.tcl passes it to ABC as
picoseconds. lo_cal's SDC, like every sky130hd SDC, is in nanoseconds, so the mapping that the
flow runs after synthesis would have aimed at a 10 ps clock.

**Fix:** flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS = 10000. The flow also keeps stale stages
when only config.mk changes, so flow/run_flow.py empties the stage folders before every run.
