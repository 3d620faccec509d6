# band is synchronised bit by bit

**Seen:** while the logic bench was written, a reading of rtl/lo_cal.sv showed that each bit of
band has its own two-flop synchroniser. A change of several bits close to a clk edge can leave
band_sync one cycle on a code that is neither the old band nor the new one.

**Cause:** band is a static pin, so it was given plain per-bit synchronisers rather than a
handshake or a Gray code.

**Effect and fix:** for that one cycle therm switches the bank to the wrong band, and the search
restarts on it; one cycle later band_sync settles and the search restarts again on the right
band, so it ends right, a restart later. No fix in the logic. The datasheet asks for band to be
changed with en low, or with one extra restart accepted. RTL simulation cannot show the case;
the logic bench's band changes (mid-search and after done) move all bits on one edge.
