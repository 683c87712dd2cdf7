# Supply current of the tail reference

**Seen.** The filter drew 4.32 mA at tt in the 50 MHz mode (`signoff sim` of the function testbench at tt, every leaf extracted under the schematic top), against the design budget of 4.0 mA. The tail reference of the bias took 320 uA of it: 35 pfet feed fingers on vbp into 32 nfet diode fingers on vbn.

**Cause.** The reference was made large to shrink the mismatch term that moves every node at once (design note on the node common mode spread under mismatch), and it is the largest current in the bias.

**Fix.** The reference keeps the cells' own fingers, the fixed loads' 11 um by 2 um pfet as the feed and the tails' 10 um by 1 um nfet as the diode, so it still tracks the cells over corners (design note on the node common mode spread over corners after the split). It is cut to 24 feed fingers into 22 diode fingers, which gives each tail finger 12/11 of a load finger's current, and carries 220 uA. The feed is drawn as one row of 24 fingers with an off dummy at each end, and the diode as a row of 22 fingers with an off dummy at each end, beside the vbs diode as before. The odd row of 17 feed fingers and its extra off dummy are gone. The bias cell is 78.73 um wide and 121.09 um high, against 77.66 by 138.11 um before: 1.08 um wider, because the single feed row is longer than the core row, and 17.02 um lower. Every port stays on its metal-3 line at the top edge, in the same order. The bias's own wiring on vbn falls from 178.1 to 132.4 fF and on vbp from 249.0 to 216.8 fF (`signoff extract`, summed by `scripts/pin_capacitance.py`).

With 12/11 in place of 35/32, the tails carry 0.26 % less current against the loads, and every node moved up by about 3 mV (function testbench at tt: +2.3 to +4.9 mV against -0.7 to +1.6 mV). The cmfb diode fingers are 8.15 um in place of 8.1 um, in the schematic and in the drawn integrator, which moves every node down by 1.6 to 1.8 mV at tt and 1.4 to 2.2 mV at the other corners. A full return to the old centre, about 8.2 um, was not taken. On the 30 fixed-seed samples the lowest node would then have moved from -23.1 mV to about -24.4 mV in the 50 MHz mode (estimated from the shift, not run). At 8.15 um the 90 values of that mode average +0.45 mV.

**Runs.** Every figure below comes from `signoff sim signoff/maalowpass.toml` with every leaf extracted under the schematic top. Supply current and CM error are from the function testbench in the 50 MHz mode and from the mode testbench with mode = 1 in the 25 MHz mode. The mismatch rows are from the offset testbench at tt, 30 samples of signoff's fixed seeds. Both versions ran with the same schematic top, which has no route capacitors. The mode testbench with mode = 0 at tt gave 4.209 mA and +0.5 to +3.1 mV with the 8.15 um diode.

| Figure | 35 into 32, diode 8.1 um | 24 into 22, diode 8.1 um | 24 into 22, diode 8.15 um |
|---|---|---|---|
| supply, tt, 50 MHz mode | 4.321 mA | 4.210 mA | 4.209 mA |
| supply, tt, 25 MHz mode | 3.063 mA | 2.954 mA | 2.954 mA |
| CM error, ss_cold, 50 MHz mode | +4.5 to +6.4 mV | +7.4 to +9.1 mV | +5.9 to +7.8 mV |
| CM error, tt, 50 MHz mode | -0.7 to +1.6 mV | +2.3 to +4.9 mV | +0.7 to +3.1 mV |
| CM error, ff_hot, 50 MHz mode | -7.2 to +0.6 mV | -3.6 to +4.5 mV | -5.7 to +2.2 mV |
| CM error, ss_cold, 25 MHz mode | +4.6 to +5.8 mV | +6.6 to +7.7 mV | +5.6 to +6.8 mV |
| CM error, tt, 25 MHz mode | +1.1 to +2.7 mV | +3.1 to +4.8 mV | +2.0 to +3.7 mV |
| CM error, ff_hot, 25 MHz mode | -2.4 to +2.9 mV | -0.02 to +5.3 mV | -1.4 to +3.9 mV |
| cm_mismatch, 50 MHz mode | -16.3 to +17.3 mV, sigma 7.88 mV | -21.3 to +23.7 mV, sigma 8.65 mV | -23.1 to +22.1 mV, sigma 8.65 mV |
| cm_mismatch_25mhz | -10.1 to +14.4 mV, sigma 6.38 mV | -15.5 to +17.8 mV, sigma 6.92 mV | -16.6 to +16.7 mV, sigma 6.94 mV |

The worst of the 90 values is -23.1 mV in the 50 MHz mode (sample 21) and +16.7 mV in the 25 MHz mode (sample 6), against 25 mV. The samples of the new reference are not the same draws as those of the old one: the input offset changed too (sigma 2.81 to 2.38 mV), which the bias hardly sets, whereas the change of the diode alone left every input offset the same to four digits. With fewer devices, signoff's fixed seeds fall on other devices. Part of the rise of sigma from 7.88 to 8.65 mV is the smaller reference, whose term grows by the square root of 32 over 22, and part is the change of draws, which 30 samples cannot separate. With other draws the worst value moves by a few millivolts, so the margin to 25 mV is small in the 50 MHz mode. A reference of 11 diode into 12 feed fingers (110 uA) would grow the term again and was not tried.

In the filter's configuration the startup testbench, the extracted bias with its estimated loads, settled in 1.166 us at tt in the 50 MHz mode and 1.118 us in the 25 MHz mode. The bias's own sign-off configuration passed DRC in KLayout and Magic, LVS, extraction and bias_startup: 1.279 us at ss_cold, 1.166 us at tt, 1.147 us at ff_hot. The integrator, transconductor and transconductor_input configurations passed again with the new diode, with integrator_p1db at 574.2 mV.

On the drawn top, with the 24 to 22 reference and the 8.15 um diode, the worst node's common-mode phase margin at tt is 81.41 degrees in the 50 MHz mode and 66.12 degrees in the 25 MHz mode, and the 30 mismatch samples give -19.8 to +20.9 mV in the 50 MHz mode and -12.5 to +21.4 mV in the 25 MHz mode (stability and offset testbenches, `signoff sim` at tt, drawn top extracted, which draws other devices for each seed than the schematic top).

The whole configuration's figures on the drawn top are those of the CI run named in section 4 of the datasheet.
