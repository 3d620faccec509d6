.subckt bfo_pair x1 x2 y1 y2 tail_c tail_b vss

* CORE PAIR
* 48 um at L = 0.15 um, 12 fingers of 4 um: 7 uA/um at the floor (gm/ID 15, gm 5 mS a
* side), about 33 fF of gate and 12 fF of drain junction on each tank node
xc1 x1 x2 tail_c vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xc2 x2 x1 tail_c vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* BUFFER PAIR
* Gated by the core tank and draining into the opposite end of the buffer winding:
* the device on x1 drives y2. Same size and current density as the core pair.
xb1 y2 x1 tail_b vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xb2 y1 x2 tail_b vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* WIRE LOADS
cwx1 x1 vss 8f
cwx2 x2 vss 8f
cwy1 y1 vss 5f
cwy2 y2 vss 5f
.ends bfo_pair
