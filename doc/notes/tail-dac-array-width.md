# Wider DAC units shorted the gate line to a unit drain

**Seen:** with the unit at 6.99 um and a floor of 14 units, `make extract` failed: Magic's
netlist merged the unit gate line with a unit drain and left tail_c and tail_b unmatched.

**Cause:** the array's column count follows the number of units. With a floor of 14 it fell
from 13 to 12, and the array's diffusion then ended at 22.2 um from the axis, inside the switch
row's outermost drain trunk at 23.0 um. That trunk's met2 track crossed the gate line that runs
up the array's left edge.

**Fix:** layout/tail_dac.py adds dummy pairs at both ends of every row until the array covers
the switch row's trunks with 0.8 um to spare. LVS then matched, and Magic's and KLayout's DRC
found nothing new (licon.16 on the varactors aside).
