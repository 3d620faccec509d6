the cross-coupled comparison oscillator at one pair width
.include xco_pins.spice
.include xco_cross.spice
.param code=16 bfo=0 xco=1 npair=1 wfinger=4 lfeed=4.6 tie=0 tstop=80n

* JUNCTION TIED TO VDD
* only for the reading with the supply fed straight to the junction
vtie vdd tied 0
rtie junction tied {1e-3 + (1 - tie) * 1e12}

* RUN LENGTH
* read back by the post script, which judges the last 20 ns before it
vstop stop 0 {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu bypass=1
save v(stop) v(a) v(b) i(vfeed) i(vtie)
let length = @vstop[dc]
tran 4p $&length 0 4p
let itail = i(vfeed) + i(vtie)
wrdata xco_width.txt v(stop) v(a) v(b) itail
.endc
.end
