start-up of bfo_lo from the enable pin at the floor tail code
.include ../cells/bfo_lo.spice
.param band=0 kick=1f

* SUPPLIES AND REFERENCES
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iref vdd ibias 20u
rref vdd ibias 1meg
vvref vref_src 0 {vdd+0.24}
rvref vref_src vref 1k

* CLOCK AND CONTROL
* Four clock edges load the band into the bank, and en rises 0.1 ns after the last of
* them. It reaches the tail at once through the asynchronous osc_en path. One more edge
* samples en, then the clock stops low, so the search never starts and the tail stays
* at the floor code.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n 5)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 30.1n 0 30.2n {vdd})
ren en_src en 1k
vb2 b2_src 0 {(floor(band/4)-2*floor(band/8))*vdd}
vb1 b1_src 0 {(floor(band/2)-2*floor(band/4))*vdd}
vb0 b0_src 0 {(floor(band/1)-2*floor(band/2))*vdd}
rb2 b2_src band2 1k
rb1 b1_src band1 1k
rb0 b0_src band0 1k

* START-UP IMBALANCE
* 1 fF from the enable pin to lo_p: about 1 mV across the buffer tank at the enable
* edge, as seen in the start-up run at typical (0.15 fF gave about 0.2 mV)
ckick en lo_p {kick}

* MACRO AND PIN LOADS
xlo lo_p lo_n ibias vref clk rst_n en band2 band1 band0
+ code4 code3 code2 code1 code0 done fail vdd 0 bfo_lo
cdone done 0 20f
cfail fail 0 20f

.control
set num_threads=1
option klu bypass=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(en) v(xlo.xana.x1) v(xlo.xana.x2) v(lo_p) v(lo_n) v(xlo.osc_en)
tran 6p 110n 0 6p
wrdata startup.txt v(vdd) v(en) v(xlo.xana.x1) v(xlo.xana.x2) v(lo_p) v(lo_n) v(xlo.osc_en)
.endc
.end
