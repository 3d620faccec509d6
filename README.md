# bfo_lo

bfo_lo is a self-calibrating 4 GHz LC oscillator macro on SKY130, meant as the local
oscillator of a radio transceiver. It is a buffer-feedback oscillator (BFO): an NMOS
cross-coupled pair on the core winding drives an NMOS buffer pair on the buffer winding, and
the two windings are coupled (k = 0.4), so the mixer's input capacitance hangs on the buffer
tank and stays off the core tank. A 3-bit band pin picks one of eight bands across 3.9 to
4.1 GHz. After enable, a successive-approximation search clocked at 100 MHz sets the 5-bit
tail code to the lowest current whose swing reaches the target that `vref` sets.

```
                 vdd (centre taps)               vdd
        L1 core 2 nH  <--- k = 0.4 --->  L2 buffer 4 nH
  x1,x2 |                                 | y1,y2 = lo_p,lo_n ---> load_cs (mixer stand-in)
   +----+------+-----------+          +---+------------------------> peak_det --hold--+
   | core pair | band_bank |          | buffer pair |                  rep <-- vref    |
   +----+------+-----------+          +-----+-------+                        strongarm --+
     tail_c <---------- tail_dac ----------> tail_b                               | cmp
                   ^ ibias, code[4:0], osc_en                                      v
   lo_cal (SystemVerilog): enable, synchronisers, search, band decoder <-- clk, rst_n, en, band[2:0]
        --> code[4:0], therm[6:0], osc_en, det_rst, cmp_en, done, fail
```

Everything here is schematic. The core is not drawn yet, so every transistor figure below
comes from the hand-written SPICE cells with junction areas and estimated wire loads.

## Results

Every figure below is from the schematic, in the run of `signoff run signoff/bfo_lo.toml`
of 2026-12-20 that ended in SIGNOFF OPEN (its report is build/signoff/bfo_lo/report.json, and
each run's deck and log lie beside it). Bands 0 and 7 are the two ends of the band pin. The
corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, -20 C, high R and C) and fast (ff, 1.9 V, 85 C,
low R and C).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| band_low, lowest band (GHz) | at most 3.9 | 3.866 | 3.831 | 3.886 |
| band_high, highest band (GHz) | at least 4.1 | 4.207 | 4.229 | 4.175 |
| band_step, largest step (MHz) | at most 80 | 60.5 | 71.2 | 50.8 |
| swing_typical and swing, band 0 / 7 (mV) | 480 to 720 | 586 / 571 | 587 / 571 | 609 / 594 |
| swing_mismatch, band 7, 16 samples (mV) | 480 to 720 | 569 to 597 | | |
| search_cycles, band 0 / 7 | at most 48 | 32 / 32 | 32 / 32 | 32 / 32 |
| power, band 0 / 7 (mW) | at most 20 | 13.9 / 14.0 | (12.5 / 12.7) | (15.8 / 15.9) |
| startup_time, band 0 / 7 (ns) | at most 50 | 3.3 / 2.8 | 3.3 / 2.7 | 3.5 / 2.8 |
| startup_mode, band 0 / 7 (deg) | at most 90 | 11.0 / 8.1 | 11.5 / 7.9 | 10.8 / 8.5 |
| xco_advantage (%) | at least 4 (stretch 10) | 114.3 | | |
| oxide_stress, code 31 (V) | at most 1.98 | 1.83 | 1.73 | 1.93 |
| mode_full_scale, code 31 (deg) | at most 90 | 12.4 | 12.9 | 12.2 |
| floor_below_target, band 7 floor (mV) | at most 490 | 353 | 353 | 361 |
| detector_hold_gain | at least 0.85 | 0.898 | 0.909 | 0.882 |
| detector_dvgs (mV) | 34 to 74 | 54.1 | 50.8 | 58.0 |
| detector_droop, per 250 ps (mV) | at most 2 | 1.30 | 1.01 | 1.66 |
| detector_acquire (ns) | at most 20 | 16.5 | 14.5 | 16.7 |
| detector_trip (mV) | at most 4.5 | 0.12 | 0.12 | 0.37 |
| comparator_decision (ns) | at most 1 | 0.50 | 0.60 | 0.43 |

Power is a row at typical only; the figures in parentheses are printed by the same runs. The
calibrated codes are 21, 23 and 20 at band 0 (tt, slow, fast) and 12 at band 7, and fail
stayed low in every run. The xco bench also gives the reading without the band bank and the
fixed capacitance (xco_ref against the BFO at band 7): 26.6%. Phase noise, model agreement,
the logic bench and the flow rows are not measured yet (see signoff/pending).

The band rows are the hardest ones of the specification, and they are met at all three
corners on the schematic. Between the corners the band moves by little: band 0 at the floor
code is 3.812 GHz at tt, 3.770 GHz at slow (-1.1%) and 3.840 GHz at fast (+0.7%), and band 7 is
4.207, 4.229 (+0.5%) and 4.175 GHz (-0.8%). The varactors of the fixed core-tank capacitance
were chosen to move against the MIM segments between the corners (design review R1); no run
without them was made. The narrowest margin
is band 0 at fast, 14 MHz below 3.9 GHz. The step grows at slow (71 MHz), where the MIM is
largest. These figures are not yet from the extracted core.

The calibrated swing sits within 25 mV of the target of about 585 mV at every corner. The mismatch run at band 7 (16 fixed-seed
samples at typical) spreads it from 569 to 597 mV.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, and is judged by it: only a
last line of SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because the rows
and parts that come later (the model, the logic bench and flow, the drawn core) stand in
signoff/pending, each with its reason.

| Command | What it does |
|---|---|
| `make run` | builds everything, then the whole-circuit calibration at typical, band 0 (`CORNER=`, `BAND=` change them); prints code, swing, frequency, cycles and power |
| `make test` | builds everything, runs the tests in tests/ and `signoff run` on every configuration in signoff/ |
| `make bench NAME=band CORNER=fast` | one bench at one corner |
| `make bad-inputs` | the whole circuit with bad inputs (below) |

`make` sets up a Python virtual environment in build/ from requirements.txt. ngspice 45,
Icarus Verilog 13, signoff and the SKY130 PDK under $PDK_ROOT are taken from the machine.
.ci/run installs the rest with apt and calls `make test`.

One calib run (typical, band 0) took 368 s of user CPU time, measured with /usr/bin/time on
the deck of that run (2026-12-20, on a loaded 8-core machine). That is over the 3 minutes that
the plan allowed a calib run. The whole `signoff run` above took 31 minutes of wall time
and 210 minutes of user CPU time with `-j 8`; 22 of its runs are calib runs.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| ibias | input | 20 uA reference current into the macro |
| vref | input | swing target, vdd + 0.24 V for 585 mV of differential peak swing |
| clk | input | 100 MHz calibration clock |
| rst_n | input | asynchronous reset, active low |
| en | input | enable; the tail turns on at once, and en low clears the search at once |
| band2, band1, band0 | input | static band select, 0 is the lowest band |
| lo_p, lo_n | output | buffer tank, the LO to the mixer |
| code4 .. code0 | output | calibrated tail code |
| done | output | search finished, one cycle after the code settles |
| fail | output | target not reached at code 31, or already passed at code 0 |

## Blocks

| Block | File | Contents |
|---|---|---|
| bfo_core | cells/bfo_core.spice | bfo_pair, tail_dac and band_bank |
| bfo_pair | cells/bfo_pair.spice | core and buffer pairs, 48 um at 0.15 um each |
| tail_dac | cells/tail_dac.spice | 21-unit floor switched by osc_en, 5 binary bits of 1 unit (67 uA in all) steered between the tail and vdd, a core and a buffer output |
| band_bank | cells/band_bank.spice | seven graded MIM segments with NMOS switches biased at vdd/2 when off, and the fixed core-tank capacitance (accumulation varactors beside a MIM) |
| peak_det | cells/peak_det.spice | two followers into one hold capacitor, a matched replica on vref |
| strongarm | cells/strongarm.spice | StrongARM latch with a NAND output latch, fired only while cmp_en is high |
| load_cs | cells/load_cs.spice | AC-coupled common-source pair, estimated in the cell at 205 fF and about 740 Ohm a side at 4 GHz |
| lo_analog | cells/lo_analog.spice | the analog blocks and the inductor model |
| lo_cal | rtl/lo_cal.sv, cells/lo_cal.spice | the logic, and its d_cosim wrapper with pin drivers |
| bfo_lo | cells/bfo_lo.spice | the macro: lo_analog and lo_cal |
| xco_ref | cells/xco_ref.spice | cross-coupled oscillator for the comparison row |
| coupled_inductor | models/coupled_inductor.spice | lumped windings with centre taps, Q = 10 at 4 GHz, winding capacitance |

Devices are sized from the gm/ID tables that sizing/gmid.py builds in build/gmid from ngspice
sweeps of nfet_01v8 and pfet_01v8 at the three corners.

The inductor model couples the two halves of each winding (k = 0.5, assumed). With
uncoupled halves the common-mode resonance at the buffer tap fell near 6.5 GHz, close to
2 f0, and the second harmonic on lo_p and lo_n made the detector read the swing about a
quarter low, so the calib runs at typical of 2026-12-20 settled at 767 mV (see the
note on the inductor's common mode in doc/notes). A real inductor whose halves couple less than this will
calibrate to a larger swing.

## Bad inputs

Each case is one `signoff sim signoff/bfo_lo.toml calib --corner tt --samples 0` run of
2026-12-20 at band 7 (band 0 for the last), with the `--at` values of the table; `make
bad-inputs` repeats them.

| Case | Run | Ends with |
|---|---|---|
| vref tied low (vdd - 1.0 V) | `--at vref_offset=-1.0` | done 1, fail 1, code 0 after 32 cycles |
| en dropped at 150 ns, mid-search | `--at en_drop=150e-9 --at tlim=300e-9` | done 0, code 0, tail 45 nA, no swing; the load stage alone draws 4.2 mW |
| ibias absent (pin open) | `--at ibias_dc=0 --at ibias_r=1e12` | done 1, fail 1, code 31 after 37 cycles, no oscillation |
| no start-up imbalance (band 0) | `--at kick=0` | starts anyway: code 21, 586 mV, the same as with the 1 mV imbalance |

The detector reads no swing without ibias, so the search climbs to code 31, confirms the miss
and raises fail within the cycle budget. Nothing waits on a signal that may never come.

## Design notes

doc/design_review.rst keeps the review of the plan, and doc/notes/ a short note on each design
failure met on the way, with its cause and fix.
