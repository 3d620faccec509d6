the BFO without bank or varactor at one pair width and fixed MIM
.include xco_pins.spice
.include xco_bfo.spice
.param code=16 bfo=1 xco=0 fingers=12 fixed=1 sfix=5 tstop=80n

* RUN LENGTH
* read back by the post script, which judges the last 20 ns before it
vstop stop 0 {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu bypass=1
save v(stop) v(x1) v(x2) v(y1) v(y2)
save i(vtap)
let length = @vstop[dc]
tran 4p $&length 0 4p
let fixed_ff = 1e15 * @c.xcfix.c1[capacitance] * (@rfx[resistance] lt 1)
print fixed_ff
let itail = i(vtap)
wrdata bfo_width.txt v(stop) v(x1) v(x2) v(y1) v(y2) itail
.endc
.end
