# Whole-filter cutoff above the node-1 estimate

**Seen.** With the bank sized from a node-1 estimate (plate 18.4 um square, unit 4.38 um square), the whole filter gave 84.8 MHz at code 0 and 41.7 MHz at code 31 at tt, and the largest step was 3.25 % (trimlaw testbench, schematic).

**Cause.** Nodes 2 and 3 carry fewer transconductors than node 1, so their parasitic capacitance is smaller and their share of fixed capacitance lower. The cutoff rises and the ratio of the array to the fixed capacitance grows.

**Fix.** A plate of 22.6 um square and a unit of 4.29 um square. The filter then spanned 65.1 to 37.1 MHz at tt with the largest step 2.40 %.

**Seen next.** At ss_cold the step from code 0 to code 1 was 2.53 % (trimlaw testbench in a whole sign-off run, schematic), because the MIM edge term enlarges the small units more than the plate.

**Fix.** A plate of 22.85 um square and a unit of 4.24 um square. The largest step is now 2.43 % at ss_cold and 2.31 % at tt, and the filter spans 64.1 to 37.1 MHz at tt.

**Seen next.** With the integrator drawn and extracted in all three nodes, the filter spanned 60.4 to 35.9 MHz at tt with the old sizes (trimlaw testbench, extracted integrator), so code 0 missed its row. After the wire estimates of the schematic cells were raised to the extracted values, the span was 58.8 to 35.8 MHz.

**Fix.** A unit of 4.20 um square and a plate of 20.24 um square, in schematic and layout. The filter spans 63.21 to 37.16 MHz at tt, 1.1 % and 0.9 % inside the two rows, and the largest step is 2.39 % at ss_cold, with 2.03 % from code 7 to 8 and 1.76 % from code 15 to 16 there (trimlaw testbench, extracted integrator).

