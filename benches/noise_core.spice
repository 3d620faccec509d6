noise factor and tank impedance of bfo_lo's analog part
.include ../cells/lo_analog.spice
.include static_pins.spice
.param band=7 code=16 done=1

* TEST CURRENT
* Across the buffer tank, with no DC: the input of the noise runs and the probe of the
* tank's impedance
iprobe lo_p lo_n dc 0 ac 1

* The noise bench replaces this control block with one for each band. At the calibrated
* bias, the second noise run leaves the windings' loss silent, so the two runs split the
* port noise into that of the windings' loss and that of everything else. The passive
* tank (osc = 0) repeats the pair of runs and gives the windings' noise current at the
* port, and its AC run the port's peak resistance and Q. KLU is not used: it breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(lo_p, lo_n) iprobe lin 241 3.4g 4.8g
setplot noise1
wrdata noise_all_b7.txt onoise_spectrum
alter @r.xlo.xind.rla[noisy] = 0
alter @r.xlo.xind.rlb[noisy] = 0
alter @r.xlo.xind.rlc[noisy] = 0
alter @r.xlo.xind.rld[noisy] = 0
noise v(lo_p, lo_n) iprobe lin 241 3.4g 4.8g
setplot noise3
wrdata noise_rest_b7.txt onoise_spectrum
alterparam osc = 0
reset
ac lin 351 2.5g 6g
let z = mag(v(lo_p) - v(lo_n))
wrdata tank_b7.txt z
noise v(lo_p, lo_n) iprobe lin 241 3.4g 4.8g
setplot noise5
wrdata tank_noise_all_b7.txt inoise_spectrum
alter @r.xlo.xind.rla[noisy] = 0
alter @r.xlo.xind.rlb[noisy] = 0
alter @r.xlo.xind.rlc[noisy] = 0
alter @r.xlo.xind.rld[noisy] = 0
noise v(lo_p, lo_n) iprobe lin 241 3.4g 4.8g
setplot noise7
wrdata tank_noise_rest_b7.txt inoise_spectrum
.endc
.end
