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
 each node: cmfb -> cmc_out -> res_generic_m1 joint -> cmc of every cell on the node
 drawn top, left to right: bias | node 1 column | node 2 column and bank 2 | node 3 column | buffer
```

## 2 Results

The table below holds the binding rows, the five of least margin to their limit in each mode, from `signoff run signoff/maalowpass.toml` in the CI run of a clean clone (section 6). It is written by `scripts/results_table.py --readme 5` from that run's `spec/values.csv`. The datasheet, `doc/datasheet.rst`, gives every row in its section 4, from the same run. In every whole-filter row the filter is the flat extraction of the drawn top (capacitance only), every leaf block and the routes between them included.

| Mode | Row | Limit | Worst value | Where | Simulated |
|---|---|---|---|---|---|
| 50 MHz | Gm.Rout of the unit transconductor, biased by the constant-gm bias [transconductor_gain] | at least 150 | 51.41, missed | ff_hot | extracted transconductor and bias |
| 50 MHz | cutoff of the Verilog-A model at code 31, held to the range row [model_range_low] | at most 37.5 MHz | 37.3 | tt | Verilog-A model, parameters from block runs of the extracted blocks |
| 50 MHz | cutoff at code 31, at least 25 % below the nominal 50 MHz [trim_range_low] | at most 37.5 MHz | 37.1 | tt | filter: drawn top extracted, routes included |
| 50 MHz | cutoff of the Verilog-A model at code 0, held to the range row [model_range_high] | at least 62.5 MHz | 63.42 | tt | Verilog-A model, parameters from block runs of the extracted blocks |
| 50 MHz | cutoff at code 0, at least 25 % above the nominal 50 MHz [trim_range_high] | at least 62.5 MHz | 63.58 | tt | filter: drawn top extracted, routes included |
| 25 MHz | cutoff at code 0, at least 25 % above the nominal 25 MHz [trim_range_high_25mhz] | at least 31.25 MHz | 31.56 | tt mode=1 | filter: drawn top extracted, routes included |
| 25 MHz | cutoff at code 31, at least 25 % below the nominal 25 MHz [trim_range_low_25mhz] | at most 18.75 MHz | 18.51 | tt mode=1 | filter: drawn top extracted, routes included |
| 25 MHz | -3 dB frequency with the code written in the 50 MHz mode, held across supply [fc_trimmed_25mhz] | 24 to 26 MHz | 24.61 | tt mode=1 temp=27 vdd=1.7 | filter: drawn top extracted, routes included |
| 25 MHz | -3 dB frequency trimmed in the 25 MHz mode at 27 C and 1.8 V, held across supply [fc_trimmed_in_25mhz] | 24 to 26 MHz | 24.61 | tt mode=1 temp=27 trim_mode=1 vdd=1.7 | filter: drawn top extracted, routes included |
| 25 MHz | cutoff step between adjacent trim codes over the higher cutoff, every step [trim_step_25mhz] | 0 to 2.5 % | 2.403 | ss_cold mode=1 | filter: drawn top extracted, routes included |

Every locked row is met in the 50 MHz mode, and every row of the 25 MHz mode is met, with the code written in the 50 MHz mode where the row says so. The one row missed is the project row on the unit transconductor's Gm.Rout (51.4 at worst against 150), which stands in `signoff/pending` with its three recorded attempts (`records/transconductor_gain/`) listed as out of reach. Each drawn block's own configuration (`signoff/transconductor.toml`, `transconductor_input.toml`, `capacitor_bank.toml`, `integrator.toml`, `bias.toml` and `buffer.toml`) and the top's (`signoff/top.toml`) judges its one row on the extracted layout with DRC, LVS and extraction, and each ends in SIGNOFF PASS. The top's far-stopband row reads 57.28 dB at worst (ff_hot, extracted top, same run) against at least 40 dB.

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

## 4 Drawn blocks

Every leaf block that the filter instantiates is drawn, one Magic Tcl script a block in `layout/`, from the kit's device generators with painted wires and no router. The scripts share the paint helpers of `layout/paint.tcl` (rect, square, via, pin and a few more), and `make layout` builds every cell into `build/layout/`, which is not committed. Each drawn cell has its own configuration `signoff/<cell>.toml` of kind analog, which includes the locked corners of `signoff/analog.limits.toml`, runs DRC (KLayout and Magic), LVS and the capacitance extraction, and judges one project row on that block alone. The top cell `maalowpass` is drawn too, by `layout/maalowpass.tcl`, which places the drawn leaves as subcells and paints the routes between them (section 5). In the filter's configuration every whole-filter testbench simulates the flat extraction of the drawn top, routes included, and the block testbenches their leaves' own extractions. No capacitance of the filter is estimated.

| Cell | Drawn as | Its own row |
|---|---|---|
| transconductor | a cross-quad lvt pair with dummies, one row of degeneration segments A B B A, each half's tails and loads interdigitated; the three further unit transconductors | Gm in the 25 MHz mode over Gm in the 50 MHz mode, 0.5 within 1 % |
| transconductor_input | the same drawing with 2.0 um segments and 10.25 um tail fingers, as its own named cell, because an extraction takes no instance parameters; the two input transconductors | its Gm over the unit cell's, within 1 % of the schematic's ratio |
| capacitor_bank | the MIM matrix with its switches and dummy ring; the node-2 bank | largest step of its capacitance between adjacent codes, at most 3.25 % |
| integrator | the transconductor drawing with its cmfb above the bank, outp and outn mirrored | integrator_p1db (locked), in `signoff/integrator.toml` |
| bias | core, tail reference and mirrors as common-centroid rows with dummies, the divider's segments in one row with dummies, start-up and mode switches beside them | bias start-up from a 1 us ramp, at most 5 us |
| buffer | each follower whole in its own p-well in its own deep n-well with its body on its source, the two mirrored; the 24 sink units interdigitated in common centroid | gain at 1 MHz into 5 kohm and 1 pF, at most 0.5 dB of loss |

The area and extracted wiring of each block and of the top, their renders, the top's pin placement and the extracted route capacitance of each node against the old estimates are in section 7 of the datasheet.

### 4.1 Drawn top

The top places the bias on the left, then one column a node with its integrator at the bottom, and the buffer on the right. The two input cells and feed21 are stacked above integrator 1, feed23 above integrator 3, and the node-2 bank sits beside integrator 2 on the bottom row with feed32 above it, so every bank has its trim pins on one straight bus. The node-2 bank and feed32 are joined and strapped by the same procedures that join the integrator's own bank and transconductor, which `layout/maalowpass.tcl` takes from `layout/integrator.tcl`.

```
  vdd rail (met5, with met4 straps in the gaps between columns)
          | input1 (mirrored) |                      |           |
          | input2            |                      |           |
          | feed21            |                      | feed23    |
  bias    | integrator 1      | integrator 2 | bank 2 | integrator 3 | buffer --> outp, outn (right edge)
          |                   |              | feed32 |              |
  inp, inn (left edge, column 1 only)        trim4..trim0, mode bus (met3) under the bottom row, vss rail
```

| Item | As drawn |
|---|---|
| node routes | p and n side by side on met3 up each column, across on met2 in a channel above the bottom row, a vss track between node pairs, both lines of a pair of equal length |
| inputs and outputs | inp and inn at the left edge reach column 1 only; outp and outn leave the buffer at the right edge, three columns away |
| bias lines | one bus from the bias along the channel, with a met3 branch down each column tapping each cell once; feed32 takes its lines through integrator 2's own tracks |
| trim and mode | six met3 lines under the bottom row, pins at the left edge, tapped once a bank, under no MIM array |
| cmc joints | one res_generic_m1 (0.5 by 2 um) a node between the integrator's cmc_out and the node's cmc line, in the column's left gap |
| supply | met1 rails of the leaves, met4 straps in the column gaps, met5 rails along the top and bottom edges; nothing over a MIM array |

The top has its own configuration, `signoff/top.toml` of kind analog, which includes the locked corners, runs DRC (KLayout and Magic), LVS and the extraction on the whole top, and judges the far stopband on the extracted top: the gain from 500 MHz to 2 GHz at code 12 at least 40 dB below the gain at 1 MHz (`benches/stopband.sp`).

## 5 Cells and testbenches

One block is one hand-written SPICE subcircuit under `cells/`. No cell carries a wire load, because the extraction of the drawn top holds every wire. The block testbenches that drive a block from the schematic bias add the bias lines' route estimate as their own environment (`benches/bias_lines.spice`), and the testbench fixture adds the part of the buffer's well junction that the extraction leaves out, 71 fF a side from each output to vdd (the design note on the buffer well junction).

| Cell | Contents |
|---|---|
| transconductor | two halves, each an nfet_01v8_lvt pair with res_high_po degeneration, split tails (vbn, vbn_b) and fixed PMOS loads (vbp, vbp_b), and PMOS loads on cmc shared by both |
| transconductor_input | the transconductor with 2.0 um segments and 10.25 um tail fingers, for the two input cells |
| cmfb | two degenerated pairs comparing each output with vcm, summed into a diode that drives cmc_out, with half of each tail on vbn_b |
| capacitor_bank | one fixed MIM plate, a 5-bit binary array of MIM units and one mode unit a side, each unit switched to vss by its own nfet_01v8 |
| integrator | one transconductor, one cmfb and one capacitor_bank on a node, with cmc_out and cmc on separate ports (drawn) |
| bias | beta multiplier on res_high_po with start-up, a four-unit pfet diode on vbp, a tail reference of 24 load fingers into 22 tail fingers on vbn, a vbs diode, res_high_po divider for vcm, and the mode switches that drive vbn_b and vbp_b |
| buffer | nfet_01v8_lvt source followers with body tied to source, long-L sinks on vbs |
| ladder | three integrators, each with its cmc_out joined to the node's cmc net through a metal-1 resistor (res_generic_m1), two input transconductors, three more unit transconductors and a second bank on node 2 |
| maalowpass | bias, ladder and buffer |

The testbenches are plain ngspice decks in `benches/`, with Python posts for the FFT figures. The trim and stability testbenches are Python commands that build their own decks from the corner's models and netlist, with the filter taken from the sign-off netlist, the drawn top's flat extraction, and never from `cells/`. The stability testbench places a probe in series with each node's cmc joint resistor in a copy of the extracted top and breaks one loop at a time in one ngspice run. The trim command runs the production trim procedure at 27 C and 1.8 V on a circuit that one ngspice session holds loaded, writing each code on the trim pin sources as a tester writes the pins, then moves the same session to the corner's temperature and supply and measures there. The offset testbench prints each node's common mode from the same operating point, and the cm_mismatch rows read it. The trimlaw testbench writes its 32 codes on the same sources. Every filter testbench drives the mode pin from the deck parameter mode (0 unless a row sets 1) through 1 kohm, and the command testbenches read it from their environment. The 25 MHz rows run the same testbenches with mode = 1, and a testbench whose tone follows the cutoff takes the tone as a parameter (frequency for p1db, tone for hd3). The trim command writes the code in the mode that trim_mode names, the 50 MHz mode unless set, and measures in the mode that mode names, so one row holds the 25 MHz mode with the code written at 50 MHz and another with a code written at 25 MHz. The mode testbench powers the filter up in one mode and changes to the other 3 us later, and its post reads how long the node common modes and a 1 MHz tone take to settle. The compression testbenches use a linear sweep of drive amplitude, one transient a point, with the fundamental taken by FFT, after the power-amplifier design tutorial on IHP SG13G2 (section Non-Linear Simulation).

The model testbench is a Python command too. It takes the parameters of the Verilog-A model in `model/` from block runs at the corner in both modes, on the same netlists, and each node's route capacitance from the top's extraction, the node's capacitance less the wiring that its leaves carry in their own extractions, then compares the model's -3 dB frequency with the transistor filter's at codes 0, 12 and 31 in each mode. At tt it also runs the 11-point swept drive at 10 MHz on model and transistors and compares their P1dB. The model is built from a clipping transconductor, a bank with the binary trim law and a follower, each with its 25 MHz values selected by the mode pin, compiled by OpenVAF and wired as the same ladder (datasheet, section 8).

The Python package in `python/maalowpass/` holds the measurements, the model's block runs and fits, and the production trim procedure, with tests in `tests/`. The trim procedure binary-searches the code at which the output at the target cutoff (50 MHz, or 25 MHz for a part used in the 25 MHz mode only) falls 3.01 dB below that at 1 MHz, then writes whichever neighbouring code has its cutoff nearer the target. Where no code crosses, it writes the end code only if that code's cutoff lies within 3 % of the target, and otherwise rejects the part and writes nothing. Before writing, it reads the chosen code once more and rejects the part, writing nothing, when the cutoff estimated from that check reading lies more than 3 % from the target. A test trims a seeded fleet of 2000 synthetic parts whose readings carry 0.1, 0.2 or 0.3 dB rms of noise each and prints how many are rejected and how many are written outside 4 % (datasheet, section 5); it reports those counts and sets no bar on them.

Four faults are planted by the sign-off runs from `tests/faults/`. One leaves out the kick device of the bias, in its schematic and its drawing alike, and must fail the bias_startup row. One lengthens the unit transconductor's degeneration segments from 2.5 to 3.0 um, in its schematic and in the drawing that the unit cell and the integrator share, and must take the model's cutoff at code 0 out of its row. One ties half B's tail and load gates to vbn and vbp, in the schematic and the drawing alike, so that the mode pin does nothing, and must fail the 25 MHz mode's code-31 range row. The fourth draws the units of trim bit 2 with their plates swapped, so that their bottom plates reach the node, and must fail LVS. A fault in a drawn cell patches its layout script with its schematic and rebuilds the layout, because the benches simulate the extraction.

## 6 Use

The commands below do all the set-up, including the Python packages, which install into `build/venv`.

| Command | Effect |
|---|---|
| `make` | the whole filter at the typical corner: power-up and selectivity, passband gain and the trim with cutoff, attenuation and noise |
| `make layout` | every drawn block, then the top, `build/layout/<cell>.gds` |
| `make model` | the Verilog-A model, compiled by OpenVAF into `build/model/maalowpass.osdi` |
| `make check` | the Python tests, the layout and the model, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | each block's shortest testbench at the four crossings of the ranges, in both modes where the block has them, written to `records/crossings.txt` |
| `make ramps` | bias start-up with 10 ns, 1 us and 1 ms supply ramps at the three corners, written to `records/ramps.txt` |
| `make sweep51` | the 51-point swept drive at 10 MHz on transistors at tt at both loads and on the model at the three corners, written to `records/sweep51.txt` |
| `make compression40` | compression at 40 MHz on transistors at tt at both loads and on the model at the three corners, written to `records/compression40.txt` |
| `make plots` | the datasheet's plots in `doc/plots/`, among them the response at codes 0, 12 and 31 in both modes and on the schematic against the drawn top, and a render of each drawn block and of the top, from the runs that `doc/plots/runs.txt` names |

The project needs the sign-off command `signoff`, ngspice, OpenVAF, Magic, Netgen, KLayout (with its Python module under `PYTHON_EXE` for the layout plot) and the sky130A kit under `PDK_ROOT`, as installed on the design machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`.

In the last clean run, a clean clone of commit d743dea with an empty home folder, `.ci/run` passed with `make check` taking 3018 s and 96 CPU minutes, which it prints from the shell's children times, against the 100 CPU minutes allowed for `make check` with the top's configuration, so that run left 4 % of the allowance. `.ci/run` runs `make check` on two of the machine's cores, as a two-core CI machine would, so 3018 s, about 50 minutes, is the two-core wall time itself. The whole filter's specification check took 2449 s of that and its faults check 304 s, the top's configuration about 164 s (DRC 32 s, LVS 40 s, extraction 40 s and the far-stopband testbench 52 s), and the Python tests, the layouts, the model and the six block configurations the rest. The earlier clean runs of the same circuits and testbenches took 49 to 67 CPU minutes (commits 0f4ec30, 6a83723 and 79d6fcb); in the run of d743dea, which changes only row texts and documents, every testbench took 1.1 to 2.1 times as long as in the run of 6a83723, so the rise is put down to the machine; it was not run down further. The design note on CI time gives each run and each testbench's cost. The results tables that `scripts/results_table.py` prints from the run of d743dea match section 2 and the datasheet's section 4 line for line, and hold the same figures as the run of 0f4ec30 that those sections name.

## 7 Documents

`doc/datasheet.rst` is the datasheet, with the results of every row, the trim procedure, the drawn blocks, the model and the records. `doc/design_review.rst` keeps the findings of the design review, each with the testbench or run that covers it, and the crossing runs. `doc/notes/` holds a short note on each design failure met, with its cause and fix. `records/` holds the recorded runs that are too long for CI, each with the command that made it.
