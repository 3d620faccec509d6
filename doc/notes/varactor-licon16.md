# Magic's licon.16 on every varactor

**Seen:** Magic's full DRC of band_bank and bfo_core gives 480 markers of "All taps must be
contacted (licon.16)", one on the gate of each cap_var_lvt unit. KLayout's deck gives none.

**Cause:** Magic's rules count the varactor's diffusion under the gate as a tap, and reach
contacted tap from it only through plain tap. A single cap_var_lvt from the kit's own Magic
generator, checked in Magic itself, gets the same marker (Magic 8.3.629, the kit's
sky130A.tech, 2026-12-21).

**Fix:** none in the layout. The item stands in signoff/pending as a tool row, and a project
test checks in the drawn GDS that every varactor gate has contacted diffusion on both sides.
