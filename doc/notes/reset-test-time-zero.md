# Reset test: outputs unknown when en is low from time zero

**Seen:** the first version of the reset test held en at 0 from time zero with clk stopped and
counted 27 unknown output bits (code, det_rst, cmp_en, done and fail) after reset.

**Cause:** the search flops clear on the falling edge of en & rst_n. A net that starts at 0 has
no falling edge in the simulator, while silicon clears on the level.

**Fix:** the reset test leaves every input unknown until 1 ns, as at power-up, and then drives
it, so the clear sees its edge, before rst_n is asserted with en low and with en high, with clk
stopped and running. It counts 0 unknown bits. The time-zero case is a simulator artefact and
is not counted.
