# Frequency count of a BFO between its modes

**Seen:** next to the least fixed MIM some bfo_width runs (typical, 2026-12-21) read a
lower-mode phase while their cycle periods spread by 4 to 12% over the window: 6 fingers with
4.4 um read 7.393 GHz at 16 degrees, above the 7.383 GHz of the clean run with 4.5 um, and 12
fingers with 2.4 um read 7.041 GHz at 12 degrees. One step lower, 12 fingers with 2.3 um had
read 8.03 GHz at 17 degrees with its periods spread by 76%. Runs in one mode spread by 0.01
to 0.8%.

**Cause:** both modes were present in the window. The zero crossings of their sum come
irregularly, so the crossing count gives a mixture, and the phase taken at that frequency
still reads under 90 degrees.

**Fix:** the post scripts print the spread of the cycle periods (longest less shortest over
their mean). The sweep counts a run over 2% as between modes, and the project row
xco_bfo_clean_mode holds the comparison's BFO under 2%.
