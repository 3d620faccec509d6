# Tail current lost at the filter join after power-up

**Seen:** a whole-circuit calibration that starts from a supply ramp, with no operating point
and en 100 ns after the ramp, ended normally (code 8, 7 and 8 at tt, slow and fast, band 7,
39 cycles, fail low), and then the oscillator stopped. From 5 to 100 ns after done the swing
was at most 0.15, 0.10 and 0.28 mV and the centre-tap current 0.04 to 0.06% of the searched
one (benches/powerup.spice on the extracted core of commit 80ee098). tail_dac alone from the
same ramp, code 8, done at 480 ns, lost its tail current at the join at all three corners in
the same way. No bench had seen it: every one started from an operating point, where the filter
capacitor already sits at the diode's voltage.

**Cause:** the 7.2 pF filter capacitor charged from the diode only through the 2 MOhm resistor
(14 us). Half a microsecond after power-up it held 0.02 to 0.03 V, and done put the unit gates
on it: 100 ns after the join the gate line stood at 0.25 to 0.30 V (tail_dac alone), recharging
through the resistor.

**Fix:** a copy of the diode at six times its current (xrm, the low-Vt pfet mirror xrp and xro,
and six xrd fingers) drives a node of its own, vbias. vbias feeds the unit gates during the
search, the filter resistor at all times, and the capacitor through a 4 um switch (xsp) until
done. The capacitor therefore sits at the gate line's level when it joins, and the line keeps
that level afterwards. The copy's own offset from the diode (+0.05, -2.7 and +3.1 mV at tt,
slow and fast, tail_dac alone) is a gain error of the DAC that the search takes up. The same
power-up runs on the extracted core of commit b437137 gave 608 to 611, 565 to 568 and 607 to
611 mV after done, a centre-tap current 2.1%, 1.0% and 1.2% above the searched one (the
existing step of the join switches), and at most 2.2% unsettled in any trial.

Two variants were dropped on the way:
- Charging only the capacitor from such a copy, with the gate line and the resistor still on
  the diode, leaves the copy's offset as a step at the join that decays over 14 us. With a
  standard pfet mirror and L = 1 um that offset was -4.8, -8.2 and -1.5 mV, because the mirror's
  drain sits up to 0.5 V below the diode's. L = 2 um and low-Vt pfets bring the drains within
  0.3 V.
- Tying the capacitor to the diode itself during the search charges it from ibias alone,
  about 300 ns after power-up, which moves the first trials.

Six copies put 11 pF on vbias and still settle it faster than the diode settled the unit
gates alone: from the same ramp, the tail current 105 ns after en is within 0.01% of its final
value, against 0.04 to 0.3% high with the diode (tail_dac alone). The power-up deck stops on the
schematic core in its first nanoseconds, with or without uic, in the varactor count copies
(see the note on their runaway), so it runs on the extracted core only.
