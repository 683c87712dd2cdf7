# Command testbenches on the drawn top

**Seen.** Once the filter's configuration listed the drawn top, the stability testbench stopped at tt with `.nodeset syntax error` on `v(xdut.xladder.n1p)`, and the trim and model testbenches, which include the same nodesets, could not run either (`signoff sim` of the stability testbench at tt, drawn top extracted). The plain decks, which probe the same nets, ran.

**Cause.** signoff turns a plain deck's schematic paths into the flat extraction's names, but a deck that a command testbench writes itself reaches ngspice as written. In the flat extraction the ladder's nets are named with the path joined by underscores (`xladder_n1p`), so `xdut.xladder.n1p` names no node.

**Fix.** The command testbenches take the nodesets from `maalowpass.ngspice.operating_point`, which writes every `xdut` path as the netlist names it: unchanged for the schematic top, joined with underscores for a flat one. The stability testbench finds the cmc joint resistors in whichever subcircuit holds them, so the same code runs on the schematic and on the extraction.

**Seen next.** The model's first route capacitance for node 3 was 92.5 fF a side against 56.3 fF once corrected, because it put the buffer's input wiring in twice (model testbench at tt, drawn top extracted).

**Cause.** The route was the node's capacitance in the top's extraction less the wiring of the ladder's leaves only. The buffer's extracted input wiring, about 36 fF a side, is already in the buffer's block run, so it was counted once there and once more as route.

**Fix.** Every leaf that the top instantiates, the bias and the buffer included, has its own wiring taken out. Node 3's route is then 56.3 fF a side, and the model's cutoff at code 31 rose from 37.23 to 37.30 MHz against 37.50, with the model within 0.63 % of the transistors at tt (model testbench at tt, drawn top extracted).
