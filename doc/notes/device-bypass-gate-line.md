# Device bypass let the tail gate line wander while the oscillator ran

**Seen:** the CI run of 2026-12-21 on commit b908b8c failed trial_settling with 13.6% at slow,
band 7, where the runs recorded in the note on trial settling had given 3.2%. `signoff sim` of
that case gave the same 13.6%, in the fifth trial, with 10.3 mV of hold still missing. A rerun
of that calib deck that also saved the gate line, the dump node and the tail nodes showed the
gate line moving from 0.8507 to 0.8601 V between trials, each time with a 20 to 25 ns time
constant, and the swing following it by up to 5%. A DC operating point of tail_dac alone gives
0.8556 V at every code.

**Cause:** the benches ran with `option bypass=1`, under which ngspice reuses a device's last
evaluation while its terminal voltages move less than its tolerance. The reference diode and the
90 unit mirrors sit on a gate line that moves by a fraction of a millivolt per step while the
oscillator runs, so their currents were left stale and the line settled to a level set by the
bypass, not by the diode. The same deck with `option bypass=0` held the line at 0.8556 V within
0.6 mV through the whole search, every trial's swing was flat within 2 mV after its first 10 ns,
and the worst trial fell from 13.6% to 5.8% (0.6 mV missing). The run took about 10% longer (205
against 185 s, one run each, nothing else running).

**Fix:** the calib bench runs with bypass off, and so does the model bench's whole-circuit run,
which takes its deck. The 5.8% that remained is the subject of the note on the second trial's
reset. The band, startup, xco and core benches and the model's block runs keep bypass on and
were not rerun with it off: they judge frequency, mode, phase and stress at fixed codes, and the
model's block runs (28 ns each) and the xco bench read their tail currents through 0 V sources,
so the swing is fitted against the current that flowed. The tail and noise benches never set it.
