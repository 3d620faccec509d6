# bfo_lo datasheet

bfo_lo is the 4 GHz local oscillator macro of our SKY130 transceiver. It is a buffer-feedback
oscillator: an NMOS cross-coupled pair on the core winding (2 nH) drives an NMOS buffer pair on
the buffer winding (4 nH), and the two windings couple with k = 0.4. The mixer hangs on the
buffer tank, so its input capacitance stays off the core tank. A static 3-bit band pin picks
one of eight bands of a graded MIM bank across 3.9 to 4.1 GHz. After enable, a
successive-approximation search clocked at 100 MHz sets the 5-bit tail code to the lowest
current whose swing reaches the target that vref sets, and then joins the tail's gate line to
a 2 MOhm, 7.2 pF filter. A copy of the reference diode at six times its current drives the
gate line and keeps the filter capacitor at its level until the join.

Every figure below comes from the clean-clone CI run of 2026-12-22 on commit 78d6397 (.ci/run
with an empty HOME, `signoff run` of both configurations: bfo_lo ended in SIGNOFF PASS and
bfo_core in SIGNOFF OPEN on its one pending tool item), unless it names another run.
"Extracted" means the drawn bfo_core extracted by Magic (capacitance only), with the
capacitance that Magic counts inside the kit's own varactor cells (about 41 fF a side, which
the kit's varactor model already holds) taken out, and the load stage, detector and comparator
as schematics. Magic's extraction of the macro as it comes, with that capacitance left in, puts
every band lower: by 50 MHz at band 0 and 62 MHz at band 7 in core bench runs at typical
(2026-12-21, before the fixed MIM grew to 8.1 um; the design note "Varactor cells counted
twice in the extraction"), more than band 7's 37 MHz margin at fast. "Schematic" means no
drawn block; "model" means the real-number model fitted at the same corner.

## Block diagram

```
                 vdd (centre taps)               vdd
        L1 core 2 nH  <--- k = 0.4 --->  L2 buffer 4 nH
  x1,x2 |                                 | y1,y2 = lo_p,lo_n ---> mixer (load_cs stands in)
   +----+------+-----------+          +---+------------------------> peak_det --hold--+
   | core pair | band_bank |          | buffer pair |                  rep <-- vref    |
   +----+------+-----------+          +-----+-------+                        strongarm --+
     tail_c <---------- tail_dac ----------> tail_b                               | cmp
                   ^ ibias, code[4:0], osc_en, done                                v
   lo_cal (SystemVerilog): enable, synchronisers, search, band decoder <-- clk, rst_n, en, band[2:0]
        --> code[4:0], therm[6:0], osc_en, det_rst, cmp_en, done, fail
```

The inductor is outside the macro: x1, x2, y1 and y2 leave bfo_core on met5 at its top edge,
and the centre taps go to vdd.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| ibias | input | 20 uA reference current into the macro, 16 to 24 uA |
| vref | input | swing target, vdd + 0.24 V, within 40 mV |
| clk | input | 100 MHz calibration clock |
| rst_n | input | asynchronous reset, active low |
| en | input | enable; the tail turns on at once, and en low clears the search at once |
| band2, band1, band0 | input | static band select, 0 is the lowest band |
| lo_p, lo_n | output | buffer tank, the LO to the mixer |
| code4 .. code0 | output | calibrated tail code |
| done | output | search finished, one cycle after the code settles |
| fail | output | target not reached at code 31, or already passed at code 0 |
| x1, x2, y1, y2 | inductor | core and buffer winding ends (bfo_core's met5 ports) |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| ibias | 20 uA from a current source, 16 to 24 uA (below); it also biases the detector |
| vref | vdd + 0.24 V within 40 mV for the code range, less for the swing window with mismatch (integration notes), tracking vdd, through up to 1 kOhm |
| clk | 100 MHz or slower, 100 ps edges through 50 Ohm in our benches |
| Load on lo_p, lo_n | a mixer input of about 205 fF and 740 Ohm a side at 4 GHz (load_cs) |
| Inductor | L1 2 nH, L2 4 nH differential, k = 0.4, Q = 10 at 4 GHz, 20 fF a terminal, 10 fF between windings, khalf of at least 0.225 (below) |

## Operation

rst_n clears the logic. With en high the tail turns on at its floor current (14 units of
100 uA, about 1.4 mA) and the oscillator starts in the lower mode within a few nanoseconds. en
is synchronised to clk; two edges later the search begins. Each of five trials sets a code,
resets the detector, waits for the oscillator and the detector, fires the comparator once and
keeps or drops the bit; a result of 31 is confirmed by a sixth trial. The first trial takes
eleven cycles, so that the enable step on the DAC's gate line has settled, and each later trial
six: the detector is reset in its first cycle and gets four more before the comparator fires.
done rises one cycle after the final code, 39 clk cycles after en (45 with the sixth trial),
and the gate-line filter joins the tail's gate line. The filter capacitor has been held at the
gate line's level since power-up, so the searched current holds through the join in the first
calibration after power-up too. fail
is raised with done when code 31 is still below target (no ibias, or a tank too lossy) or when
code 0 already passes (vref missing or low). A change of band restarts the search; en low
clears it at once and turns the tail off.

## Electrical characteristics

| Parameter | Condition | tt | slow | fast | From |
|---|---|---|---|---|---|
| Band 0, highest frequency (GHz) | at most 3.9 | 3.883 | 3.892 | 3.859 | extracted |
| Band 7, lowest frequency (GHz) | at least 4.1 | 4.201 | 4.258 | 4.137 | extracted |
| Largest step between adjacent bands (MHz) | at most 80 | 55.3 | 67.7 | 46.4 | extracted |
| Calibrated frequency, band 0 / 7 (GHz) | | 3.856 / 4.230 | 3.849 / 4.294 | 3.852 / 4.156 | extracted |
| Calibrated differential peak swing, band 0 / 7 (mV) | 480 to 720 | 607 / 610 | 607 / 600 | 639 / 609 | extracted |
| Calibrated code, band 0 / 7 | | 14 / 8 | 16 / 8 | 13 / 7 | extracted |
| Swing over 16 mismatch samples, band 7 (mV) | 480 to 720 | 578 to 617 | | | extracted |
| Frequency over the same samples, band 7 (GHz) | | 4.215 to 4.237 | | | extracted |
| Band bank capacitance sigma a side, 16 samples, band 7 (fF) | at most 20 | 5.3 | | | extracted |
| Search cycles, enable to done, band 0 / 7 | at most 48 | 39 / 39 | 39 / 39 | 39 / 39 | extracted |
| Worst trial still unsettled when the comparator fires, band 0 / 7 (%) | at most 5 | 1.39 / 1.60 | 2.42 / 3.32 | 0.82 / 0.89 | extracted |
| First calibration after power-up, band 7: swing 5 to 100 ns after done (mV) | 480 to 720 | 608 to 611 | 565 to 569 | 607 to 611 | extracted |
| Same run: tail current after done over the searched one | 0.95 to 1.05 | 1.022 | 1.008 | 1.012 | extracted |
| Same run: worst trial still unsettled (%) | at most 5 | 1.20 | 1.84 | 0.72 | extracted |
| Power after calibration, band 0 / 7 (mW) | at most 20 at tt | 16.3 / 16.6 | 14.5 / 14.7 | 18.7 / 18.7 | extracted |
| Start-up to 90% of the settled swing, band 0 / 7 (ns) | at most 50 | 4.0 / 3.0 | 3.9 / 2.9 | 3.7 / 3.5 | extracted |
| Start-up mode, buffer against core phase, band 0 / 7 (deg) | at most 90 | 10.8 / 7.6 | 11.1 / 7.2 | 10.6 / 8.2 | extracted |
| Phase noise at 1 MHz, worse band (dBc/Hz) | at most -106 | -112.4 | -110.9 | -113.5 | model and .noise, estimate |
| FoM at 1 MHz, worse band (dBc/Hz) | | -172.9 | -172.0 | -173.3 | model and .noise, estimate |
| Tail-noise FM term at 1 MHz, worse band (dBc/Hz) | at most -112 | -115.3 | -112.8 | -117.3 | extracted core, tail_dac noise on the schematic |
| Model against transistors, calibrated swing at band 7 (%) | at most 10 | 1.8 | 5.5 | 1.8 | model and extracted |
| XCO advantage (%) | at least 4 (stretch 10) | +42.0 | | | schematic |
| Largest device voltage at code 31 (V) | at most 1.98 | 1.84 | 1.75 | 1.93 | extracted |
| Swing at the floor code, band 7 (mV) | at most 490 | 369 | 360 | 386 | extracted |
| Detector hold gain, sine input | at least 0.85 | 0.898 | 0.908 | 0.882 | schematic |
| Detector dVgs (mV) | 34 to 74 | 54.2 | 50.9 | 58.1 | schematic |
| Detector settling after a reset (ns) | at most 20 | 19.4 | 19.6 | 18.7 | schematic |
| Comparator trip error (mV) | at most 4.5 | 0.12 | 0.12 | 0.37 | schematic |
| Comparator decision time (ns) | at most 1 | 0.50 | 0.60 | 0.43 | schematic |

The corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, -20 C, high R and C) and fast (ff, 1.9 V,
85 C, low R and C). Power is a row at typical only; the slow and fast figures are printed by the
same runs. The mismatch samples calibrated at codes 7 to 9. The logic passed its Icarus bench
(0 failures) and reset test (0 unknown bits), and the stock OpenROAD flow on sky130hd routed it
with no violation and a worst slack of +0.156 ns (hold, over its slow and fast corners, 5%
derate).

Notes on the table:
- Band edges are the lowest band's highest frequency (floor or full-scale code) and the highest
  band's lowest, so that eight codes cover 3.9 to 4.1 GHz only if the first is at most 3.9 GHz
  and the second at least 4.1 GHz; the step is the largest between adjacent codes. They are of
  the extraction defined above: left with the varactor cells' own capacitance, band 7 would
  read about 62 MHz lower, under 4.1 GHz at fast.
- The mismatch spread is 16 fixed-seed samples of the whole circuit at typical, band 7, with
  every varactor array written so that its mismatch averages over its units. The bank's own
  sigma is from 16 samples of band_bank alone at 4 GHz.
- Power is measured after calibration, over the last 20 ns of the calib run, and includes the
  load stage (about 4 mW).
- Start-up is measured at the floor code from the en pin with a 1 mV tank imbalance; the mode
  figure is the phase between the buffer and the core tank, near 0 in the wanted lower mode.
- The power-up rows are one whole-circuit run at each corner from a 20 ns ramp of vdd, ibias
  and vref with every node at 0 V, en 100 ns after the ramp; the tail current is the
  centre-tap current from 5 to 100 ns after done over that of the last cycle before done.
- The phase noise is an estimate from .noise, since ngspice has no periodic noise analysis
  (below). FoM is L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), with P the macro's supply
  power at the calibrated code, load stage included.
- The XCO advantage compares the highest frequency of each topology at typical on the
  schematic, both at the same tail current (about 2.0 mA) with the same load, detector, wire
  loads and DAC. One side is the BFO without bank or varactor, eight fingers a device, with the
  least fixed MIM that keeps its lower mode over the last 20 ns of an 80 ns run (36 fF); the
  other a cross-coupled oscillator built from the same two windings in series aiding, fed
  through poly at their junction, one 3.7 um finger a side. The BFO as designed runs below that
  oscillator at band 7, because its bank places the band (README).

## Curves

Each plot is made by doc/plots.py from the run folders of the run named above.

![Frequency against band code](band_frequency.png)

The eight codes at the floor and full-scale tail codes. Band 0 stays under 3.9 GHz and band 7
over 4.1 GHz at every code; between the two tail codes the pushing moves a band by 50 to 100 MHz.

![Swing against tail code](swing_code.png)

The settled swing at band 7 from the model bench's transistor runs, with the model's line
through them. The search lands on the first code above the target that vref sets.

![Start-up](startup.png)

![Calibration sequence](calibration.png)

The search at typical, band 7: the code under test, the detector's hold with its reset before
each trial, and the swing's envelope. done rises 39 cycles after en.

![Phase-noise estimate](phase_noise.png)

At typical, band 7, the tail's FM term dominates below about 1 MHz, where the two terms
are within half a decibel of each other, and the Leeson term above it.

## Phase-noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
bench builds a Leeson estimate at the LO port (lo_p - lo_n). At every corner it runs the analog
part at four tail codes of band 7 and one of band 0, fits the model, and runs the model's
search with lo_cal to find the calibrated code of bands 0 and 7. Every term is referred to that
port and to one resistance, the peak resistance R_p of the passive tank there (pairs off, load
stage on):

- the loaded Q and R_p from an AC run of the passive tank, Q from its -3 dB width;
- the signal power A^2 / (2 R_p) from the model's calibrated swing A;
- the noise factor F, the port's noise current over 4kT/R_p. .noise of the core at its
  calibrated bias gives the port noise over the part that the windings' loss makes, and two
  .noise runs of the passive tank, with that loss noisy and silent, give that part's current at
  the port;
- the tail-noise FM term, 10 log(K^2 S_i / (2 fm^2)), from .noise of tail_dac at that code with
  the filter joined and the model's pushing K.

Far from the carrier the Leeson term then depends only on the port's noise current, the swing
and the tank capacitance, whichever resistance is taken. The windings' noise is referred to
the port through the passive tank, because at the DC bias the pairs' full small-signal gm
leaves the port with a net negative conductance and no resonance. Referred through the biased
pairs instead, the Leeson term read 6.5 to 8.5 dB higher in a check of 2026-12-21 that is not
part of the bench (the phase noise then -106.9 dBc/Hz at slow, band 7, on the design before
the DAC grew). Neither referral is exact, because in oscillation the buffer pair carries
core-side noise to the port at an effective gm below its bias value; a transient-noise check
has not been run.

L(fm) = 10 log(2 F k T / P_sig (1 + (f0 / (2 Q_L fm))^2)) has no flicker corner of its own. The
tail's flicker noise reaches the phase through the FM term. The worse of bands 0 and 7 is
printed. In the CI run named above:

| Figure | tt | slow | fast |
|---|---|---|---|
| Calibrated code, band 0 / 7 (model) | 14 / 8 | 16 / 8 | 12 / 8 |
| Peak resistance R_p of the passive tank at the port, band 0 / 7 (Ohm) | 279 / 352 | 265 / 350 | 295 / 360 |
| Loaded Q, band 0 / 7 | 6.86 / 7.38 | 6.54 / 7.20 | 7.28 / 7.76 |
| Noise factor F, band 0 / 7 | 2.22 / 2.24 | 2.18 / 2.19 | 2.25 / 2.31 |
| Signal power A^2 / (2 R_p), band 0 / 7 (mW) | 0.656 / 0.509 | 0.683 / 0.512 | 0.628 / 0.534 |
| Leeson term at 1 MHz, band 0 / 7 (dBc/Hz) | -116.5 / -115.2 | -117.1 / -115.7 | -116.0 / -115.1 |
| Tail FM term at 1 MHz, band 0 / 7 (dBc/Hz) | -120.9 / -115.6 | -118.0 / -112.6 | -123.8 / -118.7 |
| Phase noise at 1 MHz, band 0 / 7 (dBc/Hz) | -115.1 / -112.4 | -114.5 / -110.9 | -115.4 / -113.5 |
| FoM, band 0 / 7 (dBc/Hz) | -174.7 / -172.9 | -174.5 / -172.0 | -174.4 / -173.3 |

Band 7 is the worse band at every corner, with 4.9 dB of margin at slow. Before the noise
factor, the signal power and the loaded Q were referred to one port and one resistance (review
finding T3), the estimate took the model's fitted transresistance r_top as that resistance and
gave -109.2, -108.6 and -109.6 dBc/Hz (clean-clone CI run on da8b32b, on the design before the
tail DAC grew). The planted fault that leaves the gate-line filter bypassed after done gave
-93.9 dBc/Hz at typical and -91.2 at slow.

## The model

model/bfo_lo.sv is a real-number model of the macro that runs in Icarus with rtl/lo_cal.sv
itself driving it. It states:

| Part | Equation | Fitted from |
|---|---|---|
| tail DAC | I = i_floor + i_lsb code (osc_en high) | centre-tap current of the core runs |
| tank | f = f_top / sqrt(1 + c_ratio n) (1 + p1 dI + p2 dI^2), n the bank segments on | frequency of the band 7 runs (pushing) and the band 0 run (c_ratio) |
| pairs | A = 4/pi R(n) (I - i_loss), R(n) = r_top (f_n / f_top)^r_exponent | swing of the band 7 runs, and the band 0 run for r_exponent |
| detector | hold = vdd + gain A/2 - vgs_hold, rep = vref - vgs_rep | hold and rep of the two band 7 runs nearest the trip |
| comparator | cmp = hold - rep + offset > 0, t_decide after the clk edge | a strongarm run with a slow ramp of hold |

The model's defaults are its fit at typical on an earlier design (before the tail DAC's unit
grew and the bank was re-tuned); the model bench fits every parameter again at each corner,
runs one calibration of the model at band 7, and compares its calibrated swing with a
whole-circuit calibration on transistors at band 7 in the same bench, made from a supply ramp
with no operating point (the power-up run of the electrical table):

| Figure | tt | slow | fast |
|---|---|---|---|
| Transistors: calibrated code and swing (mV) | 8, 609.9 | 7, 566.7 | 7, 609.6 |
| Model: calibrated code and swing (mV) | 8, 598.8 | 8, 598.2 | 8, 620.4 |
| Swing error (%) | 1.8 | 5.5 | 1.8 |
| Tank resistance r_top at band 7 (Ohm) | 195.4 | 218.0 | 184.5 |
| Detector gain in the macro | 0.973 | 0.998 | 0.930 |
| Comparator offset (mV) | -0.10 | -0.11 | -0.10 |

At typical the model's search ends at the transistors' code; at slow and fast it ends at
code 8, where the power-up run on transistors ended at 7. At slow both codes lie close to the
trip: from an operating point the calib bench's run ended at code 8 there (600 mV). The error
is therefore largest at slow (31 mV, about one code's step of swing); at fast the model's
swing at code 8 is 11 mV above the transistors' at code 7. The detector
gain in the macro is near 1 rather than the 0.9 of a pure sine, because the single-ended peak
also carries the buffer tap's common mode at twice the frequency.

The envelope and detector time constants are not fitted; the search reads the detector 40 ns
after each reset ends, by when the model's hold is within about 5 uV of its settled level. On
transistors hold is then still up to about 2 mV short at ibias 20 uA (the calib bench's
trial_missing_mv, 0.7 to 2.0 mV in the CI run), so a trial that close to the trip can go
either way there.

## The inductor's requirement

The detector takes the larger single-ended peak of lo_p and lo_n, so it also sees the common
mode of the buffer tap at twice the oscillation frequency, which depends on how strongly the
two halves of the buffer winding couple (khalf). Our lumped model assumes khalf = 0.5. The runs
of `make khalf` of 2026-12-21 (README) show the calibrated swing in its window at every band
for khalf of 0.225 or more, and leaving it at band 7 below (739 mV at 0.2). The buffer winding
must therefore have khalf of at least 0.225, that is, a common-mode inductance from each end to
the centre tap, L2/2 (1 - khalf)/(1 + khalf), of at most 1.27 nH. A symmetric centre-tapped
spiral normally meets this. Only Q = 10 at 4 GHz has been simulated. With it the floor stays
below the target (band 7 floor 369 mV at typical against the 490 mV limit) and the full scale
above it (band 0 at slow calibrates at code 16 of 31 with ibias 20 uA, and at 26 with ibias
16 uA and vref 40 mV high); a lower Q needs more tail current and leaves less of the code
range.

## Crossings

At the crossings of the ranges (slow transistors with nominal or fast passives, and the
reverse, at both temperature ends; the runs of `make crossings` of 2026-12-21, README, made
before the tail DAC's unit grew and the bank was re-tuned, and not made again), the
detector, comparator and start-up rows hold everywhere. The band does not: band 0 at the floor
code moves by 387 MHz between ff transistors with high R and C and ss with low R and C, more
than eight codes of 80 MHz can cover beyond 3.9 to 4.1 GHz, and the band rows miss at five of
six crossings (by up to 206 MHz). Where the band sits high, band 7 calibrates at low codes
where the pushing is largest, and the tail FM term misses -112 dBc/Hz at two crossings (-111.3
and -109.7 dBc/Hz). Both are listed in signoff/pending. The fine-tuning varactor of later work
is their mend.

## Integration notes

- vref sets the target: each millivolt of vref against vdd moves the calibrated swing by about
  2/gain = 2.1 mV (the model bench's fit at typical). The range of 40 mV either side of
  vdd + 0.24 V was run at nominal devices only (next note). With mismatch, which spread the
  swing of the 16 samples at typical, band 7 from 32 mV below to 7 mV above nominal, a vref
  near either end of that range can put the swing outside 480 to 720 mV, above 720 mV near its
  top. vref must track vdd; a fixed vref moves the target by the same 2/gain per millivolt of
  supply.
- en must rise, or rst_n be released with en high, only once vdd, ibias and vref have
  settled; tying en to vdd is not supported. The power-up rows raise en 100 ns after a 20 ns
  ramp of all three.
- ibias must be present before en. Without it the detector reads no swing, the search climbs
  to code 31, confirms the miss and raises fail after 45 cycles (bad-input runs of
  2026-12-22, README).
- ibias may be 16 to 24 uA and vref 40 mV either side of vdd + 0.24 V for the code range:
  every combination of the two at the three corners and both band ends calibrated with five
  codes to spare and no fail (`make reference-range` of 2026-12-22 on the design of the CI
  run, README). The swing follows vref by about 2 mV a millivolt, so a high vref at fast puts
  it at 697 to 722 mV, above the window at band 0 with 24 uA. Because the detector's sinks
  mirror ibias, a low ibias slows hold: at slow, band 7, with 16 uA the worst trial fires with
  5.0% of its step (2.7 mV of hold at most in the sweep) still to come. With 24 uA at fast the
  macro draws up to 20.9 mW.
- clk may be slower than 100 MHz. A faster clock shortens the 40 ns that the detector gets to
  settle after each reset.
- fail high with done means the target was not met: code 31 below target (ibias missing, a
  tank far lossier than Q = 10) or code 0 above it (vref missing or low). The code is then 31 or
  0 and should not be trusted.
- band is synchronised bit by bit. Change it with en low, or accept that a change of several
  bits close to a clk edge can pass through another band for one cycle and restart the search
  once more.
- After done the tail rises by about 1.5% as the filter joins (the tail bench), which raises
  the swing by about 10 mV over the searched value (8 to 19 mV in the power-up runs, README)
  and then drifts by a few millivolts as the filter settles.
- The macro draws about 16.5 mW at typical after calibration, including the load stage.

## Limits not met

| Row | Limit | Best figure | Status |
|---|---|---|---|
| band rows at the crossings | as at the corners | band 0 up to 206 MHz over 3.9 GHz, band 7 down to 65 MHz under 4.1 GHz | fine-tuning varactor |
| tail_fm at the crossings | at most -112 dBc/Hz | -109.7 dBc/Hz at ss, low R and C, 1.7 V, -20 C | fine-tuning varactor |
| Calibrated swing at the edges of the ibias and vref tolerance | 480 to 720 mV | 722.3 mV at fast, band 0, ibias 24 uA, vref 40 mV high | the vref tolerance is wider than the window leaves (review finding U3) |
| Worst trial unsettled at the edges of the ibias tolerance | at most 5% | 5.0% at slow, band 7, ibias 16 uA, vref 40 mV low | open; the rows judge it at 20 uA |

## Layout

![bfo_core layout](bfo_core_layout.png)

bfo_core is 76.3 by 313 um: the pairs next to the inductor at the top, the band bank under them
and the tail DAC with its filter at the bottom. It passes LVS in signoff; its DRC is clean in
KLayout's deck, and Magic's licon.16 marks every varactor gate, as it does on the kit's own
generated varactor (README).
