# Fixed varactors 36 fF a side heavier than the schematic said

**Seen:** an AC run at 4 GHz of cap_var_lvt w=1 l=0.18 gave 273 fF with vm=240 and 309 fF
with m=240, which equals 240 single units.

**Cause:** the kit's vm multiplies the gate capacitance only. Each unit also carries 0.15 fF
from gate to substrate, so 240 drawn units have 36 fF more than one instance with vm=240.

**Fix:** the varactors are written with m={nvar}, as drawn. The re-tune of the band takes the
difference. The arrays were later rewritten with vm so that their mismatch averages over
the units (note "Varactor arrays with one mismatch draw"), with the same capacitance.
