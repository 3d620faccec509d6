# bfo_lo datasheet

bfo_lo is the 4 GHz local oscillator macro of our SKY130 transceiver. It is a buffer-feedback
oscillator: an NMOS cross-coupled pair on the core winding (2 nH) drives an NMOS buffer pair on
the buffer winding (4 nH), and the two windings couple with k = 0.4. The mixer hangs on the
buffer tank, so its input capacitance stays off the core tank. A static 3-bit band pin picks
one of eight bands of a graded MIM bank across 3.9 to 4.1 GHz. After enable, a
successive-approximation search clocked at 100 MHz sets the 5-bit tail code to the lowest
current whose swing reaches the target that vref sets, and then joins the tail's gate line to
a 2 MOhm, 7.2 pF filter.

Every figure below comes from the clean-clone CI run of 2026-12-21 on commit da8b32b (.ci/run
with an empty HOME, `signoff run` of both configurations, which ended in SIGNOFF OPEN on the
pending rows only), unless it names another run. "Extracted" means the drawn bfo_core's
extraction (capacitance only) with the load stage, detector and comparator as schematics;
"schematic" means no drawn block; "model" means the real-number model fitted at the same
corner.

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
| ibias | input | 20 uA reference current into the macro |
| vref | input | swing target, vdd + 0.24 V |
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
| ibias | 20 uA from a current source; it also biases the detector |
| vref | vdd + 0.24 V, tracking vdd, through up to 1 kOhm |
| clk | 100 MHz or slower, 100 ps edges through 50 Ohm in our benches |
| Load on lo_p, lo_n | a mixer input of about 205 fF and 740 Ohm a side at 4 GHz (load_cs) |
| Inductor | L1 2 nH, L2 4 nH differential, k = 0.4, Q = 10 at 4 GHz, 20 fF a terminal, 10 fF between windings, khalf of at least 0.225 (below) |

## Operation

rst_n clears the logic. With en high the tail turns on at its floor current (21 units, about
1.4 mA) and the oscillator starts in the lower mode within a few nanoseconds. en is
synchronised to clk; two edges later the search begins. Each of five trials sets a code, resets
the detector, waits for the oscillator and the detector, fires the comparator once and keeps
or drops the bit; a result of 31 is confirmed by a sixth trial. done rises one cycle after the
final code, 32 clk cycles after en, and the gate-line filter joins the tail's gate line. fail
is raised with done when code 31 is still below target (no ibias, or a tank too lossy) or when
code 0 already passes (vref missing or low). A change of band restarts the search; en low
clears it at once and turns the tail off.

## Electrical characteristics

| Parameter | Condition | tt | slow | fast | From |
|---|---|---|---|---|---|
| Band 0, highest frequency (GHz) | at most 3.9 | 3.881 | 3.879 | 3.869 | extracted |
| Band 7, lowest frequency (GHz) | at least 4.1 | 4.203 | 4.270 | 4.132 | extracted |
| Largest step between adjacent bands (MHz) | at most 80 | 58.1 | 71.0 | 46.9 | extracted |
| Calibrated frequency, band 0 / 7 (GHz) | | 3.860 / 4.234 | 3.859 / 4.306 | 3.848 / 4.155 | extracted |
| Calibrated differential peak swing, band 0 / 7 (mV) | 480 to 720 | 608 / 598 | 599 / 583 | 624 / 619 | extracted |
| Calibrated code, band 0 / 7 | | 23 / 13 | 25 / 12 | 21 / 13 | extracted |
| Swing over 16 mismatch samples, band 7 (mV) | 480 to 720 | 580 to 620 | | | extracted |
| Search cycles, enable to done, band 0 / 7 | at most 48 | 32 / 32 | 32 / 32 | 32 / 32 | extracted |
| Power after calibration, band 0 / 7 (mW) | at most 20 at tt | 13.7 / 13.8 | 12.1 / 12.3 | 15.6 / 15.7 | extracted |
| Start-up to 90% of the settled swing, band 0 / 7 (ns) | at most 50 | 3.2 / 2.7 | 3.7 / 2.7 | 2.9 / 2.9 | extracted |
| Start-up mode, buffer against core phase, band 0 / 7 (deg) | at most 90 | 10.7 / 7.5 | 11.0 / 7.1 | 10.6 / 8.2 | extracted |
| Phase noise at 1 MHz, worse band (dBc/Hz) | at most -106 | -109.2 | -108.6 | -109.6 | model and .noise, estimate |
| FoM at 1 MHz, worse band (dBc/Hz) | | -170.5 | -170.6 | -170.2 | model and .noise, estimate |
| Tail-noise FM term at 1 MHz, worse band (dBc/Hz) | at most -112 | -115.3 | -112.3 | -117.3 | extracted core, tail_dac noise on the schematic |
| Model against transistors, calibrated swing at band 7 (%) | at most 10 | 1.5 | 2.1 | 0.5 | model and extracted |
| XCO advantage (%) | at least 4 (stretch 10) | -2.6, not met | | | schematic |
| Largest device voltage at code 31 (V) | at most 1.98 | 1.83 | 1.74 | 1.92 | extracted |
| Swing at the floor code, band 7 (mV) | at most 490 | 347 | 345 | 358 | extracted |
| Detector hold gain, sine input | at least 0.85 | 0.898 | 0.909 | 0.882 | schematic |
| Detector dVgs (mV) | 34 to 74 | 54.1 | 50.8 | 58.0 | schematic |
| Comparator trip error (mV) | at most 4.5 | 0.12 | 0.12 | 0.37 | schematic |
| Comparator decision time (ns) | at most 1 | 0.50 | 0.60 | 0.43 | schematic |

The corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, -20 C, high R and C) and fast (ff, 1.9 V,
85 C, low R and C). Power is a row at typical only; the slow and fast figures are printed by the
same runs. The mismatch samples calibrated at codes 8 to 22. The logic passed its Icarus bench
(0 failures) and reset test (0 unknown bits), and the stock OpenROAD flow on sky130hd routed it
with no violation and a worst slack of +0.159 ns (hold, fast corner, 5% derate).

Notes on the table:
- Band edges are the lowest band's highest frequency (floor or full-scale code) and the highest
  band's lowest, so that eight codes cover 3.9 to 4.1 GHz only if the first is at most 3.9 GHz
  and the second at least 4.1 GHz; the step is the largest between adjacent codes.
- The mismatch spread is 16 fixed-seed samples of the whole circuit at typical, band 7.
- Power is measured after calibration, over the last 20 ns of the calib run, and includes the
  load stage (about 4 mW).
- Start-up is measured at the floor code from the en pin with a 1 mV tank imbalance; the mode
  figure is the phase between the buffer and the core tank, near 0 in the wanted lower mode.
- The phase noise is an estimate from .noise, since ngspice has no periodic noise analysis
  (below). FoM is L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), with P the macro's supply
  power at the calibrated code, load stage included.
- The XCO advantage is the frequency of the BFO at band 7, tail code 16, over that of a
  cross-coupled oscillator built from the same two windings in series, with the same load,
  detector and total current and no tuning capacitance, minus one (below).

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
each trial, and the swing's envelope. done rises 32 cycles after en.

![Phase-noise estimate](phase_noise.png)

The Leeson term dominates above about 300 kHz and the tail's FM term below.

## Phase-noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
bench builds a Leeson estimate on the model's tank. At every corner it runs the analog part at
four tail codes of band 7 and one of band 0, fits the model, and runs the model's search with
lo_cal to find the calibrated code of bands 0 and 7. At that code it takes:

- the signal power A^2 / (2 R) from the model's calibrated swing A and tank resistance R;
- the loaded Q as R over the tank's characteristic impedance, sqrt(L/C), which an AC run of the
  passive tank at the buffer port gives as its peak resistance over its Q;
- the noise factor F from .noise of the core at its calibrated bias: the tank-node noise at f0
  over the part of it that the inductor's loss makes (a second .noise run with the inductor's
  resistors silent). Every other loss counts in F, which errs high;
- the tail-noise FM term, 10 log(K^2 S_i / (2 fm^2)), from .noise of tail_dac at that code
  with the filter joined and the model's pushing K.

L(fm) = 10 log(2 F k T / P_sig (1 + (f0 / (2 Q_L fm))^2)) has no flicker corner of its own;
the tail's flicker noise reaches the phase through the FM term, which dominates below about
300 kHz. The worse of bands 0 and 7 is printed.

| Figure | tt | slow | fast |
|---|---|---|---|
| Calibrated code, band 0 / 7 (model) | 23 / 14 | 25 / 13 | 21 / 14 |
| Noise factor F, band 0 / 7 | 4.02 / 4.22 | 4.12 / 4.32 | 3.86 / 4.05 |
| Loaded Q, band 0 / 7 | 3.97 / 4.37 | 3.96 / 4.66 | 4.11 / 4.37 |
| Q of the passive tank, band 0 / 7 | 6.85 / 7.38 | 6.54 / 7.20 | 7.28 / 7.76 |
| Signal power, band 0 / 7 (mW) | 1.11 / 0.88 | 1.08 / 0.78 | 1.14 / 0.96 |
| Leeson term at 1 MHz, band 0 / 7 (dBc/Hz) | -111.5 / -110.3 | -112.0 / -110.8 | -111.3 / -110.2 |
| Tail FM term at 1 MHz, band 0 / 7 (dBc/Hz) | -118.9 / -115.8 | -113.9 / -112.7 | -124.6 / -118.7 |
| Phase noise at 1 MHz, band 0 / 7 (dBc/Hz) | -110.8 / -109.2 | -109.8 / -108.6 | -111.1 / -109.6 |
| FoM, band 0 / 7 (dBc/Hz) | -171.0 / -170.5 | -170.6 / -170.6 | -170.8 / -170.2 |

Band 7 is the worse band at every corner, with 2.6 dB of margin at slow. The planted fault that
leaves the gate-line filter bypassed after done gave -96.0 dBc/Hz at typical.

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

The fitted parameters at typical are the model's defaults. The model bench fits them at each
corner, runs one calibration of the model at band 7, and compares its calibrated swing with a
whole-circuit calibration on transistors at band 7 in the same bench:

| Figure | tt | slow | fast |
|---|---|---|---|
| Transistors: calibrated code and swing (mV) | 13, 598.4 | 12, 582.9 | 13, 619.2 |
| Model: calibrated code and swing (mV) | 14, 607.4 | 13, 595.2 | 14, 622.6 |
| Swing error (%) | 1.5 | 2.1 | 0.5 |
| Tank resistance r_top at band 7 (Ohm) | 209.1 | 228.0 | 202.7 |
| Detector gain in the macro | 1.033 | 1.076 | 0.969 |
| Comparator offset (mV) | -0.10 | -0.11 | -0.10 |

The model's search ends one code above the transistors' at every corner, so the error is about
one code step of swing (19 mV at band 7). The detector gain in the macro is near 1 rather than
the 0.9 of a pure sine, because the single-ended peak also carries the buffer tap's common mode
at twice the frequency.

The envelope and detector time constants are not fitted; the search reads the detector 30 ns
after each reset, by when the model's hold is within about 50 uV of its settled level.

## The inductor's requirement

The detector takes the larger single-ended peak of lo_p and lo_n, so it also sees the common
mode of the buffer tap at twice the oscillation frequency, which depends on how strongly the
two halves of the buffer winding couple (khalf). Our lumped model assumes khalf = 0.5. The runs
of `make khalf` of 2026-12-21 (README) show the calibrated swing in its window at every band
for khalf of 0.225 or more, and leaving it at band 7 below (739 mV at 0.2). The buffer winding
must therefore have khalf of at least 0.225, that is, a common-mode inductance from each end to
the centre tap, L2/2 (1 - khalf)/(1 + khalf), of at most 1.27 nH. A symmetric centre-tapped
spiral normally meets this. Only Q = 10 at 4 GHz has been simulated. With it the floor stays
below the target (band 7 floor 347 mV at typical against the 490 mV limit) and the full scale
above it (band 0 at slow calibrates at code 25 of 31); a lower Q needs more tail current and
leaves less of the code range.

## Crossings

At the crossings of the ranges (slow transistors with nominal or fast passives, and the
reverse, at both temperature ends; the runs of `make crossings` of 2026-12-21, README), the
detector, comparator and start-up rows hold everywhere. The band does not: band 0 at the floor
code moves by 387 MHz between ff transistors with high R and C and ss with low R and C, more
than eight codes of 80 MHz can cover beyond 3.9 to 4.1 GHz, and the band rows miss at five of
six crossings (by up to 206 MHz). Where the band sits high, band 7 calibrates at low codes
where the pushing is largest, and the tail FM term misses -112 dBc/Hz at two crossings (-111.3
and -109.7 dBc/Hz). Both are listed in signoff/pending. The fine-tuning varactor of later work
is their mend.

## Integration notes

- vref sets the target: each millivolt of vref against vdd moves the calibrated swing by about
  2/gain = 1.9 mV (model fit at typical). The swing window of 480 to 720 mV around the
  calibrated 598 mV then allows vref to sit about 40 mV either side of vdd + 0.24 V,
  with the quantisation and offsets inside the rest. vref must track vdd; a fixed vref moves
  the target by the same 2/gain per millivolt of supply.
- ibias must be present before en. Without it the detector reads no swing, the search climbs
  to code 31, confirms the miss and raises fail within 37 cycles (bad-input runs of
  2026-12-21, README).
- clk may be slower than 100 MHz. A faster clock shortens the 30 ns that the detector gets to
  settle after each reset.
- fail high with done means the target was not met: code 31 below target (ibias missing, a
  tank far lossier than Q = 10) or code 0 above it (vref missing or low). The code is then 31 or
  0 and should not be trusted.
- band is synchronised bit by bit. Change it with en low, or accept that a change of several
  bits close to a clk edge can pass through another band for one cycle and restart the search
  once more.
- After done the tail rises by about 1.8% as the filter joins, which raises the swing by about
  10 mV over the searched value and then drifts by a few millivolts as the filter settles.
- The macro draws about 13.8 mW at typical after calibration, including the load stage.

## Limits not met

| Row | Limit | Best figure | Status |
|---|---|---|---|
| xco_advantage | at least +4% (stretch +10%) | -2.6% at typical on the schematic; best of three recorded attempts -1.1% | out of reach: the BFO carries the bank that places its band, the cross-coupled oscillator carries none |
| band rows at the crossings | as at the corners | band 0 up to 206 MHz over 3.9 GHz, band 7 down to 65 MHz under 4.1 GHz | fine-tuning varactor |
| tail_fm at the crossings | at most -112 dBc/Hz | -109.7 dBc/Hz at ss, low R and C, 1.7 V, -20 C | fine-tuning varactor |

## Layout

![bfo_core layout](bfo_core_layout.png)

bfo_core is 74 by 290 um: the pairs next to the inductor at the top, the band bank under them
and the tail DAC with its filter at the bottom. It passes LVS in signoff; its DRC is clean in
KLayout's deck, and Magic's licon.16 marks every varactor gate, as it does on the kit's own
generated varactor (README).
