# Multi-finger devices simulated with the bin of their whole width

**Seen:** an operating point at typical (nfet_01v8, L = 0.15 um, Vgs 0.8 V, Vds 1.0 V) gave
1.036 mA for w=48 nf=12, 1.064 mA for w=48 nf=1, and 0.905 mA for twelve 4 um fingers as
m=12. Magic extracts a drawn 12-finger device as twelve 4 um devices.

**Cause:** the kit selects the model bin and its width corrections from the instance's w,
which with nf is the whole width. Every schematic written as w=TOTAL nf=N was therefore
simulated about 13% stronger than the layout that LVS matches to it.

**Fix:** the core's devices are written as one finger with m=N, as they are drawn and
extracted, and mult=N gives the copies the mismatch of their whole area. The band moved down
by about 30 MHz and the floor swing by 13% in the band run at typical of 2026-12-21, which the
re-tune of the bank takes up.
