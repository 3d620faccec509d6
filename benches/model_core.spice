bfo_lo's analog part at a fixed band and tail code, for the model
.include ../cells/lo_analog.spice
.include static_pins.spice
.param band=7 code=16 done=1

* The model and noise benches replace this control block with their own list of runs.
.control
set num_threads=1
option klu bypass=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(lo_p) v(lo_n) v(vdd) i(vtap) i(vsup) v(xlo.hold) v(xlo.rep)
tran 5p 28n 0 5p
wrdata core_b7_c16.txt v(lo_p) v(lo_n) v(vdd) i(vtap) i(vsup) v(xlo.hold) v(xlo.rep)
.endc
.end
