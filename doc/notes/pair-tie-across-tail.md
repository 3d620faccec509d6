# tail_c and tail_b shorted to vss in the first bfo_core

**Seen:** LVS of the first assembled bfo_core found tail_c and tail_b among vss's terminals.

**Cause:** the pair's substrate tie was taken from its labelled vss strap, the right-hand one,
so its met3 line ran left across the whole pair at the height of the core row and landed on
the met3 of tail_c's via stack.

**Fix:** the tie starts at the left-hand strap, which is outside every via stack of the pair.
The same slip is kept as the planted layout fault of bfo_core (tests/faults), which LVS must
catch.
