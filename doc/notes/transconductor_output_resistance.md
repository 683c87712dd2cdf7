# Transconductor Gm.Rout below its budget

**Seen.** Gm.Rout of the unit transconductor is 58 at tt (transconductor testbench, schematic), against the budget of 150 at every corner.

**Cause.** The nfet_01v8_lvt input devices at 70 uA have an Early voltage near 10 V, even at L = 2 um. The degeneration raises their output resistance only by about the ratio of the resistor to 1/gm, and the PMOS loads add about 3 uS a side. A PMOS cascode has no headroom at 1.7 V.

**Attempts.** Three changes were simulated on the transconductor testbench at tt (schematic):

| Change | Gm.Rout |
|---|---|
| none (lvt pair W = 20 um, L = 1 um, loads L = 2 um) | 58 |
| stacked L = 4 um PMOS loads | slightly higher, but the trim range broke (see the note on stacked loads) |
| nfet_01v8 pair at L = 1 um | 84 |
| lvt pair at L = 2 um | 74 |
| nfet_01v8 pair at L = 2 um, loads at L = 4 um, cmc loads at L = 2 um | 104 |

The three attempts were run again on the present cells and kept as records of the transconductor_gain row (the transconductor testbench at tt, schematic): 84.7 with the nfet_01v8 pair at L = 1 um, 70.6 with the lvt pair at L = 2 um, and 82.7 for the third change, which now needs the bias's vbp and vbs references at L = 4 um too so that the longer loads still mirror them. The unchanged cell gives 58.2 there.

A standard-threshold pair cannot serve the input transconductors, whose sources sit near 0.25 V at a 0.9 V input common mode, and the cells must stay identical. An NMOS cascode needs about 0.25 V between the pair's sources and the cascode's source, to carry the input swing, which leaves an internal node at vcm no room to swing.

**Fix.** The row stays open in signoff/pending. The input transconductors are made about 8 % stronger (degeneration segments of 2.0 um against 2.5 um), which makes up for the ladder's loss. The passband gain is -0.16 to -0.36 dB over the three corners and both loads (ac testbench, schematic).
