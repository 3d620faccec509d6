buffer-feedback oscillator against a cross-coupled one built from the same parts
.include ../cells/lo_analog.spice
.include ../cells/xco_ref.spice
.param code=16

* SUPPLY AND SHARED PINS
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vvref vref_src 0 {vdd+0.24}
rvref vref_src vref 1k
vzero zero_src 0 0
rzero zero_src zero 1k
vone one_src 0 {vdd}
rone one_src one 1k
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

* BFO AT BAND 3 AND BAND 7
* band 3 switches in segments 0 to 3
ib3 vdd ibias3 20u
rb3 vdd ibias3 1meg
xbfo3 y13 y23 ibias3 vref zero en code4 code3 code2 code1 code0
+ zero zero zero one one one one zero zero cmp3 vdd 0 lo_analog
ckb3 en y13 0.15f
ib7 vdd ibias7 20u
rb7 vdd ibias7 1meg
xbfo7 y17 y27 ibias7 vref zero en code4 code3 code2 code1 code0
+ zero zero zero zero zero zero zero zero zero cmp7 vdd 0 lo_analog
ckb7 en y17 0.15f

* XCO WITH THE BANK AT BAND 3
ix3 vdd ibiasx3 20u
rx3 vdd ibiasx3 1meg
xxco3 a3 b3 ibiasx3 en code4 code3 code2 code1 code0 vdd 0 xco_ref
xbank3 a3 b3 zero zero zero one one one one vdd 0 band_bank
xload3 a3 b3 mxa3 mxb3 vdd 0 load_cs
xdet3 a3 b3 vref zero holdx3 repx3 ibiasx3 vdd 0 peak_det
ckx3 en a3 0.15f

* XCO WITHOUT THE BANK
ixn vdd ibiasxn 20u
rxn vdd ibiasxn 1meg
xxcon an bn ibiasxn en code4 code3 code2 code1 code0 vdd 0 xco_ref
xloadn an bn mxan mxbn vdd 0 load_cs
xdetn an bn vref zero holdxn repxn ibiasxn vdd 0 peak_det
ckxn en an 0.15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xbfo3.x1) v(xbfo3.x2) v(xbfo7.x1) v(xbfo7.x2) v(a3) v(b3) v(an) v(bn)
tran 3p 40n 0 3p
wrdata xco.txt v(xbfo3.x1) v(xbfo3.x2) v(xbfo7.x1) v(xbfo7.x2) v(a3) v(b3) v(an) v(bn)
.endc
.end
