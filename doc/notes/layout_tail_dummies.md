# Tail dummies beside an end drain

**Seen.** The first drawing of the split tails failed LVS with 84 nfet_01v8 in the layout against 80 in the schematic. Each of spa, sna, spb and snb carried one device more than the schematic after parallel merging, and vss carried the gates and bodies of four extra devices.

**Cause.** Each half's tail array has 7 fingers on p and 7 on n, so its drain strips carry 1 2 2 2 fingers on p and 2 2 2 1 on n, and a drain strip of one finger lies at each end. The dummy finger beyond it then sat between that drain and an outer strip on vss, with its gate on vss. Such a dummy is an off device from the source node to vss, which LVS keeps. In the old single array the end strips on both sides of each dummy were vss, so the dummies were shorted and dropped.

**Fix.** The outer strip and the dummy's gate are tied to the end drain, so the dummy's source, drain and gate are on one net and LVS drops it. The dummy still shields the last active finger, and the source node gains only the outer strip's junction.

**Seen next.** With the dummies tied to the end drains, the filter's cutoff at tt was 0.6 % lower than with the same extraction and the dummies' outer diffusion removed (a scratch run of the trimlaw deck at code 0: 63.29 against 63.68 MHz), and the model read 1.1 to 1.3 % high at codes 0, 12 and 31 against 0.1 to 0.8 % on the schematic (model testbench, tt). Each of spa, sna, spb and snb carried 36 um2 of junction with 259 um of edge, more than the single source node of the first drawing carried for both halves (29 um2).

**Cause.** The outer strip tied to the end drain put the dummy's outer diffusion, extracted as 18.85 um2 with 134.6 um of edge, on every source node. Source-node capacitance changes the degenerated pair's Gm near the cutoff, and the model's block runs, which use the schematic cell, do not see it.

**Fix.** The outer strip and the dummy's gate go to vss, so each dummy is an off device on its end drain, and the schematic carries the four dummies (xdummypa, xdummyna, xdummypb, xdummynb). Each source node now carries 15.95 um2 with 114 um of edge, and the model agrees with the transistors within 0.12 to 0.55 % at tt (model testbench, extracted integrator).
