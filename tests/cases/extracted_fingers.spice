* three fingers of one nfet, two written source first, one pfet alone, three varactor
* units, two MIM units and a larger one, a resistor and wiring capacitance, as Magic
* writes them
.subckt cell d g s b vdd w
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.3 ps=2.2 w=4 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.9 ps=6.4 w=4 l=0.15
X2 s g d b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.6 ps=4.3 w=4 l=0.15
X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=2 l=0.15
X4 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 g w b sky130_fd_pr__cap_var_lvt w=1 l=0.18
X6 g w b sky130_fd_pr__cap_var_lvt w=1 l=0.18
X9 g w b sky130_fd_pr__cap_var_lvt w=1 l=0.18
X10 d vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X11 d vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X12 d vdd sky130_fd_pr__cap_mim_m3_1 l=7.4 w=7.4
X7 d s b sky130_fd_pr__res_high_po_0p35 l=20
X8 d s b sky130_fd_pr__res_high_po_0p35 l=20
Cw0 d g 1.5e-15
Cw1 s b 2e-15
.ends cell
