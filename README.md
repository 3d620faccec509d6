# bfo_lo

bfo_lo is a self-calibrating 4 GHz LC oscillator macro on SKY130, meant as the local
oscillator of a radio transceiver. It is a buffer-feedback oscillator (BFO): an NMOS
cross-coupled pair on the core winding drives an NMOS buffer pair on the buffer winding, and
the two windings are coupled (k = 0.4), so the mixer's input capacitance hangs on the buffer
tank and stays off the core tank. A 3-bit band pin picks one of eight bands across 3.9 to
4.1 GHz. After enable, a successive-approximation search clocked at 100 MHz sets the 5-bit
tail code to the lowest current whose swing reaches the target that `vref` sets. Once the
search is done, the tail mirror's gate line joins a 2 MOhm, 7.2 pF filter that keeps the
noise of the reference current off the oscillator's frequency. A copy of the reference diode
at six times its current drives that line and holds the filter capacitor at its level until
done, so the searched current holds through the join from the first calibration after
power-up.

```
                 vdd (centre taps)               vdd
        L1 core 2 nH  <--- k = 0.4 --->  L2 buffer 4 nH
  x1,x2 |                                 | y1,y2 = lo_p,lo_n ---> load_cs (mixer stand-in)
   +----+------+-----------+          +---+------------------------> peak_det --hold--+
   | core pair | band_bank |          | buffer pair |                  rep <-- vref    |
   +----+------+-----------+          +-----+-------+                        strongarm --+
     tail_c <---------- tail_dac ----------> tail_b                               | cmp
                   ^ ibias, code[4:0], osc_en, done                                v
   lo_cal (SystemVerilog): enable, synchronisers, search, band decoder <-- clk, rst_n, en, band[2:0]
        --> code[4:0], therm[6:0], osc_en, det_rst, cmp_en, done, fail
```

bfo_core (the pairs, the tail DAC and the band bank) is drawn, and every bench of the macro
simulates its extraction (capacitance only), except the xco bench, which the specification
places on the schematic. The load stage, detector, comparator and the
logic's wrapper are schematics with junction areas and estimated wire loads; the inductor is
a lumped model outside the drawn core.

## Results

Every figure below is from the clean-clone CI run of 2026-12-22 (.ci/run with an empty HOME on
commit 78d6397, `signoff run` of both configurations: bfo_lo ended in SIGNOFF PASS and bfo_core
in SIGNOFF OPEN on its one pending tool item; the reports were build/signoff/bfo_lo/report.json
and build/signoff/bfo_core/report.json of that clone). Bands 0 and 7 are the two ends of the
band pin. The corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, -20 C, high R and C) and fast (ff,
1.9 V, 85 C, low R and C). "Extracted" means the drawn bfo_core's extraction, with the kit's
varactor cells' own capacitance taken out (below), and the load stage, detector and
comparator as schematics; "schematic" means no drawn block; "model" means
the real-number model fitted at the same corner. doc/datasheet.md has the electrical table,
the curves and the integration notes.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| core_band_margin (MHz) | at least 0 | 17.3 | 8.4 | 37.5 | extracted |
| band_low, lowest band (GHz) | at most 3.9 | 3.883 | 3.892 | 3.859 | extracted |
| band_high, highest band (GHz) | at least 4.1 | 4.201 | 4.258 | 4.137 | extracted |
| band_step, largest step (MHz) | at most 80 | 55.3 | 67.7 | 46.4 | extracted |
| swing_typical and swing, band 0 / 7 (mV) | 480 to 720 | 607 / 610 | 607 / 600 | 639 / 609 | extracted |
| swing_mismatch, band 7, 16 samples (mV) | 480 to 720 | 578 to 617 | | | extracted |
| search_cycles, band 0 / 7 | at most 48 | 39 / 39 | 39 / 39 | 39 / 39 | extracted |
| power, band 0 / 7 (mW) | at most 20 | 16.3 / 16.6 | (14.5 / 14.7) | (18.7 / 18.7) | extracted |
| trial_settling, worst firing, band 0 / 7 (%) | at most 5 | 1.39 / 1.60 | 2.42 / 3.32 | 0.82 / 0.89 | extracted |
| powerup_swing_low and powerup_swing_high, band 7, 5 to 100 ns after done (mV) | 480 to 720 | 608 to 611 | 565 to 569 | 607 to 611 | extracted |
| powerup_tail_hold, tail after done over the searched one | 0.95 to 1.05 | 1.022 | 1.008 | 1.012 | extracted |
| powerup_trial_settling, worst firing (%) | at most 5 | 1.20 | 1.84 | 0.72 | extracted |
| startup_time, band 0 / 7 (ns) | at most 50 | 4.0 / 3.0 | 3.9 / 2.9 | 3.7 / 3.5 | extracted |
| startup_mode, band 0 / 7 (deg) | at most 90 | 10.8 / 7.6 | 11.1 / 7.2 | 10.6 / 8.2 | extracted |
| xco_advantage (%) | at least 4 (stretch 10) | +42.0 | | | schematic |
| xco_bfo_mode, bare BFO's buffer against core (deg) | at most 90 | 17.9 | | | schematic |
| xco_bfo_clean_mode, bare BFO's period spread (%) | at most 2 | 0.13 | | | schematic |
| xco_tail_match, BFO over xco_ref tail current | 0.95 to 1.05 | 0.998 | | | schematic |
| oxide_stress, code 31 (V) | at most 1.98 | 1.84 | 1.75 | 1.93 | extracted |
| mode_full_scale, code 31 (deg) | at most 90 | 13.0 | 13.3 | 12.7 | extracted |
| floor_below_target, band 7 floor (mV) | at most 490 | 369 | 360 | 386 | extracted |
| tail_fm, FM term at 1 MHz (dBc/Hz) | at most -112 | -115.3 | -112.8 | -117.3 | extracted core, tail_dac noise on the schematic |
| bank_mismatch_sigma, 16 samples (fF) | at most 20 | 5.3 | | | extracted |
| reference_fail, slow, band 0, ibias 16 uA, vref 40 mV high | 0 | | 0 | | extracted |
| swing_reference, same case (mV) | 480 to 720 | | 671 | | extracted |
| detector_hold_gain | at least 0.85 | 0.898 | 0.908 | 0.882 | schematic |
| detector_dvgs (mV) | 34 to 74 | 54.2 | 50.9 | 58.1 | schematic |
| detector_droop, per 250 ps (mV) | at most 2 | 1.30 | 1.01 | 1.66 | schematic |
| detector_acquire (ns) | at most 20 | 19.4 | 19.6 | 18.7 | schematic |
| detector_trip (mV) | at most 4.5 | 0.12 | 0.12 | 0.37 | schematic |
| comparator_decision (ns) | at most 1 | 0.50 | 0.60 | 0.43 | schematic |
| phase_noise, at 1 MHz, worse band (dBc/Hz) | at most -106 | -112.4 | -110.9 | -113.5 | model and .noise of the extracted core, estimate |
| model_agreement, calibrated swing at band 7 (%) | at most 10 | 1.8 | 5.5 | 1.8 | model against extracted |
| logic_bench, failed checks | 0 | 0 | | | Icarus, model |
| logic_reset, unknown output bits | 0 | 0 | | | Icarus |
| flow_violations | 0 | 0 | | | stock flow, sky130hd |
| flow_slack, worst at slow and fast with 5% derate (ns) | at least 0 | +0.156 | | | stock flow, sky130hd |

Power is a row at typical only; the figures in parentheses are printed by the same runs. The
calibrated codes are 14, 16 and 13 at band 0 (tt, slow, fast) and 8, 8 and 7 at band 7, and
fail stayed low in every run. The power-up rows read the model bench's whole-circuit run at
band 7 from a supply ramp with no operating point; it calibrated at codes 8, 7 and 7. The 16
mismatch samples calibrated at codes 7 to 9 and ran at 4.215 to 4.237 GHz, a spread of 22 MHz
about the nominal 4.230 GHz. The bank's sigma read 8.9 fF in the CI run of 2026-12-21 with the
same bank devices: the extraction numbers the devices anew when the layout changes, so the
fixed seeds draw other values, and 16 samples estimate a sigma only to about 18%. bfo_core's own
configuration passes LVS and core_band_margin and catches its layout fault; its DRC is clean
in KLayout's deck and open on one tool item (below). The four planted faults were caught: the
reversed buffer winding by startup_mode (144 degrees at typical, band 0), the pair's tie across
the tail by LVS, the gate-line filter bypassed after done by phase_noise (-93.9 dBc/Hz at
typical, -91.2 at slow), and the en synchroniser that en no longer clears by logic_bench (16
failed checks).

The extracted core adds about 160 fF to each core-tank node once the varactor cells' own
capacitance is taken out (see the layout below), so the band was tuned on it (the fixed MIM is
8.1 um a side). The narrowest margin is band 0 at slow, 8 MHz under 3.9 GHz.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, and is judged by it: only a
last line of SIGNOFF PASS is signed off. In the CI run named above bfo_lo ended in SIGNOFF PASS
and bfo_core in SIGNOFF OPEN, because one tool item of its DRC stands in signoff/pending. The
same list holds, under keys of the project's own and each with its reason, the two crossing
cases that the band and tail_fm rows miss, the two edges of the ibias and vref tolerance where
the swing window and the trial settling limit are missed, and the parts of later work that are not built yet
(the fine tune and trim, the band search and its divider, the detector's and comparator's
layout): signoff judges none of these, so they are not signed off either.

The tool item is Magic's full DRC of bfo_core, which marks "All taps must be contacted" on the
gate of each of the 480 varactor units. A single varactor from the kit's own Magic generator,
checked in Magic itself, gets the same marker, and KLayout's deck finds nothing. In its place
tests/test_layout.py checks that every varactor gate of the drawn core has a diffusion contact
on both sides.

| Command | What it does |
|---|---|
| `make run` | builds everything, then the whole-circuit calibration at typical, band 0 (`CORNER=`, `BAND=` change them); prints code, swing, frequency, cycles and power |
| `make test` | builds everything, runs the tests in tests/ and `signoff run` on every configuration in signoff/ |
| `make bench NAME=band CORNER=fast` | one bench at one corner |
| `make layout`, `make extract` | draws bfo_core into build/layout, extracts it, takes out the varactor cells' own capacitance and merges the parallel fingers into build/extracted |
| `make bad-inputs` | the whole circuit with bad inputs (below) |
| `make reference-range` | the whole circuit at both ends of the ibias and vref tolerance (below) |
| `make khalf`, `make xco-width`, `make crossings` | the sweeps outside CI (below) |
| `make times` | each bench once, alone on one core, with its CPU and wall time |
| `make logic` | the logic bench and reset test in Icarus |
| `make flow` | lo_cal through the stock OpenROAD flow on sky130hd, into build/flow |
| `make plots RUN_LABEL="..."` | the datasheet's plots in doc/ from the run folders of a whole `signoff run` (SIGNOFF_DIR, default build/signoff/bfo_lo), each naming the run |
| `make picture` | doc/bfo_core_layout.png from the drawn core, with KLayout's Python (`PYTHON_EXE`) |

`make` sets up a Python virtual environment in build/ from requirements.txt (NumPy, pytest,
gdstk and matplotlib). ngspice 45, Icarus Verilog 13, Magic, KLayout, OpenROAD-flow-scripts
under $FLOW_HOME with its Yosys and OpenROAD, signoff and the SKY130 PDK under $PDK_ROOT are taken
from the machine. .ci/run installs the rest with apt and calls `make test`.

## Run time

`make times` ran each bench once, on one core, at typical (2026-12-22, on the design of commit
78d6397, with nothing else running on the machine; one band for start-up and calib). CPU times
on this machine have been seen to move by up to 2.6 times between days and with its load: the
same command lines took 1.6 to 2.6 times as long on 2026-12-21.

| Configuration | Bench | Runs in CI | CPU of one run (s) | Wall of one run (s) | Time-out (min) |
|---|---|---|---|---|---|
| bfo_lo | detector | 3 | 34 | 34 | default |
| bfo_lo | band | 3 | 225 | 225 | 25 |
| bfo_lo | startup | 6, and 6 more for the fault | 34 | 35 | 6 |
| bfo_lo | calib | 23 (16 of them mismatch samples, 1 at the reference tolerance) | 137 | 140 | 30 |
| bfo_lo | bank_mismatch | 16 mismatch samples | 5 | 5 | default |
| bfo_lo | xco | 1 | 163 | 163 | 15 |
| bfo_lo | tail | 3 | 120 | 120 | 12 |
| bfo_lo | model | 3 | 246 | 249 | 25 |
| bfo_lo | noise | 3, and 3 more for the fault | 66 | 66 | 10 |
| bfo_lo | logic | 1, and 1 more for the fault | 2 | 2 | default |
| bfo_lo | flow | 1 | 111 | 119 | 12 |
| bfo_core | core | 3 | 72 | 72 | 10 |

`make times` ran the calib bench at band 0 together with the reference row's combination
(band 0, ibias 16 uA, vref 40 mV high); the table gives half of the two runs (274 CPU-seconds).
The model row is one corner of the model bench, whose power-up run of the whole circuit took
the place of its earlier calibration from an operating point. Every run alone stays within half
of its time-out.

The last clean-clone CI run, of 2026-12-22 (.ci/run with an empty HOME on commit 78d6397, both
configurations side by side with -j 8 on this 8-core machine with nothing else running), took
17.2 minutes of wall time (1030 s) and 110 minutes of CPU time (6495 s user and 93 s system),
with exit status 0; the faults ran after the benches and took the last 2.1 minutes. Clean-clone
CI runs of commits 2bea0c1 and 07299db, which change only documents, comments and
signoff/pending, gave the same figures to the last digit in 18.8 and 18.0 minutes and 120 and
114 CPU-minutes, exit status 0. Earlier
the same day, with other simulations of this work running beside it, the CI run of commit
7f93214 took 42.3 minutes and 279 CPU-minutes (it failed xco_tail_match and xco_bfo_mode,
mended in 78d6397), and a CI run of 78d6397 passed in 2465 s. On a 2-core machine the 110
CPU-minutes would need about 55 minutes at best, most of it in the 23 whole-circuit calib runs
(16 of them the locked mismatch samples); this has not been run. At the 279 CPU-minutes of the
loaded run it would need about 140 minutes, over the 120 that CI is given, so the budget of
review finding U5 holds on this machine only while it is not loaded.

## Blocks

The ports, operating conditions and integration notes are in doc/datasheet.md.

| Block | File | Contents |
|---|---|---|
| bfo_core | cells/bfo_core.spice, layout/bfo_core.py | bfo_pair, tail_dac and band_bank, drawn and extracted |
| bfo_pair | cells/bfo_pair.spice, layout/bfo_pair.py | core and buffer pairs, 12 fingers of 4 um at 0.15 um each, interdigitated in common-centroid rows with dummies |
| tail_dac | cells/tail_dac.spice, layout/tail_dac.py | 14-unit floor switched by osc_en and 5 binary bits of 1 unit (100 uA in all, 50 uA a side) steered between the tail and a dump node, a core and a buffer output; a six-times copy of the reference diode driving the gate line and the detector's bias (vbias); the gate-line filter, its capacitor held at the line's level until done joins it; units in a common-centroid array with dummies |
| band_bank | cells/band_bank.spice, layout/band_bank.py | seven graded MIM segments with NMOS switches biased at vdd/2 when off, and the fixed core-tank capacitance (240 accumulation varactors a side, written so that their mismatch averages, and a MIM), mirrored about the axis |
| peak_det | cells/peak_det.spice | two followers into one hold capacitor, a matched replica on vref |
| strongarm | cells/strongarm.spice | StrongARM latch with a NAND output latch, fired only while cmp_en is high |
| load_cs | cells/load_cs.spice | AC-coupled common-source pair, estimated in the cell at 205 fF and about 740 Ohm a side at 4 GHz |
| lo_analog | cells/lo_analog.spice | the analog blocks and the inductor model, the centre taps brought out as a port |
| lo_cal | rtl/lo_cal.sv, cells/lo_cal.spice | the logic, and its d_cosim wrapper |
| bfo_lo | cells/bfo_lo.spice | the macro: lo_analog and lo_cal |
| xco_ref | cells/xco_ref.spice | cross-coupled oscillator for the comparison row, fed through poly at the junction of its windings |
| coupled_inductor | models/coupled_inductor.spice | lumped windings with centre taps, Q = 10 at 4 GHz, winding capacitance |
| real-number model | model/bfo_lo.sv | tank, pairs, detector and comparator as equations, with lo_cal driving them |
| flow set-up | flow/ | config.mk, SDC and script of the stock OpenROAD flow for lo_cal |

Devices are sized from the gm/ID tables that sizing/gmid.py builds in build/gmid from ngspice
sweeps of nfet_01v8 and pfet_01v8 at the three corners. Multi-finger devices are written as
one finger with m and mult, as the layout extracts them, because the kit picks a device's
model bin by the width of the instance.

The layout scripts place the kit's own device cells (Magic's sky130 generators, written once
into build/layout/devices) and wire them with gdstk; layout/kit.py holds the layers, via
stacks and the generator call. Magic's extraction gives every finger as its own device, so
layout/merge_parallel.py merges each parallel group into one instance with m (and mult for
MOSFETs and MIMs, which scale their mismatch by it) and writes the inner nets with the
schematic's hierarchy (xbank.vmid). That netlist is what both configurations simulate.

Two kit details shape the merge. The kit scales a varactor's mismatch by vm, so m copies
would share one draw: each varactor group is written as one instance at vm=N, whose mismatch
averages over its units, beside N-1 copies in varactor_count that carry only the units'
substrate terms and the unit count that LVS sums. And Magic counts about 41 fF a side inside
the kit's own varactor cells, which the kit's model already holds: layout/varactor_cells.py
extracts those cells alone, and the merge takes their share out of the capacitors between the
same nets (doc/notes has the attribution). The core is 76.3 by 313 um: the pair next to the
inductor at the top, the bank under it and the DAC with its filter at the bottom.

![bfo_core layout](doc/bfo_core_layout.png)

## The inductor's requirement

The detector takes the larger single-ended peak of lo_p and lo_n, so it also sees the common
mode of the buffer tap at twice the oscillation frequency. That common mode depends on how
strongly the two halves of the buffer winding couple (khalf), which the lumped model assumes
at 0.5 and the drawn core cannot check. `make khalf` ran the calib bench at typical on the
extracted core over khalf, at bands 0, 4 and 7 (2026-12-21, before the wider DAC, the longer
trials, the bank's re-tune and the gate-line driver; not made again, build/sweeps/khalf):

| khalf | band 0: code, swing (mV) | band 4: code, swing (mV) | band 7: code, swing (mV) |
|---|---|---|---|
| 0.15 | 25, 658 | 23, 791, outside | 20, 843, outside |
| 0.175 | 24, 611 | 20, 709 | 18, 795, outside |
| 0.2 | 23, 589 | 19, 640 | 17, 739, outside |
| 0.225 | 23, 582 | 18, 596 | 15, 649 |
| 0.25 | 23, 582 | 17, 575 | 15, 607 |
| 0.275 | 23, 585 | 17, 572 | 14, 581 |
| 0.3 | 22, 575 | 17, 574 | 14, 578 |
| 0.325 | 22, 579 | 17, 579 | 13, 562 |
| 0.35 | 22, 583 | 17, 583 | 13, 568 |
| 0.5 | 23, 604 | 17, 600 | 13, 593 |
| 0.7 | 24, 611 | 17, 602 | 13, 599 |

These runs predate the low-Vt filter switches, whose larger step at the join adds about
0.8% of tail current after done (about 4 mV of swing). The swing stays inside 480 to 720 mV
for khalf of 0.225 and more at every band. Below that the tap's common-mode resonance falls
towards twice the frequency of band 7, the second harmonic
lowers the single-ended peaks, and the search climbs to 739 mV (0.2), 795 mV (0.175) and
843 mV (0.15); band 4 leaves the window at 0.15. The buffer winding must therefore couple its
halves with khalf of at least 0.225, that is, a common-mode inductance from each end to the
centre tap, L2/2 (1 - khalf)/(1 + khalf), of at most 1.27 nH. A symmetric centre-tapped
spiral normally meets this. The sweep also moves the frequency: band 0 at its calibrated
code rises from 3.860 GHz at khalf 0.5 to 3.893 GHz at 0.15.

## The cross-coupled comparison

The xco bench compares the highest frequency of each topology at typical on the schematic, as
the reference paper does (Section III-C). Both oscillators carry the same load stage, detector
and estimated wire loads and the same tail DAC, draw the same total tail current, and carry
neither the band bank nor a varactor.

- xco_ref puts the two windings in series aiding (8.26 nH) and feeds vdd to their junction
  through about 170 Ohm of high-resistance poly, so that its tank floats. Tied straight to vdd,
  the junction is an AC ground between the 2 nH and the 4 nH winding: the ends swing about half
  of each other and the tank runs 5% lower. Its pair is the narrowest that starts, which is also
  the fastest. The feed and the pair's Vgs leave the DAC at its compliance, so xco_ref draws
  about 2.0 mA at any code from 16 to 31, and it runs at code 31.
- The BFO runs at code 4, which gives it the same current. Its two pairs are scaled together in
  fingers of 4 um, and its core tank carries the least fixed MIM, placed between x1 and x2 as in
  band_bank, that keeps it in the lower mode over the last 20 ns of an 80 ns run.

An oscillator counts as started with at least 100 mV over the last 20 ns and the second 10 ns
of that window at least 0.75 of the first, which tells a running oscillator from a ring-down
of the enable step. A BFO run whose cycle periods spread by more than 2% carries both modes,
and its crossing count is of neither. The tail currents are read by 0 V sources at the BFO's
centre taps and at xco_ref's feed.

`make xco-width` (2026-12-21, typical, build/sweeps) swept the BFO's fingers against its MIM
side at code 3, on the tail DAC before its gate-line driver. The tables down to xco_ref's
feed are of that sweep and have not been made again; the runs of 2026-12-22 follow them. L marks the lower mode, U the upper, and "none" no start or a swing still
falling; the frequencies are in GHz. The MIM sides of 1 to 10 um give 3, 9, 20, 27, 34, 43, 53,
76, 102, 133 and 206 fF between x1 and x2.

| Fingers | 1 | 2 | 3 | 3.5 | 4 | 4.5 | 5 | 6 | 7 | 8 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 | 16.71 U | 15.92 U | 14.89 U | 14.30 U | 13.69 U | 13.04 U | 12.32 U | none | none | 6.83 L | 6.20 L |
| 4 | 15.93 U | 15.29 U | 14.37 U | 13.84 U | 13.28 U | 12.65 U | 11.95 U | none | 7.02 L | 6.81 L | 6.14 L |
| 5 | 15.34 U | 14.75 U | 13.91 U | 13.43 U | 12.90 U | 12.27 U | 11.56 U | 7.12 L | 6.98 L | 6.75 L | 6.09 L |
| 6 | 14.83 U | 14.29 U | 13.50 U | 13.05 U | 12.52 U | 11.88 U | none | 7.09 L | 6.93 L | 6.68 L | 6.04 L |
| 8 | 13.95 U | 13.49 U | 12.73 U | 12.29 U | 7.18 L | 7.15 L | 7.11 L | 6.98 L | 6.80 L | 6.55 L | 5.93 L |
| 10 | 13.22 U | 12.69 U | 11.95 U | 7.12 L | 7.08 L | 7.04 L | 6.99 L | 6.85 L | 6.66 L | 6.42 L | 5.84 L |
| 12 | 12.36 U | 11.86 U | 7.03 L | 7.00 L | 6.96 L | 6.92 L | 6.86 L | 6.72 L | 6.53 L | 6.29 L | 5.74 L |
| 16 | 6.87 L | 6.84 L | 6.79 L | 6.76 L | 6.71 L | 6.66 L | 6.60 L | 6.46 L | 6.27 L | 6.04 L | 5.56 L |

With finer steps across each change of mode, the least MIM of each width:

| Fingers | Least MIM side (um) | fF | Frequency (GHz) | Phase (deg) | Buffer swing (mV) | Period spread (%) | Tail (mA) | 0.1 to 0.2 um less |
|---|---|---|---|---|---|---|---|---|
| 3 | 7.8 | 126 | 6.843 | 14.2 | 386 | 1.69 | 2.03 | none |
| 4 | 6.8 | 97 | 7.032 | 16.0 | 417 | 1.32 | 2.02 | none |
| 5 | 6.0 | 76 | 7.122 | 17.1 | 424 | 1.15 | 2.02 | none |
| 6 | 5.2 | 57 | 7.165 | 18.1 | 402 | 1.27 | 2.03 | none |
| 8 | 4.0 | 34 | 7.183 | 18.3 | 451 | 1.21 | 2.02 | none |
| 10 | 3.2 | 22 | 7.132 | 17.6 | 516 | 0.75 | 2.00 | U, 11.87 GHz |
| 12 | 2.4 | 13 | 7.060 | 16.8 | 565 | 0.55 | 2.00 | both |
| 16 | none needed | 3 at 1 um | 6.874 | 14.8 | 674 | 0.47 | 1.99 | |

On that DAC the choice was eight fingers a device with 4.0 um of MIM (34 fF). With no fixed MIM it
runs in the upper mode at 12.61 GHz (130 degrees) with the product's 12 fingers and at 16.22
GHz (138 degrees) with 4; only 16 fingers hold the lower mode bare (6.89 GHz). At code 2 the
chosen BFO does not start, and at code 4 and 16 it runs at 7.219 and 7.030 GHz (2.12 and
3.77 mA).

xco_ref's pair width, one finger, with the 170 Ohm feed, at code 31:

| Pair a side (um) | 2.5 | 3 | 3.5 | 3.6 | 3.7 | 3.8 | 3.9 | 4 | 4.5 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Frequency (GHz) | none | none | ring-down | ring-down | 5.057 | 5.056 | 5.055 | 5.053 | 5.038 | 5.020 | 4.980 | 4.936 | 4.891 |
| Tail (mA) | 1.55 | 1.74 | 1.91 | 1.94 | 2.00 | 2.02 | 2.05 | 2.08 | 2.18 | 2.27 | 2.42 | 2.53 | 2.63 |

Two, three and four fingers of 4 um run at 4.888, 4.707 and 4.543 GHz (2.62 to 3.04 mA). The
feed, at 4 um and 6 um: 0.5, 1.5, 3, 6.5 and 9.5 um of poly length (about 50 to 300 Ohm, against 4.6 um and 170 Ohm chosen) gave
no start / 4.917, 5.013 / 4.941, 5.036 / 4.962, 5.069 / 5.001 and 5.088 / 5.033 GHz, with the
two tank ends swinging within 0.79 to 0.94 of each other. Tied straight to vdd, the 4 and 5 um
pairs did not start, and 6 to 8 um ran at 4.778 to 4.674 GHz with the ends at 0.52 to 0.55 of
each other. At code 16 and 24 the 4 um pair ran at 5.048 and 5.051 GHz (1.99 and 2.04 mA).

The gate-line driver settles the DAC before the window of 60 to 80 ns, where before it was
still falling there from its enable kick. At code 3 the BFO then drew 1.877 mA and ran in the
upper mode (the CI run of commit 7f93214). bfo_width runs of 2026-12-22 at code 4, eight
fingers, drew 1.99 mA, carried both modes with 4.0 um of MIM (period spread 2.66%) and the
lower mode alone with 4.1 um (7.181 GHz, 17.9 degrees, 0.20%). The BFO is therefore eight
fingers a device at code 4 with 4.1 um of MIM (36 fF).

The xco bench prints the row and two earlier readings that gate nothing. In the CI run
of 2026-12-22 on commit 78d6397:

| Reading | BFO (GHz) | Cross-coupled (GHz) | Advantage (%) |
|---|---|---|---|
| both at their highest frequency and the same current (the row) | 7.181 | 5.057 | +42.0 |
| the BFO as designed at band 7, code 16, against the same xco_ref (the first definition) | 4.539 | 5.057 | -10.3 |
| both with the bank at band 3, code 16, xco_ref as wide as the BFO's four devices | 4.266 | 2.045 | +108.6 |

The bare BFO's buffer sits 17.9 degrees from its core, its periods spread by
0.13%, its fixed MIM is 36.1 fF, and it draws 1.987 mA against xco_ref's 1.992 mA (rows
xco_bfo_mode, xco_bfo_clean_mode and xco_tail_match). The advantage is larger than the
reference paper's because the load stage (205 fF and about 740 Ohm a side) is a heavy load for
pairs this narrow, and the BFO keeps it off its core tank. Two limits of the figure:

- The row's definition judges the last 20 ns of 80 ns. Run to 300 ns (2026-12-22), the chosen
  BFO held the lower mode at 7.156 GHz, 43.5% above xco_ref at 300 ns (4.988 GHz); on the DAC
  before its driver, the choice of then (4.0 um at code 3) hopped to the upper mode by 300 ns.
- The chosen MIM is one step above the change of mode, so a change elsewhere in the bench can
  tip it; if xco_bfo_mode or xco_bfo_clean_mode then fails, `make xco-width` must be run again.

The BFO as designed runs below xco_ref at band 7, because its bank and fixed capacitance place
the band at 4 GHz; the comparison of the topologies strips both.
## Tail noise

The tail current's low-frequency noise is common mode on the tanks, so it reaches the phase
only through the frequency's dependence on the tail current (pushing). The tail bench prints,
at every corner, the noise of tail_dac at 1 MHz (.noise with the filter joined, at codes 8, 16
and 31, ibias carrying the noise of one pfet mirror device), the pushing as the slope of the
frequency against the tank current at the calibrated code (bands 0 and 7, from runs at codes
0, 8, 16 and 31), their FM term 10 log(K^2 S_i / (2 fm^2)) with the noise at the upper end of
the run codes' segment that brackets the calibrated code, the current step when the filter joins, and the
swing change three time constants (43 us) after done. The project row tail_fm holds the worse
band at -112 dBc/Hz or better. In the CI run of 2026-12-22 on commit 78d6397, on the extracted
core:

| Figure | tt | slow | fast |
|---|---|---|---|
| tail_dac noise at 1 MHz, code 8 / 16 / 31 (pA/rtHz) | 66.0 / 78.6 / 99.8 | 68.0 / 81.2 / 103.6 | 65.4 / 78.3 / 100.5 |
| calibrated code estimate, band 0 / 7 | 13.4 / 7.6 | 15.4 / 7.9 | 11.2 / 6.5 |
| pushing at that code, band 0 / 7 (MHz/mA) | 20.4 / 37.0 | 25.9 / 47.7 | 17.7 / 29.6 |
| FM term, band 0 / 7 (dBc/Hz) | -118.9 / -115.3 | -116.5 / -112.8 | -120.2 / -117.3 |
| tail current step at the join (%) | +1.48 | +1.51 | +1.40 |
| swing change three time constants after done (mV) | +2.6 | +4.0 | +0.8 |

Without the filter the same fixture gave 1.0 nA/rtHz at 1 MHz at typical and full scale
(a .noise run of 2026-12-21, on the DAC before its unit grew), mostly the flicker noise of the
diode and of the ibias mirror device: about -92 dBc/Hz with the pushing of band 7 at typical.
Band 7 calibrates at the low codes where the pushing is steepest, which makes slow the tight
corner (0.80 dB of margin). The join raises the tail by about 1.5% because the channel
charges of the two switches do not cancel; in the model bench's power-up runs the swing 5 to
15 ns after done was 8 to 19 mV above the last cycles before done, and the tail bench puts the
further drift as the filter settles at 0.8 to 4.0 mV. This is
an estimate from .noise, since ngspice has no periodic noise analysis.

## Crossings

`make crossings` ran the core, detector, start-up and tail benches on the extracted core at
the crossings of the specification's ranges (2026-12-21, before the wider DAC, the bank's
re-tune, which moved the band edges by up to 16 MHz at the three corners, and the gate-line
driver; not made again, build/sweeps/crossings_*), all at
1.7 V: slow and cold with nominal passives, fast and hot, and transistors against passives at
both ends of the temperature range. The band runs are the core bench (bands 0 and 7 at codes
0 and 31); the start-up runs are at band 0. The core, detector and start-up runs predate the
low-Vt filter switches, which act only once done is high; the tail runs were made again with
them, before the gate-line driver.

| Crossing (1.7 V) | Band 0, codes 0 / 31 (GHz) | Band 7, codes 0 / 31 (GHz) | core_band_margin (MHz) | Detector rows | Start-up t90 (ns), mode (deg) | tail_fm (dBc/Hz) |
|---|---|---|---|---|---|---|
| ss, nominal R and C, -20 C | 3.919 / 3.993 | 4.328 / 4.428 | -93, missed | all met | 3.6, 10.2 | -111.3, missed |
| ff, low R and C, 85 C | 3.823 / 3.873 | 4.138 / 4.189 | 27 | all met | 3.4, 11.1 | -117.8 |
| ff, high R and C, -20 C | 3.639 / 3.693 | 4.035 / 4.110 | -65, missed | all met | 3.0, 11.3 | -114.1 |
| ff, high R and C, 85 C | 3.637 / 3.685 | 4.035 / 4.098 | -64, missed | all met | 4.4, 12.7 | -117.4 |
| ss, low R and C, -20 C | 4.024 / 4.106 | 4.386 / 4.479 | -206, missed | all met | 3.3, 9.4 | -109.7, missed |
| ss, low R and C, 85 C | 4.020 / 4.091 | 4.383 / 4.462 | -191, missed | all met | 3.8, 10.3 | -112.4 |

The detector and comparator rows and the start-up rows hold at every crossing. The band does
not: where the transistors and the capacitors cross, the corner compensation of the fixed
core-tank capacitance (varactors that move against the MIM) works against the band. Band 0 at
the floor code moves by 387 MHz between ff with high R and C and ss with low R and C, more than
the 360 MHz that eight codes of at most 80 MHz can cover beyond 3.9 to 4.1 GHz, so no grading
of the bank covers all crossings. Where the band sits high, band 7 calibrates at low codes
where the pushing is largest, and the tail FM term misses -112 dBc/Hz at two crossings. Both
stand in signoff/pending under keys of their own; the fine-tuning varactor of later work is
their mend.

## Reference current and vref

The tail DAC leaves room in its code range for ibias within 20% of 20 uA and vref within 40 mV
of vdd + 0.24 V at every corner and band. `make reference-range` ran the whole circuit at every
combination of ibias 16 and 24 uA and vref 40 mV low and high, at the three corners and bands
0 and 7 (2026-12-22, on commit 78d6397, the design of the CI run above; build/sweeps/reference).
No run ended in fail, and every search took 39 cycles:

| Corner | Band | ibias (uA) | vref against vdd + 0.24 V (mV) | Code | Swing (mV) | Worst trial unsettled (%) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 16 | -40 | 16 | 534 | 2.5 | 14.4 |
| tt | 0 | 16 | +40 | 24 | 685 | 2.5 | 15.0 |
| tt | 0 | 24 | -40 | 7 | 531 | 0.9 | 17.7 |
| tt | 0 | 24 | +40 | 13 | 690 | 0.9 | 18.3 |
| tt | 7 | 16 | -40 | 9 | 517 | 2.7 | 14.5 |
| tt | 7 | 16 | +40 | 15 | 665 | 2.6 | 15.1 |
| tt | 7 | 24 | -40 | 2 | 513 | 1.2 | 17.8 |
| tt | 7 | 24 | +40 | 7 | 688 | 1.2 | 18.4 |
| slow | 0 | 16 | -40 | 17 | 512 | 3.8 | 12.7 |
| slow | 0 | 16 | +40 | 26 | 671 | 3.8 | 13.2 |
| slow | 0 | 24 | -40 | 8 | 517 | 1.5 | 15.7 |
| slow | 0 | 24 | +40 | 14 | 666 | 1.5 | 16.2 |
| slow | 7 | 16 | -40 | 9 | 505 | 5.0 | 12.8 |
| slow | 7 | 16 | +40 | 15 | 658 | 4.9 | 13.3 |
| slow | 7 | 24 | -40 | 3 | 535 | 2.1 | 16.0 |
| slow | 7 | 24 | +40 | 7 | 682 | 2.1 | 16.4 |
| fast | 0 | 16 | -40 | 14 | 541 | 1.4 | 16.4 |
| fast | 0 | 16 | +40 | 22 | 705 | 1.5 | 17.1 |
| fast | 0 | 24 | -40 | 6 | 551 | 0.5 | 20.1 |
| fast | 0 | 24 | +40 | 12 | 722.3 | 0.5 | 20.8 |
| fast | 7 | 16 | -40 | 9 | 548 | 1.5 | 16.6 |
| fast | 7 | 16 | +40 | 15 | 697 | 1.5 | 17.3 |
| fast | 7 | 24 | -40 | 2 | 542 | 0.6 | 20.2 |
| fast | 7 | 24 | +40 | 7 | 719.6 | 0.6 | 20.9 |

The codes run from 2 to 26 of 31, so five codes stay spare at slow, band 0, with the least
current and the highest target. The swing follows vref by about 2 mV a millivolt, so a vref
40 mV high puts fast at 697 to 722 mV: at band 0 with ibias 24 uA the swing ends 2.3 mV above
the window at nominal devices, which the sweep reports as a miss of the swing rows (713 mV in
the sweep of 2026-12-21 on commit f77467f, before the gate-line driver). The search places the
swing anywhere within about one code's step above its target, so the window leaves no room
for vref 40 mV high at fast. The range was run at nominal devices only; with mismatch, which
spread the swing of the CI run's 16 samples from 32 mV below to 7 mV above nominal, a vref near
either end of it can put the swing outside 480 to 720 mV. The worst trial is 5.0% unsettled (slow, band 7, ibias 16 uA, vref 40 mV low),
just above the 5% that trial_settling holds at 20 uA (4.6% in the sweep of 2026-12-21): the detector's
sinks mirror ibias, so a low reference slows hold's approach. With ibias 24 uA at fast the
macro draws up to 20.9 mW; the power row is judged at typical with 20 uA, and the sweep
reports its four fast runs at 24 uA as misses because signoff sim applies every row to every
run. The sweep's command therefore ends with exit status 2. The worst case of the range for
the code, slow, band 0, ibias 16 uA and vref 40 mV high, is held in CI by the rows
swing_reference and reference_fail: in the CI run named above it calibrated at code 26 with
671 mV, and fail stayed low.

## Bad inputs

Each case is one `signoff sim signoff/bfo_lo.toml calib --corner tt --samples 0` run of
2026-12-22 on the extracted core of commit 78d6397, at band 7 (band 0 for the last), with the
`--at` values of the table; `make bad-inputs` repeats them.

| Case | Run | Ends with |
|---|---|---|
| vref tied low (vdd - 1.0 V) | `--at vref_offset=-1.0` | done 1, fail 1, code 0 after 39 cycles |
| en dropped at 150 ns, mid-search | `--at en_drop=150e-9 --at tlim=300e-9` | done 0, code 0, no swing; the macro draws 4.5 mW, 4.0 mW of it the load stage's bias (as in the next case) |
| ibias absent (pin open) | `--at ibias_dc=0 --at ibias_r=1e12` | done 1, fail 1, code 31 after 45 cycles, no oscillation, 4.0 mW |
| no start-up imbalance (band 0) | `--at kick=0` | starts anyway: code 14 and 607 mV, as with the 1 mV imbalance in the CI run |

The detector reads no swing without ibias, so the search climbs to code 31, confirms the miss
and raises fail within the cycle budget. Nothing waits on a signal that may never come.

## Model, phase noise, logic and flow

The model bench (benches/model.py) runs the analog part at four tail codes of band 7 and one of
band 0, a StrongARM run with a slow ramp, and one whole-circuit calibration at band 7, all on
the extracted core at its corner; it fits model/bfo_lo.sv and runs the model's own calibration
with lo_cal in Icarus. The whole-circuit run (benches/powerup.spice) starts from a 20 ns ramp
of vdd, ibias and vref with every node at 0 V and en 100 ns after the ramp, as a part powers
up, and reads the swing and the centre-tap current from 5 to 100 ns after done. That swing
is the model's reference, and the power-up rows hold both it and the current through the
filter join. The noise bench (benches/noise.py) makes its own block runs, finds the
calibrated codes of bands 0 and 7 with the model, and adds a Leeson estimate to the tail-noise
FM term from .noise of tail_dac. The noise factor, the signal power and the loaded Q are all
referred to the LO port and to the passive tank's peak resistance there; the earlier estimate
took the model's fitted transresistance for that resistance and read 2 to 4 dB high (review
finding T3). It is an estimate from .noise, since ngspice has no periodic noise analysis.
doc/datasheet.md gives the method and the figures.

The logic bench (benches/logic_tb.sv) drives lo_cal around the model: searches at bands 0, 3
and 7, band changes mid-search and after done, an en pulse of 4 ns between clk edges, rst_n
mid-search, en low for one and three cycles, and the comparator stuck high and low. The reset
test (benches/reset_tb.sv) counts unknown output bits after reset with en low and high and clk
stopped and running. Both had no failure in the CI run; benches/logic.py runs them. A search
takes 39 clk cycles from en, 45 with the sixth test: the first trial is eleven cycles, and
each later trial resets the detector in its first cycle and waits four more.
flow/run_flow.py takes rtl/lo_cal.sv through the stock flow with read_slang, SYNTH_ARGS =
-noabc, CORNERS = slow fast (ss 100 C 1.60 V, ff -40 C 1.95 V) and a 5% derate. In the CI run
it placed 294 cells with taps and buffers, 45 of them flops, and left no routing or antenna
violation; the worst slack over its slow and fast corners was +0.156 ns (hold) and the worst
setup slack +0.860 ns. The flow's own `make lvs` fails as installed and is not run; signoff's
checks stand instead.

## Design notes

doc/design_review.rst keeps the reviews of the plan, of the first landing, of the drawn core
(T1 to T6), of the plan for the two modes (Q1 to Q5) and of the repairs of T1 to T6 (U1 to U6,
most still open), and doc/notes/ a short note on each
design failure met on the way, with its cause and fix.
