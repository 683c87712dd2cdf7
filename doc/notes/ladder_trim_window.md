# Whole-filter cutoff above the node-1 estimate

**Seen.** With the bank sized from a node-1 estimate (plate 18.4 um square, unit 4.38 um square), the whole filter gave 84.8 MHz at code 0 and 41.7 MHz at code 31 at tt, and the largest step was 3.25 % (trimlaw testbench, schematic).

**Cause.** Nodes 2 and 3 carry fewer transconductors than node 1, so their parasitic capacitance is smaller and their share of fixed capacitance lower. The cutoff rises and the ratio of the array to the fixed capacitance grows.

**Fix.** A plate of 22.6 um square and a unit of 4.29 um square. The filter now spans 65.1 to 37.1 MHz at tt with the largest step 2.40 %.
