# Buffer well junction only partly extracted

**Seen.** Each follower's isolated p-well is 363 um2 with 77 um of edge. Magic's extraction of the drawn buffer gives 115 fF from outp (and from outn) to vdd. Of this, 43.6 fF is the p-well to deep n-well term and about 72 fF is wiring between the source and drain strips and straps.

**Cause.** The kit's Magic technology carries the p-well to deep n-well junction as a linear area capacitance of 0.12 fF/um2, with no edge term and no bias dependence. The kit's diode model (sky130_fd_pr__model__parasitic__diode_pw2dn) gives 94 fF of area and 21 fF of edge at the 1.26 V reverse bias of tt (outputs at 0.54 V), 115 fF a side in all.

**Fix.** None in the cell, because ideal elements fail LVS. The missing 71 fF a side from outp and outn to vdd was carried by the top level's estimated loads in place of the 100 fF a side that they carried before the buffer was drawn. Since the top is drawn, whose schematic holds no ideal element, the testbench fixture adds it at the output pins (benches/fixture.spice), for the transistor filter and the Verilog-A model alike, and the model's buffer block run no longer carries it. At 1 MHz into 1 pF this does not move the buffer's own gain row (-0.43 dB at tt).
