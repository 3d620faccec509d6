# Band bench voided on the extracted core

**Seen:** the first band runs on the extracted core stopped at every corner with "no such vector
xlo.xcore.xbank.vmid".

**Cause:** the extraction names an inner net of a sub-block by its flattened path with
underscores (xbank_vmid), and the benches probe the schematic's path with dots.

**Fix:** layout/merge_parallel.py, which already merges the fingers of the extraction, renames
every inner net whose name starts with an instance path of the schematic to the dotted path
(xbank.vmid, xbank.xseg0.gate). The nets are also labelled in bfo_core's top cell.
