# Drawn tails below their mirror ratio

**Seen.** With the first drawn integrator in all three nodes, the common mode of every node sat 33 to 34 mV above vcm at tt and up to 51 mV at ss_cold (function testbench, extracted integrator), against 14 mV and less on the schematic.

**Cause.** The tails were drawn as 5 um fingers, while the schematic and the bias reference that they mirror use 10 um fingers (w = 20 um, nf = 2). Magic extracts every finger as its own device, and the kit's model gives a 5 um finger about 6.4 % less current per micrometre than a 10 um finger (a scratch operating point of both at the same bias). The drawn tails therefore carried about 9 uA a side less than the loads expect, which the cmfb could only absorb by raising the node.

**Fix.** The tails are drawn as 10 um fingers, 14 a side, so the extracted tails equal the schematic's. The error is back to 14.4 mV at ss_cold (function testbench, extracted integrator). Every drawn finger now has the width of the schematic's fingers. The fixed loads, drawn as 11 um fingers against 12 um in the schematic of that time, were later written as 11 um fingers in the schematic too, and the tail reference of the bias was built from the same fingers (see the note on common-mode tracking over corners).
