# Band 230 MHz low on the extracted core

**Seen:** the first core run on the extracted bfo_core (tt, 2026-12-21) put band 0 at 3.557 to
3.604 GHz and band 7 at 3.863 to 3.923 GHz, about 6% under the schematic, and
core_band_margin read -237 MHz.

**Cause:** the drawn core adds about 200 fF to each tank node. Of the 201 fF that the extraction
gives on x1, 102 fF lie between x1 and vmid inside the varactor array (the met4 plane over the
units and their gate contacts), 27 fF between x1 and x2, 22 fF to tail_c and 18 fF to vss.

**Fix:** the fixed MIM between x1 and x2 went from 10.8 to 7.4 um a side. A first step to 8.0 um
left the fixed capacitance too much on the varactors' side: band 7 then fell to 4.084 GHz at
fast while rising at slow, because the extracted wiring does not follow the capacitor corners
and the varactors move against them. At 7.4 um the band runs of 2026-12-21 give 19, 21 and 32
MHz of margin at tt, slow and fast. A later attribution by layer (varactor-cells-counted-twice)
found that the met4 plane adds only 3.8 fF of the 102 fF, and that 41 fF lie inside the kit's
own varactor cells, which the merge now takes out.
