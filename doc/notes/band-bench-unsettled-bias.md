# Band figures taken before the bias settled

**Seen:** the band bench raised osc_en at the start of the transient together with the tank
kick. The tail current was still rising through the settled window, which moved the frequency
by a few MHz and inflated the stress figure.

**Cause:** the tail gate line and the DAC unit drains charge through the reference diode in
about 14 ns; the oscillation started before the bias was there.

**Fix:** the band bench holds osc_en high from the operating point and starts the oscillator
with a separate 1 fF kick into lo_p at 1 ns (design review R12). Amplitude and frequency are
then flat from 12 ns on, and figures are taken from 16 to 24 ns.
