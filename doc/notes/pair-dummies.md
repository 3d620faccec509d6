# Pair dummies seen by LVS as two extra devices

**Seen:** the first bfo_pair layout had two dummy fingers at each end of each row, sharing
diffusion with the row. LVS reported 6 nfet_01v8 against 4, with tail_c and tail_b carrying
two extra source/drain terminals each.

**Cause:** a dummy that shares diffusion with a row whose end strips are sources has its drain
and source on the tail and its gate on vss. LVS drops a dummy only when all its terminals are
on one net.

**Fix:** each row's dummies are a separate two-finger device 0.27 um away, every terminal on
vss, inside one tap ring copied from the kit generator's ring for the whole width.
