# Leeson estimate against a fitted transresistance

**Seen:** the noise bench took the signal power as A^2 / 2R and the loaded Q as R / sqrt(L/C)
with R the model's r_top, 209 Ohm at typical, band 7, while F was the port noise over that of
the windings' loss alone. The passive tank's own AC run at the LO port gives 353 Ohm and a Q of
7.38 with the load, and its .noise runs put the windings' loss at 662 Ohm at that port. The
estimate came out -109.22, -108.64 and -109.64 dBc/Hz at tt, slow and fast (noise bench, signoff
sim, 2026-12-21).

**Cause:** r_top is the slope of the swing against the total tail current of both pairs, not a
resistance at any port, and F stood on a third resistance. Far from the carrier the estimate
depends only on the port's noise current, the swing and the tank capacitance, so mixing
references scaled it by the windings' port resistance over r_top, about 5 dB at band 7.

**Fix:** F, Ps and Q_L are all referred to the LO port and to the passive tank's peak
resistance there. The core's .noise at the calibrated bias gives the port noise over the
windings' share, and a .noise run of the passive tank gives the windings' noise current at
the port. The same benches then gave -112.53, -110.89 and -113.55 dBc/Hz. The pairs' small-signal
transfer at the DC bias is not used for the referral, because it leaves the port with a net
negative conductance and no resonance. Referred through it instead, the Leeson term reads 6.5
to 8.5 dB higher and the phase noise -106.9 dBc/Hz at slow, band 7 (the bench's noise deck at
each corner with the port noise current of the biased core written, 2026-12-21). In
oscillation the buffer pair carries core-side noise to the port at an effective gm below its
bias value, so neither referral is exact.
