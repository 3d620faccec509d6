start-up of the cross-coupled comparison oscillator against its pair width
.include ../cells/load_cs.spice
.include ../cells/peak_det.spice
.include ../cells/xco_ref.spice
.param code=16 npair=1 wfinger=6

* SUPPLY AND PINS
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vvref vref_src 0 {vdd+0.24}
rvref vref_src vref 1k
vzero zero_src 0 0
rzero zero_src zero 1k
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_src en 1k
vc4 c4_src 0 {(floor(code/16)-2*floor(code/32))*vdd}
vc3 c3_src 0 {(floor(code/8)-2*floor(code/16))*vdd}
vc2 c2_src 0 {(floor(code/4)-2*floor(code/8))*vdd}
vc1 c1_src 0 {(floor(code/2)-2*floor(code/4))*vdd}
vc0 c0_src 0 {(floor(code/1)-2*floor(code/2))*vdd}
rc4 c4_src code4 1k
rc3 c3_src code3 1k
rc2 c2_src code2 1k
rc1 c1_src code1 1k
rc0 c0_src code0 1k

* OSCILLATOR
* as in the xco bench, with the load stage and the detector on its tank
ibx vdd ibiasx 20u
rbx vdd ibiasx 1meg
xxco a b ibiasx en code4 code3 code2 code1 code0 vdd 0 xco_ref npair={npair} wfinger={wfinger}
xloadx a b mxa mxb vdd 0 load_cs
xdetx a b vref zero holdx repx ibiasx vdd 0 peak_det
ckx en a 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu bypass=1
save v(a) v(b)
tran 4p 60n 0 4p
wrdata xco_width.txt v(a) v(b)
.endc
.end
