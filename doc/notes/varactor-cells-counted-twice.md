# Varactor cells counted twice in the extraction

**Seen:** the merged extraction of bfo_core carried 101.9 fF from x1 and from x2 to
xbank.vmid on top of the 240 varactor units a side, 0.42 fF a unit, while one unit of the
kit's generator extracted alone carries 0.21 fF from gate to well.

**Cause:** about 41 fF a side is Magic's count of the shapes inside the kit's own varactor
cells, which the kit's model already holds. The other 61 fF is our wiring over the array and
is real.

We drew the varactor array of band_bank alone (the array code of layout/band_bank.py, 15 rows
of 16 units a side) and extracted it in Magic 8.3.629 with the kit's sky130A.tech and the
settings of the sign-off extraction, first with the units' poly only and then with one group
of layers added at a time. The array alone gives 101.75 fF a side, against 101.85 fF in the
whole core, so the rest of the core adds almost nothing here.

| Shapes extracted | x1 to vmid (fF) | Added (fF) | Per unit (fF) |
|---|---|---|---|
| Units' poly: gate ends and heads over the well | 15.8 | 15.8 | 0.066 |
| and their licon and li (gate and tap contacts) | 23.5 | 7.7 | 0.032 |
| and their met1 with the vmid strips | 43.4 | 19.9 | 0.083 |
| and the met1 gate straps | 73.0 | 29.6 | 0.123 |
| and the met2 and met3 gate straps | 97.9 | 25.0 | 0.104 |
| and the met4 plane (the whole array) | 101.8 | 3.8 | 0.016 |

The units' cells alone, with nothing that we draw, give 40.9 fF a side (0.171 fF a unit,
less than a lone unit because neighbours share their gate heads and tap contacts). Of a lone
unit's 0.21 fF, the poly gate ends give 0.027 fF, the two poly heads 0.070 fF, their licon
and li 0.037 fF and the cell's met1 0.077 fF. The met4 plane, which we had taken for the main
part, adds only 3.8 fF, because the met1 to met3 straps lie between it and the well.

The kit's model of a 1 x 0.18 um unit carries 2.39 fF in accumulation, of which the gate
oxide over the channel (cx3 w l) is 1.49 fF. The rest are its own edge and device terms: cx2 w
(0.17 fF) along the gate's sides, cx1 l (0.10 fF) at the gate's ends, and cx0 (0.63 fF) for
each device whatever its size. In depletion the device term is nearly the same (cm0, 0.56 fF),
so it does not follow the gate bias, as capacitance through the field oxide does not. The only
parts of the kit's cell that are the same for every size are its gate heads and contacts,
and the only parts that scale with l alone are the gate ends. We therefore take the model's
device and gate-end terms to hold everything inside the kit's cell. The kit on this machine
does not describe the structures that the model was fitted on, so this rests on the model's
form. The same holds for the cells' 1.96 fF from gate to substrate and 67.9 fF from well to
substrate (both sides), which the model gives as c3 and c4 (0.15 fF a unit each).

The straps, the vmid strips beyond the cell's own met1 and the met4 plane are our wiring,
which no device model holds.

**Fix:** the cells' own capacitance cannot be moved, since it is the kit's cell, so it is
taken out of the merged netlist. layout/varactor_cells.py keeps only the varactor cells of
the drawn core, in place, extracts them in Magic with the sign-off settings and sums their
capacitance by the terminals on each net (gate to well, gate to substrate, well to
substrate). layout/merge_parallel.py then takes each merged varactor group's share of it, by
its number of units, from the capacitor between the same nets, and fails if the unit counts
differ, a capacitor is missing or less than its share. The straps and the plane stay in the
layout and in the netlist.

Taking out 40.9 fF a side raised band 0 by 50 MHz and band 7 by 62 MHz (core bench at tt,
fixed MIM at 7.4 um, 2026-12-21), and band_low then failed by 17 to 30 MHz at the three
corners. The fixed MIM went from 7.4 to 8.1 um a side, which gives these band runs
(`signoff sim signoff/bfo_lo.toml band`, 2026-12-21):

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| band_low (GHz) | at most 3.9 | 3.875 | 3.867 | 3.869 |
| band_high (GHz) | at least 4.1 | 4.197 | 4.254 | 4.132 |
| band_step (MHz) | at most 80 | 57.9 | 70.4 | 46.9 |
| core_band_margin (MHz), core bench | at least 0 | 24.7 | 33.2 | 30.8 |

At fast the two band edges now have nearly equal margins (31 and 32 MHz), so a larger MIM
would take from band_high at fast what it gives band_low at tt.

Should the model's device terms turn out not to hold the cell's shapes after all, silicon
would run about 1.3 to 1.5% below these figures, more than band_high's 32 MHz at fast.
