bfo_lo detector bench: peak_det and strongarm on a 4 GHz sine, fired by the 100 MHz clock

.include ../cells/peak_det.spice
.include ../cells/strongarm.spice

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* TAIL GATE LINE
* The tail mirror's reference device, fed with the macro's 20 uA
iref vdd vbn 20u
rref vdd vbn 1meg
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.81 as=0.81 pd=6.18 ps=6.18

* TANK STAND-IN
* A 4 GHz sine on each side around the on-chip vdd (the centre tap), from 50 Ohm.
* It starts at 10 ns with 120 mV more than the trial amplitude, as after a search
* step from a larger swing, and drops to the trial amplitude at 15 ns when det_rst
* rises. At 60 ns a source in antiphase stops the input for the droop measurement.
* Each source that stops starts a whole number of periods after its partner.
vlp lo_p_a vdd sin(0 0.3 4g 10n)
vlps lo_p_b lo_p_a sin(0 0.3 4g 60n 0 180)
vlpx lo_p_c lo_p_b sin(0 0.12 4g 10n)
vlpxs lo_p_d lo_p_c sin(0 0.12 4g 15n 0 180)
rlp lo_p_d lo_p 50
vln lo_n_a vdd sin(0 -0.3 4g 10n)
vlns lo_n_b lo_n_a sin(0 -0.3 4g 60n 0 180)
vlnx lo_n_c lo_n_b sin(0 -0.12 4g 10n)
vlnxs lo_n_d lo_n_c sin(0 -0.12 4g 15n 0 180)
rln lo_n_d lo_n 50

* REFERENCE
* vref tracks vdd; the control block steps its offset
vvref vref_src vdd 0.24
rvref vref_src vref 1k

* CLOCK AND LOGIC
* Rising clk edges at 5.05 ns + k x 10 ns, logic outputs 50 ps after the clk edge
* that moves them. The sequence is that of one search trial:
*   5 ns   cmp_en covers this high phase while the tank is still at rest, which
*          leaves cmp low before every trial (the trial must raise it)
*   10 ns  tank sine starts, 120 mV above the trial amplitude
*   15 ns  det_rst high for one cycle, tank at the trial amplitude
*   55 ns  cmp_en covers the high phase 30 ns after det_rst falls: the firing
*   65 ns  the logic samples cmp
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 15.1n 0 15.2n {vdd} 25.1n {vdd} 25.2n 0)
rrst rst_src det_rst 50
ven en_src 0 pwl(0 {vdd} 10.1n {vdd} 10.2n 0 50.1n 0 50.2n {vdd} 60.1n {vdd} 60.2n 0)
ren en_src cmp_en 50

* DETECTOR
xpd lo_p lo_n vref det_rst hold rep vbn vdd 0 peak_det
xsa hold rep clk cmp_en cmp vdd 0 strongarm

.control
set num_threads=1
save v(hold) v(rep) v(cmp) v(lo_p) v(lo_n) v(vdd) v(vdd_src) v(vref) v(xsa.clki) i(vlp)

* STATIC RUNS
* Clock stopped. Run 1 at the nominal 300 mV single-ended peak and vref = vdd + 240 mV,
* run 2 at 330 mV and vdd + 270 mV, so hold and rep each move with one input.
alter @vclk[pulse] = [ 0 0 5n 100p 100p 4.9n 10n ]
tran 5p 66n 0 5p
meas tran s1_hold find v(hold) at=55.1n
meas tran s1_rep find v(rep) at=55.1n
meas tran s1_vref find v(vref) at=55.1n
meas tran s1_vdd avg v(vdd) from=45n to=55n
let lo_diff = v(lo_p) - v(lo_n)
meas tran s1_peak max lo_diff from=45n to=55n
meas tran s1_h61 find v(hold) at=61n
meas tran s1_h65 find v(hold) at=65n
* last time after det_rst falls at which hold - rep is more than 1 mV away from its
* value at the firing (det_rst's own fall if never)
let diff = v(hold) - v(rep)
let away = abs(diff - (s1_hold - s1_rep)) gt 1m
let late = away * (time gt 25.15n) * (time lt 55.1n) * time + (time le 25.15n) * 25.15n
let s1_late = vecmax(late)
* gate current in quadrature with the sine, over 40 periods
let quad = -i(vlp) * cos(2 * pi * 4e9 * (time - 10n))
meas tran s1_quad integ quad from=45n to=55n
let vsup = v(vdd_src)[0]
set p1 = $curplot
setplot const
let vsup = {$p1}.vsup

alter @vlp[sin] = [ 0 0.33 4g 10n ]
alter @vlps[sin] = [ 0 0.33 4g 60n 0 180 ]
alter @vln[sin] = [ 0 -0.33 4g 10n ]
alter @vlns[sin] = [ 0 -0.33 4g 60n 0 180 ]
alter vvref dc = 0.27
tran 5p 66n 0 5p
meas tran s2_hold find v(hold) at=55.1n
meas tran s2_rep find v(rep) at=55.1n
meas tran s2_vref find v(vref) at=55.1n
meas tran s2_vdd avg v(vdd) from=45n to=55n
let lo_diff = v(lo_p) - v(lo_n)
meas tran s2_peak max lo_diff from=45n to=55n
set p2 = $curplot
setplot const

* STATIC FIGURES
let amp1 = {$p1}.s1_peak / 2
let amp2 = {$p2}.s2_peak / 2
let hold_gain = ({$p2}.s2_hold - {$p1}.s1_hold) / (amp2 - amp1)
let rep_gain = ({$p2}.s2_rep - {$p1}.s1_rep) / ({$p2}.s2_vref - {$p2}.s2_vdd - {$p1}.s1_vref + {$p1}.s1_vdd)
let vgs_peak = {$p1}.s1_vdd + amp1 - {$p1}.s1_hold
let vgs_rep = {$p1}.s1_vref - {$p1}.s1_rep
let dvgs_mv = 1000 * (vgs_peak - vgs_rep)
let droop_mv = 1000 * ({$p1}.s1_h61 - {$p1}.s1_h65) / 16
let acquire_ns = 1e9 * ({$p1}.s1_late - 25.15n)
let cin_ff = 1e15 * 2 * {$p1}.s1_quad / (10n * 2 * pi * 4e9 * amp1)
let trip_static = {$p1}.s1_vref - {$p1}.s1_vdd + ({$p1}.s1_hold - {$p1}.s1_rep) / rep_gain
let trip_static_mv = 1000 * trip_static

* CLOCKED SEARCH
* Nominal amplitude, clock running. Bisection on the vref offset over +-16 mV around
* the static trip, seven trials down to 0.25 mV. Each trial is a whole run from rest.
alter @vlp[sin] = [ 0 0.3 4g 10n ]
alter @vlps[sin] = [ 0 0.3 4g 60n 0 180 ]
alter @vln[sin] = [ 0 -0.3 4g 10n ]
alter @vlns[sin] = [ 0 -0.3 4g 60n 0 180 ]
alter @vclk[pulse] = [ 0 $&vsup 5n 100p 100p 4.9n 10n ]
let vhalf = vsup / 2
let low = trip_static - 16m
let high = trip_static + 16m
let faults = 0
let trial = 0
while trial < 7
  let middle = (low + high) / 2
  alter vvref dc = $&middle
  tran 5p 66n 0 5p
  let before = vecmax((time gt 30n) * (time lt 54.9n) * v(cmp))
  let after = v(cmp)[length(time) - 1]
  set pc = $curplot
  setplot const
  let cmp_before = {$pc}.before
  let cmp_after = {$pc}.after
  if cmp_before > vhalf
    let faults = faults + 1
  end
  if cmp_after > vhalf
    let low = middle
  else
    let high = middle
  end
  destroy $pc
  let trial = trial + 1
end
let trip_clocked = (low + high) / 2
let trip_clocked_mv = 1000 * trip_clocked
let trip_error_mv = 1000 * abs(trip_clocked - trip_static) * rep_gain
* a result at either end of the bracket means the trip lies outside it
let edge = (low lt trip_static - 15.9m) + (high gt trip_static + 15.9m)

* DECISION TIME
* vref 5 mV (at the comparator input) below the clocked trip, so cmp must rise
let vdecide = trip_clocked - 5m / rep_gain
alter vvref dc = $&vdecide
tran 5p 66n 0 5p
meas tran d_delay trig v(xsa.clki) val=$&vhalf rise=1 td=54n targ v(cmp) val=$&vhalf rise=1 td=54n
set pd = $curplot
setplot const
let decision_ns = 1e9 * {$pd}.d_delay

* FIGURES
echo "hold_gain = $&hold_gain"
echo "rep_gain = $&rep_gain"
echo "dvgs_mv = $&dvgs_mv"
echo "droop_mv = $&droop_mv"
echo "acquire_ns = $&acquire_ns"
echo "cin_ff = $&cin_ff"
echo "trip_static_mv = $&trip_static_mv"
if faults + edge eq 0
  echo "trip_clocked_mv = $&trip_clocked_mv"
  echo "trip_error_mv = $&trip_error_mv"
else
  echo "clocked search invalid: $&faults trials without a low cmp before firing, bracket edge $&edge"
end
echo "decision_ns = $&decision_ns"
.endc
.end
