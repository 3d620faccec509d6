Design review
=============

The plan of bfo_lo was reviewed before any circuit was designed. The reviewers worked concrete
cases through the plan by hand (headroom, range, start-up and stability at the worst corner with
real loads, the logic's sequences, the run time of the longest bench) and reported only faults
that they could show. The plan was fixed before design started. A second reading of the plan
and the specification later added the cases listed as S1 onwards. The first landing on
transistors was then reviewed in the same way (D1 to D5), and so was the revised plan that
answered it (P1 to P5). The drawn core, the model and the datasheet were reviewed next (T1 to
T6), and so was the plan for the fine tune, the trim and the band search (Q1 to Q5), whose
rows name the tests that the work on those modes must add. The repairs of T1 to T6 were then
reviewed (U1 to U6); most of those findings are still open and stand in signoff/pending.

The table keeps each finding, how bad it was, what was done, and the test or run of this project
that covers it. Rows named in the "Covered by" column are rows of ``signoff run
signoff/bfo_lo.toml`` unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the edge term of the MIM corner, the segments move +15% and -14% between the
       corners, and the drain junctions and gate capacitance move the same way. Band 0 at
       fast and band 7 at slow then miss 3.9 and 4.1 GHz, and the step at slow exceeds 80 MHz.
     - Serious
     - The fixed core-tank capacitance is an array of narrow accumulation varactors
       (cap_var_lvt, 1 x 0.18 um units, -12% at ss and +13% at ff) beside a differential
       MIM, so the tank outside the segments moves against the MIM. The segments were
       re-graded for about 58 MHz steps at typical.
     - Rows band_low, band_high and band_step at all three corners on the extracted core,
       and core_band_margin of the core's own configuration; the crossing runs (make
       crossings) in the README.
   * - R2
     - The swing window does not close across the band and the fast corner: the floor lets
       code 0 pass at band 7, fast, and offsets refer through a follower gain of 0.8.
     - Serious
     - Floor and range were set from simulation (21 units of floor, 31 of range); followers and
       replica have their body on the source; the comparator input pair is sized for 5 mV
       sigma or less.
     - Rows swing and swing_typical at bands 0 and 7 at every corner; row swing_mismatch at
       band 7; detector bench rows for hold gain and dVgs at -20 and 85 C (slow and fast).
   * - R3
     - Off band switches biased at vdd put 2.2 to 2.6 V across their gate oxide.
     - Serious
     - Off switches have source and drain held at vdd/2 through poly; the varactor wells sit
       at vdd/2 as well.
     - Project row oxide_stress: the largest gate-source, gate-drain, drain-source and varactor
       gate-well voltage in bfo_core at tail code 31, every band, every corner, at most 1.98 V.
   * - R4
     - With osc_en behind the synchroniser the 50 ns start-up is missed from the pin, and a late
       start makes the first trial read low.
     - Serious
     - osc_en = en and rst_n, asynchronously; the tail mirror stays biased and the DAC switches
       at the unit drains.
     - Row startup_time from the en pin with lo_cal in the loop, bands 0 and 7, every corner;
       the calib bench prints how much of the first trial's detector step is still missing at
       the first comparator firing (first_fire_unsettled_pct).
   * - R5
     - The frequency window of the start-up bench cannot tell the modes apart, and a reversed L2
       can oscillate near the lower mode's frequency.
     - Serious
     - The mode is judged by the settled phase between the buffer and core tanks. A tank
       that does not start is judged by the phase of its ring-down, which by then shows the
       mode that the loop favours.
     - Row startup_mode; the planted fault reverse_l2 must fail it. With L2 reversed the
       floor code does not start the oscillator at all, and the ring-down sits near 135
       degrees.
   * - R6
     - The cross-coupled comparison was undefined, and one reading fails the 4% row.
     - Serious
     - xco_ref is the BFO rewired: both windings in series aiding, fed at their junction, one
       pair as wide as the BFO's four devices, the same tail DAC, bank, load and detector.
     - Row xco_advantage at typical; the bench also prints the bank-less reading
       (advantage_nobank_pct), which the datasheet states beside it.
   * - R7
     - A band change after done leaves a stale code.
     - Minor
     - A change of the synchronised band restarts the search and drops done.
     - tests/test_lo_cal.py (band change after done and mid-search); the logic bench of the
       later work.
   * - R8
     - A missing vref is reported as success.
     - Minor
     - A pass at code 0 sets fail.
     - The whole-circuit run with vref tied low (README); tests/test_lo_cal.py with the
       comparator always passing.
   * - R9
     - A reset with en held high may hang the search.
     - Minor
     - rst_n resets the synchronisers; en low aborts; a new rising edge restarts.
     - tests/test_lo_cal.py (rst_n pulsed mid-search, en dropped for one cycle); the logic bench
       of the later work.
   * - R10
     - "2 mV a cycle" of droop was ambiguous.
     - Minor
     - The budget is 2 mV an oscillation period (250 ps).
     - Detector bench figure droop_mv, held by a project row.
   * - R11
     - Unequal comparator input impedances turn kickback into a differential error that biases
       every decision.
     - Serious
     - The replica is a matched copy of the detector path (hold capacitor, sink, reset device);
       the comparator fires only during the search.
     - Detector bench: trip point with the real 100 MHz clock against hold minus replica with
       the clock stopped, within 4.5 mV at every corner (project row detector_trip).
   * - R12
     - A symmetric whole-circuit run need not start.
     - Minor
     - Every bench that starts the oscillator couples an edge into lo_p through 1 fF, about
       1 mV across the buffer tank.
     - The calib run at typical with and without the imbalance (README).
   * - S1
     - A good part at band 7, fast, could report fail if its floor swing came close to the
       target: code 0 would pass once the detector errors lower the trip point.
     - Serious
     - The floor was set from simulation so that it stays well below target at band 7, fast,
       while the code 0 rule still catches a missing vref.
     - Project row floor_below_target (band bench swing_floor_b7_mv at most 490 mV, every
       corner); every calib run prints fail.
   * - S2
     - An en low pulse between two clk edges turned the tail off but not the search, which
       then went on with a trial read during the dead time and ended at a wrong code.
     - Serious
     - en low now clears the en synchroniser and the search at once, and the clear is released
       through the synchroniser, so the search starts again from its first trial.
     - tests/test_lo_cal.py (en low for 6 ns between two clk edges mid-search); the logic bench
       of the later work.
   * - D1
     - The calibrated swing rests on the assumed coupling between the halves of each winding
       (khalf = 0.5): at band 7 the detector reads the single-ended peak, which carries the
       buffer tap's common mode at 2 f0, and the swing row fails below khalf of about 0.18.
     - Serious
     - The calib bench was run over khalf from 0.15 to 0.35 in steps of 0.025 and at 0.5 and
       0.7, at bands 0, 4 and 7 (make khalf). The README states the inductor's requirement
       that these runs show.
     - make khalf, outside CI; the README's table of every run, failures included.
   * - D2
     - Tail-current noise frequency-modulates the oscillator through its pushing, and .noise of
       the core cannot see it: about -109 dBc/Hz at 1 MHz from the diode's thermal noise alone.
     - Serious
     - The unit gates join a 2 MOhm and 7.2 pF filter once done is high. The filter capacitor
       is charged from the diode all the time, so the join moves the tail by about 1%, and
       both switches are 24 um because the join switch's channel noise is not filtered.
     - Tail bench at every corner: noise of tail_dac with one mirror device's noise on ibias,
       the pushing around the calibrated code, their FM term held by the project row tail_fm
       (at most -112 dBc/Hz), the step at the join and the swing three time constants later.
   * - D3
     - The cross-coupled comparison measured an inductance ratio (the BFO's bank hung on 8.26
       nH) and could not fail.
     - Serious
     - The xco bench now sets the BFO as designed (band 7, code 16) against a cross-coupled
       oscillator with no bank or fixed capacitance, its pair narrowed to one 6 um finger,
       the least that starts (make xco-width). The band-3 reading and the core on L1 without
       feedback are printed beside it.
     - Row xco_advantage at typical on the schematic. It is missed (about -3%) and stands in
       signoff/pending with its attempts.
   * - D4
     - CI took 46 minutes and failed on the xco bench's time-out.
     - Serious
     - KLU and device bypass in every transient bench, the logic's pin buffers dropped (the
       bridges stand for its output cells), a tail DAC with 47 fewer devices, enable 10 ns
       earlier in the calib and start-up runs, the xco bench split into five runs of one
       oscillator each, and the extracted core's fingers merged for simulation. The calib
       bench turned device bypass off again under T4.
     - make times, and the clean-clone CI time recorded in the README.
   * - D5
     - The first trial was read as firing with 21.6% of its acquisition step missing.
     - Minor
     - The figure itself was wrong: it took its end point after the firing and so counted the
       comparator's kickback step. Read before the deciding edge, the same waveform gives
       1.3%, so the first-wait count stayed at 7 (doc/notes).
     - Project row trial_settling (at most 5%, worst over every firing since T4) at both band
       ends and every corner.
   * - P1
     - A bank-less BFO could run in its upper mode and still score.
     - Serious
     - Only the cross-coupled oscillator is stripped; the BFO runs as designed, its mode held
       by the mode rows.
     - Rows xco_advantage, startup_mode and mode_full_scale.
   * - P2
     - A slow filter with a plain bypass freezes the enable kick into every trial.
     - Serious
     - The filter joins the unit gates only after done; during the search the gates hang on
       the diode alone.
     - Tail bench figures join_step_pct and swing_drift_mv; every calib run.
   * - P3
     - The work left could not fit 180 CPU-minutes.
     - Serious
     - As D4; the phase-noise estimate will have a bench of its own.
     - make times and the clean-clone CI time in the README.
   * - P4
     - A drawn core would void every calib run, which probed device currents inside it.
     - Serious
     - No bench probes a device inside the core. The tank current is read at the centre
       taps, which lo_analog brings out as a port. The merged extraction names inner nets as
       the schematic does, and they are labelled in the top cell. The layout fault is aimed at
       LVS.
     - Every bench of signoff/bfo_lo.toml on the extracted core; the fault pair_tie_across_tail
       of signoff/bfo_core.toml.
   * - P5
     - A core bench without the detector and the tank wiring would read the band 20 to 40 MHz
       high.
     - Serious
     - The core bench instantiates lo_analog around the extracted core, with the load stage,
       the detector followers and the tank wiring.
     - Row core_band_margin of signoff/bfo_core.toml at every corner.
   * - T1
     - The cross-coupled row compared the BFO at band 7, padded with about 1.3 pF a side of bank
       and fixed capacitance, with a cross-coupled oscillator stripped of all tuning capacitance,
       so -2.6% measured the padding; and a BFO stripped bare leaves its lower mode.
     - Serious
     - The xco bench compares the highest frequency of each topology at the same tail current:
       xco_ref fed through about 170 Ohm of poly at its winding junction so that its tank stays
       balanced, one 3.7 um finger a side, at code 31, where its compliance limits it to about
       2.0 mA; and the BFO without bank or varactor at code 3, which gives it the same current,
       eight fingers a device, with the least fixed MIM between x1 and x2 that keeps its lower
       mode over the last 20 ns of an 80 ns run (4.0 um, 34 fF). Both are sized by make
       xco-width. A run counts as started only if its swing holds over the window, and a BFO
       run with both modes present is refused by its period spread.
     - Row xco_advantage at typical on the schematic, with project rows xco_bfo_mode,
       xco_bfo_clean_mode and xco_tail_match; make xco-width and its tables in the README. The
       clean-clone CI run on bdeabdb gave +41.7% (7.167 against 5.057 GHz, tail currents 1.973
       and 1.995 mA).
   * - T2
     - cap_var_lvt with m=240 gave all 240 units of a side one mismatch draw, about 168 fF of
       sigma against about 11 fF for independent units, so the mismatch samples ran band 7 from
       3.954 to 4.432 GHz.
     - Serious
     - Each side is one instance at vm=240, whose mismatch averages over the units, beside 239
       copies in varactor_count that carry only the units' substrate terms and the unit count
       that LVS sums, with their mismatch off (at vm=1e-6 the kit made their gate capacitance
       negative and transients ran away). The merge writes the same pair for every varactor
       group and gives merged MIM groups mult; the filter MIM carries mult=4.
     - Project row bank_mismatch_sigma (16 samples, at most 20 fF a side); row swing_mismatch,
       whose samples print their frequency; tests/test_merge.py and tests/test_varactor_count.py.
   * - T3
     - The Leeson estimate took the signal power and the loaded Q from the model's r_top (209 Ohm
       at typical, band 7), the slope of swing against total tail current, while F stood on the
       windings' loss, so the estimate read 2 to 4 dB high.
     - Serious for the figure
     - F, the signal power and the loaded Q are referred to the LO port and to one resistance,
       the passive tank's peak resistance there (353 Ohm at typical, band 7). .noise of the core
       at its calibrated bias gives the port noise over the windings' share, and a .noise pair of
       the passive tank gives that share's current at the port.
     - Row phase_noise at every corner; tests/test_model_noise.py runs a single parallel RLC tank,
       from written spectra and in ngspice, against the textbook Leeson value at 200 and 400 Ohm,
       and fails on a factor of 2 in R.
   * - T4
     - Later trials fired with up to 6.2% of their acquisition step missing (slow, band 7),
       while the row judged only the first trial.
     - Serious
     - The dump pfet was too weak, so dumped units sat in triode and every code change kicked the
       gate line. It is now twelve fingers. Later trials reset the detector in their first cycle
       and wait four cycles after it; the first trial is eleven cycles. A search takes 39 cycles,
       45 with the sixth test. The figure reads hold over whole clk periods. The first
       clean-clone CI run after this found 13.6% at slow, band 7: the calib bench's device
       bypass had let the gate line wander, so the bench now runs with bypass off, and the
       detector's reset is 17.5 uA, so that hold comes out of every reset below its new level.
     - Project row trial_settling, the worst over every firing, at both band ends and every
       corner; row search_cycles; tests/test_measure.py (two trials in both orders, a clock
       ripple, a reset too late).
   * - T5
     - The extraction put 102 fF a side between the core-tank nodes and the varactor wells,
       0.42 fF a unit, where one unit extracted alone has 0.21 fF; any part that duplicates the
       kit model's own edge and device terms raises silicon above every band figure.
     - To be shown, then serious
     - Attributed by layer in Magic: 41 fF a side lie inside the kit's own varactor cells, which
       the model's device and gate-end terms hold, and 61 fF are our straps, strips and plane,
       which are real. layout/varactor_cells.py extracts the cells alone and the merge takes
       their share out; the fixed MIM went from 7.4 to 8.1 um to re-tune the band.
     - Rows band_low, band_high, band_step and core_band_margin at the three corners; the note on
       the attribution; tests/test_varactor_cells.py and tests/test_merge.py.
   * - T6
     - With ibias 20% low the search at slow, band 0, ended in fail at code 31; vref 40 mV high
       or ibias 10% low left one code of range.
     - Serious
     - The unit is 1.5 times larger (50 uA a side) and the floor 14 units, so the floor current
       is unchanged and full scale rises from 52 to 67.5 of the old units. The datasheet states
       ibias 16 to 24 uA and vref within 40 mV.
     - make reference-range (every combination of ibias 16 and 24 uA and vref 40 mV either way,
       three corners, bands 0 and 7), recorded in the README; project rows swing_reference and
       reference_fail on its worst case in CI.
   * - Q1
     - One varactor cannot give 5.5% down and 2.5% up within 450 MHz/V at every band and corner.
     - Serious
     - A switched trim of four codes carries the corner spread; the varactor only bridges a band
       step (2.5% each way, under 300 MHz/V).
     - Not built yet (fine tune and trim, listed in signoff/pending). Its band bench will run
       vtune in fine steps at bands 0 and 7 at every corner and print the reach each way and the
       largest local gain as project rows.
   * - Q2
     - At mid vtune the varactor follows the transistor corner (vt1 and vt2 move by 112 mV), so
       the locked band rows move by 37 to 45 MHz.
     - Serious
     - The varactor's bias tracks its threshold, or the bank is re-graded for the mid-vtune band
       with the step margin stated; the divider's input load counts in the band rows.
     - Not built yet (fine tune and trim). The locked band rows at the three corners with the
       varactor, trim and divider in, at mid vtune, and the crossing runs again.
   * - Q3
     - The varactor's own bias resistors add -104.7 dBc/Hz at 450 MHz/V, which breaks the
       phase-noise row.
     - Serious
     - The varactor network's bias noise through the local gain is held at -115 dBc/Hz or better
       and added to the estimate; the lower gain of Q1 helps.
     - Not built yet (fine tune and trim). .noise of the varactor network at its calibrated
       vtune, times the measured local gain, in the noise bench at every corner, with project
       rows for this term and for the vtune resistor's.
   * - Q4
     - A band search at enable takes 117 cycles against the 48-cycle row.
     - Serious
     - The band search runs on its own request (a rising edge of afc while enabled), followed by
       a new swing search, with its own budget of 140 cycles; enable still ends within 48.
     - Not built yet (band search, listed in signoff/pending). Row search_cycles in both modes,
       a project row for the band search's cycles, and a logic-bench case for the longest path.
   * - Q5
     - The rows of the two modes would push CI past 40 minutes and 250 CPU-minutes.
     - Serious
     - vtune ends on transistors at bands 0 and 7 only, the middle bands from the model; the band
       bench split so that each part stays under half of its time-out; lo_div powered only
       during a band search.
     - Not built yet. The clean-clone CI time and make times in the README, at each landing.
   * - U1
     - The xco rows were read in the enable transient: the BFO's tail was still falling in the
       60 to 80 ns window, and run to 300 ns it hopped to the upper mode.
     - Serious
     - Partly: the gate-line driver settles the DAC before the window, and the BFO now runs at
       code 4 with 4.1 um of MIM, which held the lower mode to 300 ns. xco_ref's frequency still
       drifts after the window; the settled start, the steadiness row and the long run are not
       built (signoff/pending).
     - Rows xco_tail_match, xco_bfo_mode and xco_bfo_clean_mode; the 300 ns runs of make
       xco-width, recorded in the README.
   * - U2
     - The varactor count copies stop a run when their node floats, and the xco bench passes
       only by the order of its runs.
     - Serious
     - Not mended (signoff/pending).
     - None yet; the test of band_bank floating through 1 TOhm is not written.
   * - U3
     - The stated vref tolerance of 40 mV either side does not fit the swing window with
       the corner spread, a code's step and the offsets.
     - Serious
     - Partly: the datasheet withdraws the claim that the offsets fit, and says the range was
       run at nominal devices only. The tolerance that fits, with its budget and mismatch
       samples at its ends, is not stated yet (signoff/pending).
     - make reference-range, recorded in the README (722.3 mV at fast, band 0, 24 uA, vref
       40 mV high); rows swing_reference and reference_fail.
   * - U4
     - Band 0 at slow sits within the mismatch spread of 3.9 GHz, so about one part in ten at
       slow cannot reach 3.9 GHz with the band pin.
     - Serious
     - Not mended; the trim of later work is meant to cover it (signoff/pending).
     - Rows band_low and core_band_margin at nominal devices only.
   * - U5
     - CI would not fit 120 minutes on a 2-core machine once the modes add their runs.
     - Serious
     - Not mended: no bench has been cut. On an idle machine CI took 110 to 120 CPU-minutes,
       on a loaded one 279 (signoff/pending).
     - The clean-clone CI time and make times, recorded in the README.
   * - U6
     - The phase-noise estimate leaves out the tail noise near twice the oscillation
       frequency, which an ISF estimate puts 1.5 dB above the bench at typical, band 7.
     - Minor
     - Not mended (signoff/pending).
     - Row phase_noise, without the 2 f0 term.
   * - Power-up
     - After power-up, done put the gate line on an uncharged filter capacitor, and the tail
       current vanished.
     - Serious
     - A six-times diode copy drives the line and precharges the capacitor.
     - Rows powerup_swing_low, powerup_swing_high, powerup_tail_hold, powerup_trial_settling.
