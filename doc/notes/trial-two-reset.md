# Second trial 5.8% unsettled: the detector reset fell short of the largest drop

**Seen:** with device bypass off in the calib bench (see the note on device bypass), the
worst firing at slow, band 7 was still the second trial at 5.8%: 0.6 mV of hold missing on a
10.5 mV acquisition step. With ibias 16 uA and vref 40 mV high it was 13.1% (2.2 mV on about
17 mV). Every other trial of the six runs at both band ends and every corner stayed within
2.4% at 20 uA and 4.5% at 16 uA (calib runs of 2026-12-21 on the design of commit b908b8c with
bypass off).

**Cause:** the second trial moves the code from 15 to 7 or 23, the largest step of the search.
When the swing falls, hold must come down by up to 145 mV (slow, band 7), and the 14 uA reset
removed about 134 mV there, so hold came out of the reset just above its new level and
finished the way down on the 5.7 uA sink, with a time constant of about 13 ns. The step that
the figure divides by was only the short rest of the way. The detector's design had assumed a
reset that leaves hold about one n Vt below its new level.

**Fix:** the reset mirrors are 2.5 um instead of 2 um (17.5 uA, about 175 mV a cycle), so hold
comes out of every reset below its new level and re-acquires on the followers. The runs of
the same six cases then gave at most 2.6% at 20 uA (slow, band 7, second trial) and 4.5% at
16 uA, with the same codes and swings within 0.1 mV. A 3 um reset gave 2.3% and 3.8% but
took detector_acquire to 20.7 ns at slow (row: at most 20); 2.5 um gives 19.2 ns. More wait
was tried first: one more cycle for every later trial and two fewer for the first, so that a
search with the sixth test still ends within 48 cycles. The shorter first trial left up to
169% of its step missing (fast, band 7), because the enable kick on the gate line takes about
100 ns to die away.
