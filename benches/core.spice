band edges of the drawn bfo_core with the inductor and the macro's tank loads
.include ../cells/lo_analog.spice
.include static_pins.spice

.control
set num_threads=1
option klu bypass=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(lo_p) v(lo_n) v(xlo.x1) v(xlo.x2)
foreach c 0 31
  foreach b 0 7
    alterparam code = $c
    alterparam band = $b
    reset
    tran 3p 24n 0 3p
    wrdata core_b{$b}_c{$c}.txt v(lo_p) v(lo_n) v(xlo.x1) v(xlo.x2)
    destroy all
  end
end
.endc
.end
