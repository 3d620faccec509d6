# Later trials 6 to 8% unsettled when the comparator fired

**Seen:** applied to every firing, the settling figure of the calib bench gave 6.2% at slow,
band 7 (third trial), against 0.04% for the first trial (`signoff sim signoff/bfo_lo.toml calib
--corner slow --at band=7`, 2026-12-21, the design as signed off). One more cycle of wait per
trial made the figure worse (33%), and a rerun of that deck that also saved the gate line, the
dump node and the replica showed why.

**Cause:** three things.
- The dump pfet, five 4 um fingers, could not carry the dumped units. With every unit dumped the
  dump node sat at 0.2 V, and after each code change it crept back up by up to 0.5 V over
  80 ns. The dumped units were in triode, so every code change moved their drains and kicked the
  gate line, which settles with its own time constant (about 25 ns). The swing followed the
  line by 2 to 3% through the trial. The comment beside the device had claimed 30 mV of drop.
- The figure read hold over 1 ns windows 5 ns apart, half a clk period, so the clock's ripple on
  hold alternated between its readings and the extrapolation ran away.
- With the larger unit of the wider DAC (see tail-dac-range), the enable kick on the gate line
  took about 100 ns to settle, longer than the first trial's eight cycles.

**Fix:** the dump pfet is twelve 4 um fingers and keeps the dump node above the tail node. The
figure reads hold averaged over whole clk periods, one period apart. Every later trial resets the
detector in its first cycle and then waits four cycles (six cycles a trial), and the first trial
is eleven cycles, so the trial counter is 4 bits wide. A search now takes 39 cycles, 45 with the
sixth test. The row trial_settling takes the worst firing. Runs of 2026-12-21 at tt, band 7,
and at slow, bands 7 and 0, gave 3.6, 3.2 and 3.4% for their worst trial.
Those runs had device bypass on; the notes on device bypass and on the second trial's reset
tell how the clean-clone CI run then found 13.6% and what fixed it.
