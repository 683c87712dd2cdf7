# Stacked PMOS loads broke the trim range

**Seen.** With stacked L = 4 um PMOS loads, the node-1 cutoff at code 0 fell to 39 MHz against the 65 MHz needed (node-1 scratch testbench, schematic).

**Cause.** Node 1 carries four transconductor outputs, and the long loads put about 1.1 pF a side on it, more than half the node capacitance.

**Fix.** Single L = 2 um loads at half the vbp current density. This costs about 10 in Gm.Rout, which is recorded in its own note.
