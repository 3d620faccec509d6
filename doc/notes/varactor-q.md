# Fixed-tank varactors with a Q of 2

**Seen:** the first band_bank used cap_var_lvt units with long gates (several um) for the
corner-tracking part of the fixed core-tank capacitance. An AC run of one unit at 4 GHz gave a
Q near 2, which would have been the lowest-Q part of the core tank.

**Cause:** the series resistance of a varactor's channel grows with the square of the gate
length; at 4 GHz a long-gate accumulation varactor is mostly resistor.

**Fix:** the array is made of 1 x 0.18 um units (Q about 30 at 4 GHz in the same AC run),
240 per side, gates on the tank and wells on vmid. They still move against the MIM between the
corners (design review R1).
