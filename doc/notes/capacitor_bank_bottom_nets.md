# Trim units joined per bit, off the common centroid

**Seen.** The first drawn bank kept every bit's units in one run down a column, joined by met3 and a met2 lane, and each bottom net carried 5.6 to 5.9 fF a unit besides the MIM (extraction of the bank alone). Bits 0 and 1 sat up to three rows off the matrix centre.

**Cause.** The schematic gave each bit one bottom net a side, so LVS matched only if every unit of a bit was wired to the others, and joining scattered units would have loaded their bottom plates further.

**Fix.** Each unit has its own bottom net and switch in the schematic, which is the same circuit, so every unit is one identical tile and the units are placed as a checkerboard common centroid. Each bottom net now carries 4.19 to 4.21 fF for every bit and side, of which 2.0 fF is to its own top plate (extraction of the drawn integrator).
