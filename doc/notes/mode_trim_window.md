# Trim window after the mode unit

**Seen.** With the split integrator drawn, a mode unit in every bank and the old unit and plate (4.20 um and 20.24 um square), the filter spanned 62.38 to 36.88 MHz at tt in the 50 MHz mode, so code 0 missed its row, and 31.14 to 18.46 MHz in the 25 MHz mode (trimlaw testbench, extracted integrator).

**Cause.** Every off mode unit adds its MIM in series with its bottom plate, about 3.5 fF a side, and the sixth gate bus made every band of the matrix 0.4 um deeper. Both add fixed capacitance, which lowers the cutoff at every code and narrows the span from 1.70 to 1.69.

**Fix.** A unit of 4.23 um square and a plate of 19.96 um square, in schematic and layout. The filter spans 63.29 to 36.97 MHz at tt in the 50 MHz mode and 31.58 to 18.50 MHz in the 25 MHz mode, 1.0 to 1.4 % inside the four range rows (trimlaw testbench, extracted integrator).

**Seen next.** Once the tail dummies came off the source nodes (the note on tail dummies), the span rose to 63.88 to 37.18 MHz and 31.71 to 18.55 MHz, 2.2, 0.87, 1.5 and 1.05 % inside the four rows. A lower plate would only move the smallest margin from one row to another, so the sizes were kept. The largest step at ss_cold is 2.45 % in the 50 MHz mode and 2.41 % in the 25 MHz mode (trimlaw testbench, extracted integrator).
