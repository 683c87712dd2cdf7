# Trim units joined per bit, off the common centroid

**Seen.** The first drawn bank kept every bit's units in one run down a column, joined by met3 and a met2 lane, and each bottom net carried 5.6 to 5.9 fF a unit besides the MIM (extraction of the bank alone). Bits 0 and 1 sat up to three rows off the matrix centre.

**Cause.** The schematic gave each bit one bottom net a side, so LVS matched only if every unit of a bit was wired to the others, and joining scattered units would have loaded their bottom plates further.

**Fix.** Each unit has its own bottom net and switch in the schematic, which is the same circuit, so every unit is one identical tile and the units are placed as a checkerboard common centroid. Each bottom net now carries 3.92 to 3.94 fF for every bit and side, of which 2.0 fF is to the top plates and 1.1 fF to vss (extraction of the drawn integrator). The generator's contact strip beside each unit is erased and the switch's met1 is kept only where its vias land, which saves about 0.9 fF a unit.
