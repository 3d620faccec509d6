# Varactor arrays with one mismatch draw

**Seen:** in the 16 signed-off mismatch samples of the calib bench, band 7 ran from 3.954 to
4.432 GHz around 4.234 GHz, far wider than 240 independent units a side can give.

**Cause:** the kit scales cap_var_lvt's mismatch by its own parameter vm, as 1/sqrt(vm), and
not by m. Written as w=1 l=0.18 m=240, in the schematic and in the merged extraction alike,
all 240 units of a side took one unit's draw, about 0.70 fF of 2.39 fF, times 240: about 168
fF a side instead of about 11 fF.

**Fix:** each side is written as one instance with vm=240, which carries the gate
capacitance of every unit with its mismatch averaged over them, and 239 copies at vm=1e-6
in the subcircuit varactor_count, which carry the other units' 0.15 fF from each terminal to
substrate (the kit's c3 and c4, which vm does not scale) and make the unit count that the
match against the layout sums. layout/merge_parallel.py writes the same pair for every merged
varactor group. With mismatch off the pair gives what m=240 gives, less a millionth of 239
gates. The copies' own mismatch is off (note "Varactor count copies running away under
mismatch").

The other kit devices were read for the same trap, in the models that the benches load (the
combined library of the kit). The MOSFETs scale by mult and every array carries mult=m. The
MIM (cap_mim_m3_1) and res_high_po also scale by mult there (the MIM's separate model file
uses mf, which the benches do not load). No resistor is written with m, and the only MIM
array is the gate-line filter of tail_dac (m=4), which needs mult=4 beside it. The merge now
writes mult for merged MIM groups too.

The bank_mismatch bench holds this, at 4 GHz and band 7 with both tank nodes driven in
antiphase. Over 64 samples the capacitance of x1 has a sigma of 7.9 fF, and the 16 samples of
its row give 10.1 fF, against 128 fF with the same netlist written with m=240 (signoff sim at
tt, 2026-12-21). It stays under the 11 fF of one side alone because vmid is common to both
arrays and reaches ground only through its 14 um MIM and the wiring, so each side's reading
carries about 0.6 of its own mismatch and 0.4 of the other side's.

The 16 mismatch samples of the calib bench at band 7 now calibrate at 4.206 to 4.258 GHz
(sigma 14 MHz) around 4.227 GHz, codes 12 to 15, with the swing at 589 to 625 mV (signoff sim
at tt, 2026-12-21).
