.subckt bfo_pair x1 x2 y1 y2 tail_c tail_b vss fingers=12

* CORE PAIR
* 48 um at L = 0.15 um, 12 fingers of 4 um: 7 uA/um at the floor (gm/ID 15, gm 5 mS a
* side), about 33 fF of gate and 12 fF of drain junction on each tank node. The kit bins
* a device by its whole width, so the fingers are given as m copies of one finger, as
* the layout extracts; mult gives the copies the mismatch of the whole device.
xc1 x1 x2 tail_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={fingers} mult={fingers} ad=0.58 as=0.677 pd=4.29 ps=5.01
xc2 x2 x1 tail_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={fingers} mult={fingers} ad=0.58 as=0.677 pd=4.29 ps=5.01

* BUFFER PAIR
* Gated by the core tank and draining into the opposite end of the buffer winding:
* the device on x1 drives y2. Same size and current density as the core pair.
xb1 y2 x1 tail_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={fingers} mult={fingers} ad=0.58 as=0.677 pd=4.29 ps=5.01
xb2 y1 x2 tail_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={fingers} mult={fingers} ad=0.58 as=0.677 pd=4.29 ps=5.01
.ends bfo_pair
