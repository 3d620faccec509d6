# Peak detector: slow tail, follower gain, reset

**Seen, one after another, on the detector bench:**

1. A current-limiting comparator tail (0.6 x 0.3 um) took 1.1 ns to decide at slow.
   Fix: the tail is a plain switch.
2. The followers at L = 0.15 um had gm/gds of 24 with the drain at vdd and the source
   following the peak, which cost hold gain. Fix: L = 0.25 um (gm/gds 65), body on the source.
3. A 100 uA reset pulled the hold nodes far below their next level, and the long
   re-acquisition tail cost accuracy within a trial. Fix: 14 uA mirrored sinks switched at their
   drains, which leave each node about one n Vt below its new level.
4. Reset to ground put the full vdd across the hold devices' gate oxide at the start of each
   trial. Fix: the mirrored reset above, which never takes the nodes to ground.

**Also met:** an ngspice `if` on a vector of a plot that a later analysis replaced tested the
old plot's value. The bench takes each figure with `meas` into a fresh name.
