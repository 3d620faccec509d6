# Bare BFO in its upper mode

**Seen:** in `make xco-width` (bfo_width at typical, code 16, 2026-12-21) the BFO with no bank,
no varactor and no fixed MIM ran in its upper mode: 12.64 GHz with the buffer 129 degrees from
the core at the product's 12 fingers, 16.03 GHz at 136 degrees with 4 fingers. With a fixed
MIM between x1 and x2 it kept the lower mode only from a least size that grows as the pairs
narrow: 2.5 um (14 fF) at 12 fingers, 4.9 um (51 fF) at 5 fingers, 7 um (102 fF) at 3. At 16
fingers it needed none (6.71 GHz, 10 degrees).

**Cause:** the core tank then holds little more than the pairs' own gate and junction
capacitance, so the two tanks' ratio moves far from the product's and the upper mode's
start-up gain exceeds the lower mode's. Narrower pairs take away more of the core tank's
capacitance.

**Fix:** the comparison's BFO carries the least fixed MIM that keeps the lower mode over the
last 20 ns of an 80 ns run, and the xco bench holds its phase with the project row
xco_bfo_mode. Note that the least MIM is a transient hold: at 5 fingers, 4.9 and 5.0 um
hopped to the upper mode before 300 ns, while 5.5 um held (bfo_hold runs). These runs were at
code 16 with the DAC's earlier, smaller unit. The comparison now runs the BFO at code 3 so that
it draws xco_ref's current (xco-feed-tail-current), and the sweep is repeated there: the least
MIM is then 4.0 um at 8 fingers, which also hops before 300 ns, while 4.5 um holds.
