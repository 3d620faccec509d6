tail current noise, frequency pushing and the gate-line filter join of bfo_lo
.include ../cells/lo_analog.spice
.include ../cells/tail_dac.spice
.include static_pins.spice
.param done=1 nx=31

* DAC FIXTURE
* A second tail_dac with its outputs held at 0.8 V through ammeters. Its ibias comes
* from one pfet mirror device whose gate is held by a diode behind 1 uF, so that the
* reference carries the noise of that one device only. It runs a search of its own:
* enable at 20 ns, four codes, done at 330 ns. Their DC values (code nx, done) set
* the operating point of the noise runs.
ifx gpx 0 dc 20u ac 1
xpdx gpx gpx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
cgx gpx vdd 1u
xpmx ibx gpx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
vtailx tailx 0 0.8
vmc tailx tcx 0
vmb tailx tbx 0
bsum isum 0 v=i(vmc)+i(vmb)
venx enx 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
vdonex donex 0 dc {vdd} pwl(0 0 330n 0 330.1n {vdd})
vx4 x4 0 dc {(floor(nx/16)-2*floor(nx/32))*vdd} pwl(0 0 100n 0 100.1n {vdd})
vx3 x3 0 dc {(floor(nx/8)-2*floor(nx/16))*vdd} pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0)
vx2 x2 0 dc {(floor(nx/4)-2*floor(nx/8))*vdd} pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 250n 0 250.1n {vdd})
vx1 x1 0 dc {(floor(nx/2)-2*floor(nx/4))*vdd} pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0)
vx0 x0 0 dc {(floor(nx/1)-2*floor(nx/2))*vdd} pwl(0 0 100n 0 100.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd})
xdacx tcx tbx ibx vbx enx donex x4 x3 x2 x1 x0 vdd 0 tail_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* NOISE
* At codes 8, 16 and 31 with the filter joined. KLU is not used here: it breaks .noise.
* Each noise run leaves a spectrum and a total plot, so the spectra are noise1, 3 and 5.
alterparam nx = 8
reset
noise v(isum) ifx dec 20 10k 100meg
setplot noise1
wrdata tail_noise_c8.txt onoise_spectrum
alterparam nx = 16
reset
noise v(isum) ifx dec 20 10k 100meg
setplot noise3
wrdata tail_noise_c16.txt onoise_spectrum
alterparam nx = 31
reset
noise v(isum) ifx dec 20 10k 100meg
setplot noise5
wrdata tail_noise_c31.txt onoise_spectrum
setplot const

* PUSHING
option klu
save v(lo_p) v(lo_n) i(vtap)
foreach b 0 7
  foreach c 0 8 16 31
    alterparam band = $b
    alterparam code = $c
    reset
    tran 5p 24n 0 5p
    wrdata tail_b{$b}_c{$c}.txt v(lo_p) v(lo_n) i(vtap)
    destroy all
  end
end

* FILTER JOIN
* The oscillator is off, so the step is set by the fixture alone; three time
* constants of the filter after done.
alterparam osc = 0
alterparam code = 31
reset
save i(vmc) i(vmb) v(xdacx.vgate) v(xdacx.filt) v(ibx)
tran 1n 43.5u 0 5n
wrdata tail_join.txt i(vmc) i(vmb) v(xdacx.vgate) v(xdacx.filt) v(ibx)
.endc
.end
