* a top cell with a bank of two segments and a pair, as bfo_core is built
.subckt top x1 x2 vss
xbank x1 x2 vss bank
xpair x1 x2 tail vss pair
.ends top

.subckt bank x1 x2 vss
xseg1 x1 x2 vmid vss segment side=4
xseg10 x1 x2 vmid vss segment side=5
xr vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends bank

.subckt segment x1 x2 bias vss side=4
xsw a gate b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends segment

.subckt pair x1 x2 tail vss
xc1 x1 x2 tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends pair
