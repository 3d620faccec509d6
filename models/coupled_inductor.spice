* y1 is the end of the buffer winding in phase with x1
.subckt coupled_inductor x1 x2 ctx y1 y2 cty
+ l1=2n l2=4n k=0.4 khalf=0.5 q=10 f0=4g cterm=20f cwind=10f

* WINDING HALVES
* The halves of a symmetric centre-tapped spiral couple strongly; khalf = 0.5 is
* assumed, not extracted. It keeps the common-mode inductance at each tap near a
* third of the half-winding's, so the tap's common-mode resonance sits well above
* 2 f0. With uncoupled halves it fell near 2 f0, and the second harmonic on y1 and
* y2 lowered their single-ended peaks by a quarter against the differential one.
* Every half runs from its terminal to the tap, so a differential current is
* negative in the second half; couplings between halves that a differential
* current drives in opposite senses carry a minus sign. Same-side and crossed
* halves of the two windings couple equally, so the differential figures are
* exactly l1, l2 and k.
la x1 nxa {l1/2/(1+khalf)}
lb x2 nxb {l1/2/(1+khalf)}
lc y1 nyc {l2/2/(1+khalf)}
ld y2 nyd {l2/2/(1+khalf)}
kab la lb {-khalf}
kcd lc ld {-khalf}
kac la lc {k*(1+khalf)/2}
kbd lb ld {k*(1+khalf)/2}
kad la ld {-k*(1+khalf)/2}
kbc lb lc {-k*(1+khalf)/2}

* SERIES LOSS FOR Q AT F0
rla nxa ctx {2*3.14159265*f0*l1/q/2}
rlb nxb ctx {2*3.14159265*f0*l1/q/2}
rlc nyc cty {2*3.14159265*f0*l2/q/2}
rld nyd cty {2*3.14159265*f0*l2/q/2}

* WINDING CAPACITANCE
* cterm to substrate at each terminal, cwind between the adjacent in-phase ends
cx1 x1 0 {cterm}
cx2 x2 0 {cterm}
cy1 y1 0 {cterm}
cy2 y2 0 {cterm}
cw1 x1 y1 {cwind}
cw2 x2 y2 {cwind}
.ends coupled_inductor
