Design review
=============

The plan of bfo_lo was reviewed before any circuit was designed. The reviewers worked concrete
cases through the plan by hand (headroom, range, start-up and stability at the worst corner with
real loads, the logic's sequences, the run time of the longest bench) and reported only faults
that they could show. The plan was fixed before design started. A second reading of the plan
and the specification later added the cases listed as S1 onwards.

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
     - Rows band_low, band_high and band_step at all three corners, on the schematic until
       the core is drawn. The crossing run outside CI is still to be done (pending).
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
