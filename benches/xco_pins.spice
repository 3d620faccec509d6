* SUPPLY AND SHARED PINS
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vvref vref_src 0 {vdd+0.24}
rvref vref_src vref 1k
vzero zero_src 0 0
rzero zero_src zero 1k
vbfo bfo_src 0 pwl(0 0 1n 0 1.1n {bfo*vdd})
rbfo bfo_src bfo_en 1k
vxco xco_src 0 pwl(0 0 1n 0 1.1n {xco*vdd})
rxco xco_src xco_en 1k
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
