# maalowpass

maalowpass is a trimmed, low-noise third-order Butterworth gm-C low-pass filter IP on SKY130. It sits between the transimpedance amplifier and the slicer of a 100 Mb/s optical receiver, and holds a 50 MHz cutoff within 4 % at every corner after a 5-bit production trim. A static mode pin halves the cutoff to 25 MHz with the same trim code.

The filter is a leapfrog ladder of eight identical source-degenerated transconductors on three capacitor nodes (C, 2C, C). The degeneration resistors and the resistor of the constant-gm bias are the same res_high_po, so Gm tracks 1/R and the cutoff Gm/C tracks only the R.C product. One trim code written at 27 C and 1.8 V therefore holds over temperature and supply. A binary cap_mim_m3_1 array on every node, switched by nfet_01v8, trims R.C once in production. The IP contains no logic. The trim code is static on five pins, and the trim procedure runs on the tester.

Every transconductor is built as two matched halves, A and B, each with its own source nodes, degeneration strings, tails and fixed loads. In the 25 MHz mode (mode high) the bias holds half B's tail gates (vbn_b) at vss and its fixed-load gates (vbp_b) at vdd, so every Gm halves while every capacitor stays, and the cutoff halves with the trim law unchanged. Half of every cmfb's tail fingers sit on vbn_b too, so the cmfb current halves with the cells' own and each node stays centred. Half B's pair stays on the signal, and its gates lose some of their capacitance when it is off, so every bank carries one more MIM unit a side that the mode pin switches in. No switch sits in the signal path.

## 1 Block diagram

```
              +---------------- node 1 ----------------+     node 2 (2C)      node 3
 inp, inn --> | Gm x2 (+Vin)  Gm (-V1) termination      | V1   Gm (+V1)   V2   Gm (+V2)   V3
 200 ohm      | Gm (-V2)                   C + trim     |----> Gm (-V3)  ----> Gm (-V3) ----> buffer --> outp, outn
              +-----------------------------------------+      2C + trim       C + trim       5-10 kohm || 1 pF
 bias: constant-gm core on res_high_po -> vbn (tails), vbp (loads), vbs (buffer sinks), vcm divider
       mode switches -> vbn_b, vbp_b (half B of every cell: vbn and vbp at mode 0, vss and vdd at mode 1)
```

## 2 Results

The table below holds the binding rows, the five of least margin to their limit in each mode, from `signoff run signoff/maalowpass.toml` in the CI run of a clean clone (section 6). It is written by `scripts/results_table.py --readme 5` from that run's `spec/values.csv`. The datasheet, `doc/datasheet.rst`, gives every row in its section 4. In every transistor row the three integrators are extracted from the layout (capacitance only), and the five further transconductors, the node-2 bank, the bias and the buffer are schematic with estimated wire loads.

| Mode | Row | Limit | Worst value | Where | Simulated |
|---|---|---|---|---|---|
| 50 MHz | Gm.Rout of the unit transconductor, biased by the constant-gm bias [transconductor_gain] | at least 150 | 51.31, missed | ff_hot | schematic transconductor and bias |
| 50 MHz | cutoff of the Verilog-A model at code 31, held to the range row [model_range_low] | at most 37.5 MHz | 37.34 | tt | Verilog-A model, parameters from block runs of the filter's netlists |
| 50 MHz | cutoff at code 31, at least 25 % below the nominal 50 MHz [trim_range_low] | at most 37.5 MHz | 37.17 | tt | filter: extracted integrators, other blocks schematic |
| 50 MHz | cutoff of the Verilog-A model at code 0, held to the range row [model_range_high] | at least 62.5 MHz | 63.78 | tt | Verilog-A model, parameters from block runs of the filter's netlists |
| 50 MHz | cutoff step between adjacent trim codes, every step [trim_step] | 0 to 2.5 % | 2.446 | ss_cold | filter: extracted integrators, other blocks schematic |
| 25 MHz | cutoff at code 31, at least 25 % below the nominal 25 MHz [trim_range_low_25mhz] | at most 18.75 MHz | 18.55 | tt mode=1 | filter: extracted integrators, other blocks schematic |
| 25 MHz | cutoff at code 0, at least 25 % above the nominal 25 MHz [trim_range_high_25mhz] | at least 31.25 MHz | 31.7 | tt mode=1 | filter: extracted integrators, other blocks schematic |
| 25 MHz | -3 dB frequency with the code written in the 50 MHz mode, held across supply [fc_trimmed_25mhz] | 24 to 26 MHz | 24.67 | tt mode=1 temp=27 vdd=1.7 | filter: extracted integrators, other blocks schematic |
| 25 MHz | -3 dB frequency trimmed in the 25 MHz mode at 27 C and 1.8 V, held across supply [fc_trimmed_in_25mhz] | 24 to 26 MHz | 24.67 | tt mode=1 temp=27 trim_mode=1 vdd=1.7 | filter: extracted integrators, other blocks schematic |
| 25 MHz | cutoff step between adjacent trim codes, every step [trim_step_25mhz] | 0 to 2.5 % | 2.413 | ss_cold mode=1 | filter: extracted integrators, other blocks schematic |

Every locked row is met in the 50 MHz mode, and every row of the 25 MHz mode is met, with the code written in the 50 MHz mode where the row says so. The one row missed is the project row on the unit transconductor's Gm.Rout (51.3 at worst against 150), which stands in `signoff/pending` with its three recorded attempts (`records/transconductor_gain/`) listed as out of reach. The integrator's own configuration, `signoff run signoff/integrator.toml`, judges its one row on the extracted layout with DRC, LVS and extraction, and ends in SIGNOFF PASS.

A .noise run of the trimmed filter at tt (schematic) shows the res_high_po degeneration segments among the noise contributors, so the poly resistors' thermal noise is counted.

## 3 Pins

The pins of the top cell `maalowpass` are listed below.

| Pin            | Direction | Description |
|----------------|-----------|-------------|
| inp, inn       | input     | differential signal at 0.9 V common mode, 200 ohm differential source |
| outp, outn     | output    | buffered differential output into 5 to 10 kohm in parallel with 1 pF |
| trim4 .. trim0 | input     | static trim code, trim4 is the MSB, a higher code lowers the cutoff |
| mode           | input     | static cutoff mode at 1.8 V levels: low for 50 MHz, high for 25 MHz |
| vdd            | supply    | 1.7 to 1.9 V |
| vss            | supply    | ground and substrate |

## 4 Drawn integrator

The integrator (one transconductor, its cmfb and its capacitor bank) is drawn flat in one Magic cell by `layout/integrator.tcl`, which places the kit's device generators from `layout/transconductor.tcl` and `layout/capacitor_bank.tcl` and paints the wires between them. The transconductor and cmfb sit above the MIM matrix with both centre lines on one vertical, so outp and outn are mirror images from the drains to the top plates. The input pair is a cross-quad with dummy fingers, whose upper row is half A and lower row half B, so the whole cell is common-centroid and each half alone cancels the gradient across the rows. The degeneration segments form one row with a dummy at each end, with the strings of the halves in the order A B B A. Each half's tails are one array of 10 um fingers with its p and n drains interdigitated, half A left on vbn and half B right on vbn_b, and the fixed loads of half A and half B are the left and right load rows. Every MIM unit, the mode units included, is one identical tile with its own switch, placed in a checkerboard common-centroid matrix inside a ring of dummy units, with the two fixed plates one each side. The two mode units fill the two places above the centre. `make layout` writes `build/layout/integrator.gds`, which is not committed.

The figures below come from `signoff extract signoff/integrator.toml integrator` of the committed layout (capacitance only).

| Figure | Value |
|---|---|
| area | 14138 um2 |
| wiring capacitance, all nets | 1604 fF |
| outp or outn, besides the MIM units and plates | 247 and 249 fF, of which 64 fF to the other output |
| bottom plate of each trim or mode unit, besides the MIM | 3.92 to 3.95 fF, alike for every bit, the mode unit and both sides |

Most of the bottom-plate load is the plate itself, because the tab from the plate to its switch drain is about 0.4 um long. The estimates of the cells that stay schematic were taken from the extraction of the first drawn integrator: a transconductor's outputs carry 39 fF to vss and 6 fF between them, its inputs 14 fF, and the node-2 bank's outputs 70 fF to vss and 58 fF between them, while its switch drains stand for 2.1 fF of bottom-plate wiring. The redrawn integrator's outputs differ from that extraction by less than 2 fF. With these loads the unit is 4.23 um and the fixed plate 19.96 um square, in schematic and layout (the design note on the trim window after the mode unit).

## 5 Cells and testbenches

One block is one hand-written SPICE subcircuit under `cells/`. Estimated wire loads are plain capacitors in `cells/wires/`, one subcircuit per block, instantiated by the level that uses the block. The drawn integrator carries none, because its extraction holds its wiring.

| Cell | Contents |
|---|---|
| transconductor | two halves, each an nfet_01v8_lvt pair with res_high_po degeneration, split tails (vbn, vbn_b) and fixed PMOS loads (vbp, vbp_b), and PMOS loads on cmc shared by both |
| cmfb | two degenerated pairs comparing each output with vcm, summed into a diode that drives cmc_out, with half of each tail on vbn_b |
| capacitor_bank | one fixed MIM plate, a 5-bit binary array of MIM units and one mode unit a side, each unit switched to vss by its own nfet_01v8 |
| integrator | one transconductor, one cmfb and one capacitor_bank on a node, with cmc_out and cmc on separate ports (drawn) |
| bias | beta multiplier on res_high_po with start-up, a four-unit pfet diode on vbp, a tail reference of 35 load fingers into 32 tail fingers on vbn, a vbs diode, res_high_po divider for vcm, and the mode switches that drive vbn_b and vbp_b |
| buffer | nfet_01v8_lvt source followers with body tied to source, long-L sinks on vbs |
| ladder | three integrators with cmc_out and cmc joined, five more transconductors and a second bank on node 2 |
| maalowpass | bias, ladder and buffer |

The testbenches are plain ngspice decks in `benches/`, with Python posts for the FFT figures. The trim and stability testbenches are Python commands that build their own decks from the corner's models and netlist, with the integrator taken from the sign-off netlist. The stability testbench breaks each node's common-mode loop in a copy of the ladder, between the integrator's cmc_out and cmc ports. The trim command runs the production trim procedure at 27 C and 1.8 V on a circuit that one ngspice session holds loaded, writing each code on the trim pin sources as a tester writes the pins, then measures at the corner's temperature and supply. The trimlaw testbench writes its 32 codes on the same sources. Every filter testbench drives the mode pin from the deck parameter mode (0 unless a row sets 1) through 1 kohm, and the command testbenches read it from their environment. The 25 MHz rows run the same testbenches with mode = 1, and a testbench whose tone follows the cutoff takes the tone as a parameter (frequency for p1db, tone for hd3). The trim command writes the code in the mode that trim_mode names, the 50 MHz mode unless set, and measures in the mode that mode names, so one row holds the 25 MHz mode with the code written at 50 MHz and another with a code written at 25 MHz. The mode testbench powers the filter up in one mode and changes to the other 3 us later, and its post reads how long the node common modes and a 1 MHz tone take to settle. The compression testbenches use a linear sweep of drive amplitude, one transient a point, with the fundamental taken by FFT, after the power-amplifier design tutorial on IHP SG13G2 (section Non-Linear Simulation).

The model testbench is a Python command too. It takes the parameters of the Verilog-A model in `model/` from block runs at the corner, on the same netlists, then compares the model's -3 dB frequency with the transistor filter's at codes 0, 12 and 31. The model is built from a tanh transconductor, a bank with the binary trim law and a follower, compiled by OpenVAF, and wired as the same ladder (datasheet, section 8).

The Python package in `python/maalowpass/` holds the measurements, the model's block runs and fits, and the production trim procedure, with tests in `tests/`. The trim procedure binary-searches the code at which the output at the target cutoff (50 MHz, or 25 MHz for a part used in the 25 MHz mode only) falls 3.01 dB below that at 1 MHz, then writes whichever neighbouring code has its cutoff nearer the target. Where no code crosses, it writes the end code only if that code's cutoff lies within 3 % of the target, and otherwise rejects the part and writes nothing. Before writing, it reads the chosen code once more and rejects the part, writing nothing, when the cutoff estimated from that check reading lies more than 3 % from the target. A test trims a seeded fleet of 2000 synthetic parts whose readings carry 0.1, 0.2 or 0.3 dB rms of noise each and prints how many are rejected and how many are written outside 4 % (datasheet, section 5); it reports those counts and sets no bar on them.

Four faults are planted by the sign-off runs from `tests/faults/`. One leaves out the kick device of the bias and must fail the bias_startup row. One lengthens the unit transconductor's degeneration segments from 2.5 to 3.0 um, in its schematic and in the drawn integrator alike, and must take the model's cutoff at code 0 out of its row. One ties half B's tail and load gates to vbn and vbp, in the schematic and the drawing alike, so that the mode pin does nothing, and must fail the 25 MHz mode's code-31 range row. The fourth draws the units of trim bit 2 with their plates swapped, so that their bottom plates reach the node, and must fail LVS. A fault in a drawn cell patches its layout script with its schematic and rebuilds the layout, because the benches simulate the extraction.

## 6 Use

The commands below do all the set-up, including the Python packages, which install into `build/venv`.

| Command | Effect |
|---|---|
| `make` | the whole filter at the typical corner: power-up and selectivity, passband gain and the trim with cutoff, attenuation and noise |
| `make layout` | the drawn integrator, `build/layout/integrator.gds` |
| `make model` | the Verilog-A model, compiled by OpenVAF into `build/model/maalowpass.osdi` |
| `make check` | the Python tests, the layout and the model, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | each block's shortest testbench at the four crossings of the ranges, in both modes where the block has them, written to `records/crossings.txt` |
| `make ramps` | bias start-up with 10 ns, 1 us and 1 ms supply ramps at the three corners, written to `records/ramps.txt` |
| `make sweep51` | the 51-point swept drive at 10 MHz on transistors at tt at both loads and on the model at the three corners, written to `records/sweep51.txt` |
| `make compression40` | compression at 40 MHz on transistors at tt at both loads and on the model at the three corners, written to `records/compression40.txt` |
| `make plots` | the datasheet's plots in `doc/plots/`, the response at codes 0, 12 and 31 in both modes among them, from the runs that `doc/plots/runs.txt` names |

The project needs the sign-off command `signoff`, ngspice, OpenVAF, Magic, Netgen, KLayout (with its Python module under `PYTHON_EXE` for the layout plot) and the sky130A kit under `PDK_ROOT`, as installed on the design machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`.

In a clean clone of commit 104c217 with an empty home folder, `.ci/run` passed with `make check` taking 2108 s on the 8 cores of the design machine and 192 CPU minutes, which it prints from the shell's children times. The specification check of the whole filter took 1297 s of that, its faults check 603 s and the integrator's configuration 198 s. The run of commit 3f2dde1, which changed only documents, took 2323 s and 210 CPU minutes, so the figures vary by about 10 % from run to run. On the two cores of a CI machine that CPU time needs at least 96 to 105 minutes, inside CI's two hours and above the 30 minutes that CI aims at; it is also above the 130 CPU minutes expected of it, because every row of the 25 MHz mode doubles a testbench of the 50 MHz mode and loading the kit's models takes about 20 s of every ngspice process (the design note on CI time).

## 7 Documents

`doc/datasheet.rst` is the datasheet, with the results of every row, the trim procedure, the drawn integrator, the model and the records. `doc/design_review.rst` keeps the findings of the design review, each with the testbench or run that covers it, and the crossing runs. `doc/notes/` holds a short note on each design failure met, with its cause and fix. `records/` holds the recorded runs that are too long for CI, each with the command that made it.
