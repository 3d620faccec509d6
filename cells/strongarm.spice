.subckt strongarm inp inn clk cmp_en cmp vdd vss

* CLOCK GATE
* cmp_en changes only while clk is low, so clki is one whole high phase of clk
xgate clk cmp_en clkb vdd vss strongarm_nand2 wn=1 wp=1
xcbuf clkb clki vdd vss strongarm_inv wn=2 wp=4

* TAIL
* A plain switch. A tail that limits the current raises the gain of the input phase,
* but a 0.6 x 0.3 um tail took 1.1 ns to decide at the slow corner.
xtail tail clki vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* INPUT PAIR
* 16 x 0.5 um each: Pelgrom with the kit's 3.36 mV.um for nfet_01v8 (models_global,
* times 1.10 for its L and W terms) gives 1.85 mV sigma of Vt difference, which
* enters the offset one to one. About 45 fF of gate on each hold capacitor
* (2.8 fF/um, tt table entry nfet 0.5 at 0.9 V).
* inp side drains into fp, so op falls first when inp is above inn.
xin1 fp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xin2 fn inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6

* LATCH
* The nfet pair's 6.7 mV sigma of Vt difference (3 x 0.3 um, times 1.34) reaches the
* input at 0.29 mV/mV, the pfet pair's (10.7 mV) at 0.02 mV/mV, found by stepping each
* gate. With the input pair that makes 2.7 mV sigma of offset.
xln1 op on fp vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xln2 on op fn vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp1 op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
xpo1 op clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2 on clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf1 fp clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf2 fn clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT LATCH
* op and on reach the NAND pair through two inverters each. Driven directly, the
* NAND inputs load op and on by an amount that depends on the stored state, which
* showed up as about 5 mV of hysteresis towards the previous decision.
xb1p op opb vdd vss strongarm_inv wn=0.42 wp=0.84
xb1n on onb vdd vss strongarm_inv wn=0.42 wp=0.84
xb2p opb ops vdd vss strongarm_inv wn=0.84 wp=1.68
xb2n onb ons vdd vss strongarm_inv wn=0.84 wp=1.68
* Both sides are high during precharge, so the latch keeps the last decision until
* the next firing. cmp rises when op falls (inp above inn), one NAND delay after the
* buffers.
xsr1 ops qb cmp vdd vss strongarm_nand2 wn=0.84 wp=0.84
xsr2 ons cmp qb vdd vss strongarm_nand2 wn=0.84 wp=0.84
* dummy load on qb for the output wire on cmp
cdum qb vss 5f

* WIRE LOADS
cwop op vss 2f
cwon on vss 2f
cwfp fp vss 1f
cwfn fn vss 1f
cwck clki vss 5f
cwout cmp vss 5f
.ends strongarm

.subckt strongarm_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends strongarm_nand2

.subckt strongarm_inv a y vdd vss wn=0.84 wp=1.68
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends strongarm_inv
