# An en pulse between two clock edges did not abort the search

**Seen:** second review of the plan, case 2. A test with en low for 6 ns between two clk edges
mid-search (tests/test_lo_cal.py, test_en_pulse_between_clock_edges) read code 15 during the
pulse: the search went on, although osc_en had turned the tail off.

**Cause:** osc_en followed en asynchronously, but the search saw en only through the
synchroniser, which samples on clk edges.

**Fix:** en low (or rst_n low) now clears the en synchroniser, the search state, the code, done
and the comparator gate at once; the clear is released through the en synchroniser, so the
search starts afresh from the first trial. The test now reads code 0 during the pulse and a
fresh 32-cycle search after it.
