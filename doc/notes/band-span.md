# Band steps of 81 MHz

**Seen:** with the first segment sizes the band run gave an 81 MHz step at the top of the
band, over the 80 MHz limit, and a wider span than the 3.9 to 4.1 GHz that is needed.

**Cause:** the frequency goes as 1/sqrt(C), so equal capacitance steps give the largest
frequency step at the top of the band, where the total capacitance is smallest.

**Fix:** the seven segments were graded (4.55 to 5.26 in the unit of the segment MIM side),
smaller at the top, for about 58 MHz steps at typical and at most 71 MHz at slow. The band
bench figures step_max_mhz and step_min_mhz show the grading at each corner.
