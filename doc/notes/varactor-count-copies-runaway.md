# Varactor count copies running away under mismatch

**Seen:** with each varactor side written as vm=240 and m=239 vm=1e-6, 10 of the 16 mismatch
samples of the calib bench at band 7 stopped with "713.739 out of range for cosh" in the
model's gate charge of the m=239 instance (xlo.xana.xcore.x2s), followed by "Timestep too
small" near 11 ns (signoff sim at tt, 2026-12-21). AC runs of the same netlist were fine.

**Cause:** the kit divides each of the varactor's mismatch terms by sqrt(vm) before it
multiplies the capacitance by vm. At vm=1e-6 a unit's relative mismatch, about 29% of its
2.39 fF, becomes about 290 times the nominal, so the copies' gate capacitance is negative
in about half of the draws. A negative capacitance in series with the model's gate resistance
puts a pole in the right half-plane on its inner node, with a time constant of the unit's RC
(about 1 ps) times the draw, and the node runs off to hundreds of volts within the run.

**Fix:** the copies are a subcircuit of their own, varactor_count in cells/band_bank.spice
and extracted_varactor_count in the merged netlist, with MC_MM_SWITCH=0 as a parameter of
the subcircuit, which the kit's model instantiated inside it takes in place of the global
one. They keep vm=1e-6 and carry nothing but the substrate terms, which have no mismatch in
the kit, the unit count and a millionth of a unit's gate. Every varactor's mismatch stays in
the vm=240 instance. AC runs of the copies alone over four seeds gave the same 0.56 aF each
time with the switch, and -1.0 to +0.8 aF without it, both with and without the HSPICE mode
that signoff sets. The names differ because some benches load the schematic of band_bank
beside the merged netlist, and ngspice keeps the first of two definitions under one name.

The switch was first a .param line inside the subcircuit. In the HSPICE mode ngspice turns
such a line into a parameter of the subcircuit, and when the cell is defined twice, as in
the calib deck and in every schematic run, it stopped with "Mismatch: 4 formal but 3 actual
params".

A first try with vm=1e-24 and the mismatch left on failed worse: the copies' inner node then
hangs on 5e-25 S, and even the nominal calib run stopped with "-3.00741e+12 out of range for
cosh". The unit's own negative tail (cmax below zero at 3.4 sigma, about 3e-4 a draw) is also
why the 480 units are not written as separate instances: about one mismatch sample in seven
would hold a negative unit.
