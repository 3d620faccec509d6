band coverage of bfo_lo at the floor and full-scale tail codes
.include ../cells/lo_analog.spice
.include static_pins.spice

.control
set num_threads=1
option klu bypass=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xlo.x1) v(xlo.x2) v(lo_p) v(lo_n) v(xlo.xcore.tail_c) v(xlo.xcore.tail_b) v(xlo.xcore.xbank.vmid)
+ v(xlo.xcore.xbank.xseg0.a) v(xlo.xcore.xbank.xseg0.b) v(xlo.xcore.xbank.xseg0.gate)
+ v(xlo.xcore.xbank.xseg1.a) v(xlo.xcore.xbank.xseg1.b) v(xlo.xcore.xbank.xseg1.gate)
+ v(xlo.xcore.xbank.xseg2.a) v(xlo.xcore.xbank.xseg2.b) v(xlo.xcore.xbank.xseg2.gate)
+ v(xlo.xcore.xbank.xseg3.a) v(xlo.xcore.xbank.xseg3.b) v(xlo.xcore.xbank.xseg3.gate)
+ v(xlo.xcore.xbank.xseg4.a) v(xlo.xcore.xbank.xseg4.b) v(xlo.xcore.xbank.xseg4.gate)
+ v(xlo.xcore.xbank.xseg5.a) v(xlo.xcore.xbank.xseg5.b) v(xlo.xcore.xbank.xseg5.gate)
+ v(xlo.xcore.xbank.xseg6.a) v(xlo.xcore.xbank.xseg6.b) v(xlo.xcore.xbank.xseg6.gate)
foreach c 0 31
  foreach b 0 1 2 3 4 5 6 7
    alterparam code = $c
    alterparam band = $b
    reset
    tran 3p 24n 0 3p
    wrdata band_b{$b}_c{$c}.txt v(xlo.x1) v(xlo.x2) v(lo_p) v(lo_n) v(xlo.xcore.tail_c) v(xlo.xcore.tail_b) v(xlo.xcore.xbank.vmid) v(xlo.xcore.xbank.xseg0.a) v(xlo.xcore.xbank.xseg0.b) v(xlo.xcore.xbank.xseg0.gate) v(xlo.xcore.xbank.xseg1.a) v(xlo.xcore.xbank.xseg1.b) v(xlo.xcore.xbank.xseg1.gate) v(xlo.xcore.xbank.xseg2.a) v(xlo.xcore.xbank.xseg2.b) v(xlo.xcore.xbank.xseg2.gate) v(xlo.xcore.xbank.xseg3.a) v(xlo.xcore.xbank.xseg3.b) v(xlo.xcore.xbank.xseg3.gate) v(xlo.xcore.xbank.xseg4.a) v(xlo.xcore.xbank.xseg4.b) v(xlo.xcore.xbank.xseg4.gate) v(xlo.xcore.xbank.xseg5.a) v(xlo.xcore.xbank.xseg5.b) v(xlo.xcore.xbank.xseg5.gate) v(xlo.xcore.xbank.xseg6.a) v(xlo.xcore.xbank.xseg6.b) v(xlo.xcore.xbank.xseg6.gate)
    destroy all
  end
end
.endc
.end
