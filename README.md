# bfo_lo

bfo_lo is a self-calibrating 4 GHz LC oscillator macro on SKY130, meant as the local
oscillator of a radio transceiver. It is a buffer-feedback oscillator (BFO): an NMOS
cross-coupled pair on the core winding drives an NMOS buffer pair on the buffer winding, and
the two windings are coupled (k = 0.4), so the mixer's input capacitance hangs on the buffer
tank and stays off the core tank. A 3-bit band pin picks one of eight bands across 3.9 to
4.1 GHz. After enable, a successive-approximation search clocked at 100 MHz sets the 5-bit
tail code to the lowest current whose swing reaches the target that `vref` sets. Once the
search is done, the tail mirror's gate line joins a 2 MOhm, 7.2 pF filter that keeps the
noise of the reference current off the oscillator's frequency.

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

Every figure below is from the clean-clone CI run of 2026-12-21 (.ci/run on commit da8b32b,
`signoff run` of both configurations, which ended in SIGNOFF OPEN on the pending rows only; its
reports were build/signoff/bfo_lo/report.json and build/signoff/bfo_core/report.json of that
clone). Bands 0 and 7 are the two ends of the band pin. The corners are tt (1.8 V, 27 C), slow
(ss, 1.7 V, -20 C, high R and C) and fast (ff, 1.9 V, 85 C, low R and C). "Extracted" means the
drawn bfo_core's extraction with the load stage, detector and comparator as schematics;
"schematic" means no drawn block; "model" means the real-number model fitted at the same corner.
doc/datasheet.md has the electrical table, the curves and the integration notes.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| core_band_margin (MHz) | at least 0 | 19.1 | 21.0 | 31.3 | extracted |
| band_low, lowest band (GHz) | at most 3.9 | 3.881 | 3.879 | 3.869 | extracted |
| band_high, highest band (GHz) | at least 4.1 | 4.203 | 4.270 | 4.132 | extracted |
| band_step, largest step (MHz) | at most 80 | 58.1 | 71.0 | 46.9 | extracted |
| swing_typical and swing, band 0 / 7 (mV) | 480 to 720 | 608 / 598 | 599 / 583 | 624 / 619 | extracted |
| swing_mismatch, band 7, 16 samples (mV) | 480 to 720 | 580 to 620 | | | extracted |
| search_cycles, band 0 / 7 | at most 48 | 32 / 32 | 32 / 32 | 32 / 32 | extracted |
| power, band 0 / 7 (mW) | at most 20 | 13.7 / 13.8 | (12.1 / 12.3) | (15.6 / 15.7) | extracted |
| first_fire_settling, band 0 / 7 (%) | at most 5 | 0.30 / 1.24 | 0.81 / 0.04 | 0.01 / 0.27 | extracted |
| startup_time, band 0 / 7 (ns) | at most 50 | 3.2 / 2.7 | 3.7 / 2.7 | 2.9 / 2.9 | extracted |
| startup_mode, band 0 / 7 (deg) | at most 90 | 10.7 / 7.5 | 11.0 / 7.1 | 10.6 / 8.2 | extracted |
| xco_advantage (%) | at least 4 (stretch 10) | -2.6, missed | | | schematic |
| oxide_stress, code 31 (V) | at most 1.98 | 1.83 | 1.74 | 1.92 | extracted |
| mode_full_scale, code 31 (deg) | at most 90 | 12.1 | 12.4 | 12.0 | extracted |
| floor_below_target, band 7 floor (mV) | at most 490 | 347 | 345 | 358 | extracted |
| tail_fm, FM term at 1 MHz (dBc/Hz) | at most -112 | -115.3 | -112.3 | -117.3 | extracted core, tail_dac noise on the schematic |
| detector_hold_gain | at least 0.85 | 0.898 | 0.909 | 0.882 | schematic |
| detector_dvgs (mV) | 34 to 74 | 54.1 | 50.8 | 58.0 | schematic |
| detector_droop, per 250 ps (mV) | at most 2 | 1.30 | 1.01 | 1.66 | schematic |
| detector_acquire (ns) | at most 20 | 16.5 | 14.5 | 16.7 | schematic |
| detector_trip (mV) | at most 4.5 | 0.12 | 0.12 | 0.37 | schematic |
| comparator_decision (ns) | at most 1 | 0.50 | 0.60 | 0.43 | schematic |
| phase_noise, at 1 MHz, worse band (dBc/Hz) | at most -106 | -109.2 | -108.6 | -109.6 | model and .noise of the extracted core, estimate |
| model_agreement, calibrated swing at band 7 (%) | at most 10 | 1.5 | 2.1 | 0.5 | model against extracted |
| logic_bench, failed checks | 0 | 0 | | | Icarus, model |
| logic_reset, unknown output bits | 0 | 0 | | | Icarus |
| flow_violations | 0 | 0 | | | stock flow, sky130hd |
| flow_slack, worst at slow and fast with 5% derate (ns) | at least 0 | +0.159 | | | stock flow, sky130hd |

Power is a row at typical only; the figures in parentheses are printed by the same runs. The
calibrated codes are 23, 25 and 21 at band 0 (tt, slow, fast) and 13, 12 and 13 at band 7, and
fail stayed low in every run, the 16 mismatch samples included (codes 8 to 22). bfo_core's own
configuration passes LVS and core_band_margin and catches its layout fault; its DRC is clean
in KLayout's deck and open on one tool item (below). The four planted faults were caught: the
reversed buffer winding by startup_mode, the pair's tie across the tail by LVS, the gate-line
filter bypassed after done by phase_noise (-96.0 dBc/Hz at typical), and the en synchroniser
that en no longer clears by logic_bench (16 failed checks).

The extracted core adds about 200 fF to each core-tank node, so the band was re-tuned on it
(the fixed MIM went from 10.8 to 7.4 um a side); on the schematic the same bank sits about
270 MHz higher. The narrowest margin is band 0 at tt, 19 MHz under 3.9 GHz.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, and is judged by it: only a
last line of SIGNOFF PASS is signed off. Today both configurations end in SIGNOFF OPEN, because
the cross-coupled comparison, which three recorded attempts show out of reach, the two
crossing cases and one tool item stand in signoff/pending, each with its reason.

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
| `make layout`, `make extract` | draws bfo_core into build/layout, extracts it and merges its parallel fingers into build/extracted |
| `make bad-inputs` | the whole circuit with bad inputs (below) |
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

`make times` ran each bench once, alone on one core of an otherwise idle 8-core machine, at
typical (2026-12-21; one band for calib and start-up):

| Configuration | Bench | Runs in CI | CPU of one run (s) | Wall of one run (s) | Time-out (min) |
|---|---|---|---|---|---|
| bfo_lo | detector | 3 | 59 | 58 | default |
| bfo_lo | band | 3 | 507 | 508 | 25 |
| bfo_lo | startup | 6, and 6 more for the fault | 65 | 66 | 6 |
| bfo_lo | calib | 22 (16 of them mismatch samples) | 219 | 224 | 30 |
| bfo_lo | xco | 1 | 248 | 250 | 12 |
| bfo_lo | tail | 3 | 249 | 251 | 10 |
| bfo_core | core | 3 | 141 | 142 | 10 |
| bfo_lo | model | 3 | 376 | 384 | 16 |
| bfo_lo | noise | 3, and 3 more for the fault | 119 | 120 | 10 |
| bfo_lo | logic | 1, and 1 more for the fault | 3 | 3 | default |
| bfo_lo | flow | 1 | about 280 | 281 to 293 | 12 |

The last four rows were not made by `make times`: they are `signoff sim` runs at typical of
2026-12-21 while the benches were written (the model and noise benches alone on the machine,
the flow with other work beside it, on the one thread that signoff gives a command bench).
Every run alone stays within half of its time-out. The last clean-clone CI run, of 2026-12-21
(.ci/run with an empty HOME on commit 79a21ec, both configurations side by side with -j 8 on an
otherwise idle 8-core machine), took 33.7 minutes of wall time and 207 minutes of user CPU
time, with exit status 0, and gave the same figures as the run on da8b32b that the tables
quote (35.0 minutes and 216 CPU-minutes). The faults run after the benches, with less
parallel work, and took the last four to five minutes of each. On a 2-core machine the same
CPU time would need about 105 minutes at best, most of it in the 22 whole-circuit calib runs
(16 of them the locked mismatch samples); this has not been run.

## Blocks

The ports, operating conditions and integration notes are in doc/datasheet.md.

| Block | File | Contents |
|---|---|---|
| bfo_core | cells/bfo_core.spice, layout/bfo_core.py | bfo_pair, tail_dac and band_bank, drawn and extracted |
| bfo_pair | cells/bfo_pair.spice, layout/bfo_pair.py | core and buffer pairs, 12 fingers of 4 um at 0.15 um each, interdigitated in common-centroid rows with dummies |
| tail_dac | cells/tail_dac.spice, layout/tail_dac.py | 21-unit floor switched by osc_en and 5 binary bits of 1 unit (67 uA in all) steered between the tail and a dump node, a core and a buffer output; the gate-line filter joined after done; units in a common-centroid array with dummies |
| band_bank | cells/band_bank.spice, layout/band_bank.py | seven graded MIM segments with NMOS switches biased at vdd/2 when off, and the fixed core-tank capacitance (240 accumulation varactors a side and a MIM), mirrored about the axis |
| peak_det | cells/peak_det.spice | two followers into one hold capacitor, a matched replica on vref |
| strongarm | cells/strongarm.spice | StrongARM latch with a NAND output latch, fired only while cmp_en is high |
| load_cs | cells/load_cs.spice | AC-coupled common-source pair, estimated in the cell at 205 fF and about 740 Ohm a side at 4 GHz |
| lo_analog | cells/lo_analog.spice | the analog blocks and the inductor model, the centre taps brought out as a port |
| lo_cal | rtl/lo_cal.sv, cells/lo_cal.spice | the logic, and its d_cosim wrapper |
| bfo_lo | cells/bfo_lo.spice | the macro: lo_analog and lo_cal |
| xco_ref | cells/xco_ref.spice | cross-coupled oscillator for the comparison row |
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
layout/merge_parallel.py merges each parallel group into one instance with m and writes the
inner nets with the schematic's hierarchy (xbank.vmid). That netlist is what both
configurations simulate. The core is 74 by 290 um: the pair next to the inductor at the top,
the bank under it and the DAC with its filter at the bottom.

![bfo_core layout](doc/bfo_core_layout.png)

## The inductor's requirement

The detector takes the larger single-ended peak of lo_p and lo_n, so it also sees the common
mode of the buffer tap at twice the oscillation frequency. That common mode depends on how
strongly the two halves of the buffer winding couple (khalf), which the lumped model assumes
at 0.5 and the drawn core cannot check. `make khalf` ran the calib bench at typical on the
extracted core over khalf, at bands 0, 4 and 7 (2026-12-21, build/sweeps/khalf):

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

The xco bench (typical, on the schematic with estimated wire loads, as the specification
states) sets the BFO as designed, band 7 at tail code 16, against a cross-coupled oscillator
built from the same two windings in series aiding, with the same load stage, detector, wire
loads and total current, but with no band bank and no fixed tuning capacitance. Its pair was
narrowed to the least width that still starts, by `make xco-width` (2026-12-21):

| Pair a side | Starts | Frequency (GHz) |
|---|---|---|
| 1 finger of 4 um | no | |
| 1 finger of 5 um | no | |
| 1 finger of 6 um | yes | 4.735 |
| 1 finger of 7 um | yes | 4.673 |
| 2 fingers of 4 um | yes | 4.623 |
| 3 fingers of 4 um | yes | 4.461 |
| 4 fingers of 4 um | yes | 4.349 |
| 6 fingers of 4 um | yes | 4.177 |
| 8 fingers of 4 um | yes | 4.045 |

xco_ref therefore has one 6 um finger a side. In the CI run of 2026-12-21 the BFO ran at
4.619 GHz and this oscillator at 4.744 GHz: -2.6%, so the row xco_advantage is missed. Beside
it the bench prints two readings that gate nothing:

| Reading | BFO (GHz) | Cross-coupled (GHz) | Advantage (%) |
|---|---|---|---|
| as the row defines it: BFO at band 7, oscillator with no tuning capacitance | 4.619 | 4.744 | -2.6 |
| both with the bank at band 3, the oscillator's pair as wide as the BFO's four devices | 4.332 | 1.999 | +116.7 |
| the core pair on L1 alone, the windings uncoupled, against the same oscillator | 4.851 | 4.744 | +2.3 |

The band-3 reading measures the inductance ratio: the cross-coupled oscillator hangs the
bank on 8.26 nH where the BFO hangs it on the 2 nH core winding. The uncoupled reading shows
that, at band 7, the core winding alone runs 5% above the coupled BFO, whose lower mode lies
below either tank, and still only 2.3% above the stripped cross-coupled oscillator. The
buffer feedback keeps the mixer's capacitance off the core tank, but at 4 GHz the core tank is
set by the bank that places the band, not by the transistors, so the advantage that the
reference paper reports near the transistors' limit does not appear here.

The row stands in signoff/pending as out of reach, with its three attempts. The
cross-coupled oscillator stripped of tuning capacitance runs about 3% above band 7 of the BFO,
which must carry the bank that places its eight codes across 3.9 to 4.1 GHz on the extracted
core, and the bank cannot be cut further without steps over 80 MHz at slow.

## Tail noise

The tail current's low-frequency noise is common mode on the tanks, so it reaches the phase
only through the frequency's dependence on the tail current (pushing). The tail bench prints,
at every corner, the noise of tail_dac at 1 MHz (.noise with the filter joined, at codes 16
and 31, ibias carrying the noise of one pfet mirror device), the pushing as the slope of the
frequency against the tank current at the calibrated code (bands 0 and 7, from runs at codes
0, 16 and 31), their FM term 10 log(K^2 S_i / (2 fm^2)), the current step when the filter
joins, and the swing change three time constants (43 us) after done. The project row
tail_fm holds the worse band at -112 dBc/Hz or better. In the CI run of 2026-12-21 on the
extracted core:

| Figure | tt | slow | fast |
|---|---|---|---|
| tail_dac noise at 1 MHz, code 16 / 31 (pA/rtHz) | 67.6 / 82.7 | 70.4 / 86.4 | 67.2 / 82.8 |
| calibrated code estimate, band 0 / 7 | 22.1 / 12.8 | 24.6 / 12.8 | 19.1 / 11.8 |
| pushing at that code, band 0 / 7 (MHz/mA) | 23.6 / 36.0 | 28.3 / 49.0 | 19.9 / 28.8 |
| FM term, band 0 / 7 (dBc/Hz) | -117.2 / -115.3 | -115.2 / -112.3 | -118.7 / -117.3 |
| tail current step at the join (%) | +1.81 | +1.80 | +1.79 |
| swing change three time constants after done (mV) | +2.5 | +3.4 | +1.0 |

Without the filter the same fixture gave 1.0 nA/rtHz at 1 MHz at typical and full scale
(a .noise run of 2026-12-21), mostly the flicker noise of the diode and of the ibias mirror
device: about -92 dBc/Hz with the pushing of band 7 at typical. Band 7 calibrates at the low
codes where the pushing is steepest, which makes slow the tight corner (0.26 dB of margin). The join raises the tail by 1.8% because the channel
charges of the two switches do not cancel; the swing just after done is therefore about 10 mV
above the value the search settled on, and drifts by 1 to 3.4 mV more as the filter settles.
This is an estimate from .noise, since ngspice has no periodic noise analysis.

## Crossings

`make crossings` ran the core, detector, start-up and tail benches on the extracted core at
the crossings of the specification's ranges (2026-12-21, build/sweeps/crossings_*), all at
1.7 V: slow and cold with nominal passives, fast and hot, and transistors against passives at
both ends of the temperature range. The band runs are the core bench (bands 0 and 7 at codes
0 and 31); the start-up runs are at band 0. The core, detector and start-up runs predate the
low-Vt filter switches, which act only once done is high; the tail runs were made again with
them.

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

## Bad inputs

Each case is one `signoff sim signoff/bfo_lo.toml calib --corner tt --samples 0` run of
2026-12-21 on the extracted core, at band 7 (band 0 for the last), with the `--at` values of
the table; `make bad-inputs` repeats them.

| Case | Run | Ends with |
|---|---|---|
| vref tied low (vdd - 1.0 V) | `--at vref_offset=-1.0` | done 1, fail 1, code 0 after 32 cycles |
| en dropped at 150 ns, mid-search | `--at en_drop=150e-9 --at tlim=300e-9` | done 0, code 0, no swing; the macro draws 4.2 mW, the load stage's bias |
| ibias absent (pin open) | `--at ibias_dc=0 --at ibias_r=1e12` | done 1, fail 1, code 31 after 37 cycles, no oscillation |
| no start-up imbalance (band 0) | `--at kick=0` | starts anyway: code 23 and 608 mV, as with the 1 mV imbalance in the CI run |

The detector reads no swing without ibias, so the search climbs to code 31, confirms the miss
and raises fail within the cycle budget. Nothing waits on a signal that may never come.

## Model, phase noise, logic and flow

The model bench (benches/model.py) runs the analog part at four tail codes of band 7 and one of
band 0, a StrongARM run with a slow ramp, and one whole-circuit calibration at band 7, all on
the extracted core at its corner; it fits model/bfo_lo.sv and runs the model's own calibration
with lo_cal in Icarus. The noise bench (benches/noise.py) makes its own block runs, finds the
calibrated codes of bands 0 and 7 with the model, and adds a Leeson estimate, with the noise
factor from .noise of the core at that code, to the tail-noise FM term from .noise of tail_dac.
It is an estimate from .noise, since ngspice has no periodic noise analysis. doc/datasheet.md
gives the method and the figures.

The logic bench (benches/logic_tb.sv) drives lo_cal around the model: searches at bands 0, 3
and 7, band changes mid-search and after done, an en pulse of 4 ns between clk edges, rst_n
mid-search, en low for one and three cycles, and the comparator stuck high and low. The reset
test (benches/reset_tb.sv) counts unknown output bits after reset with en low and high and clk
stopped and running. Both had no failure in the CI run; benches/logic.py runs them.
flow/run_flow.py takes rtl/lo_cal.sv through the stock flow with read_slang, SYNTH_ARGS =
-noabc, CORNERS = slow fast (ss 100 C 1.60 V, ff -40 C 1.95 V) and a 5% derate. In the CI run
it placed 283 cells with taps and buffers, 44 of them flops, and left no routing or antenna
violation; the worst slack was +0.159 ns (hold, fast corner) and the worst setup slack
+0.871 ns (slow corner). The flow's own `make lvs` fails as installed and is not run; signoff's checks stand
instead.

## Design notes

doc/design_review.rst keeps the review of the plan and of the first landing, and doc/notes/ a
short note on each design failure met on the way, with its cause and fix.
