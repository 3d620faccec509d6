# lo_cal inside ngspice: three traps

**Seen and fixed while bringing up the d_cosim run of lo_cal:**

1. ngspice lowers the case of the path in sim_args, so a path with capitals is not found.
   The test links the compiled model into its run folder under a lower-case name.
2. A missing compiled model is reported as a warning and the run goes on with the outputs
   stuck. The tests search the log for the message and fail on it.
3. pwl() inside a B source extrapolates its last segment, so the comparator stand-in drifted
   past the last window. Its table ends on a flat segment far past the run.
