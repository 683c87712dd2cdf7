=====================================
maalowpass design review of the plan
=====================================

1. Method
=========

The plan was checked against the requirements by reading and hand calculation, without simulation. Each finding gives a case that fails, its severity, the change made to the plan and the testbench or run that covers it. Findings 10 to 14 come from a review of the layout, model and fault plan, and findings 15 and 16 from a second reading of the plan. Findings 17 to 21 come from a review of the plan for the 25 MHz mode and the drawn leaf cells, and finding 22 from a review of the verification budget. Findings 23 to 26 come from a review of the plan for the drawn top and the fourth-order variant. The drawn top is built and runs cover findings 23 and 24, while the fourth-order variant is not built yet, so no run covers findings 25 and 26 yet.

2. Findings
===========

The table below lists every finding that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tails of 90 uA against Gm = 314 uS clip near 287 mV peak differential, and at ss_cold the unit compresses between 268 and 320 mV, which leaves the 250 mV row to luck.
     - Blocks a row
     - Tails of 2 x 140 uA, so that tail current over Gm is at least 330 mV at ss_cold. One integrator alone must reach 325 mV.
     - integrator testbench (integrator_p1db row), p1db row at both loads and every corner, hd3 row.
   * - 2
     - At Gm.Rout = 100 the ladder loses 0.35 dB and the follower up to 0.63 dB at ss_cold, about -1.03 dB with 5 kohm.
     - Blocks a row
     - Gm.Rout of at least 150, input transconductors about 4 % stronger through a shorter degeneration resistor, follower gm of at least 7 mS at ss_cold.
     - passband_gain row at 5 and 10 kohm, transconductor_gain row at every corner.
   * - 3
     - Node 1's cmfb drives eight load gates, which puts the cmc pole near 24 MHz against a crossover near 57 MHz, about 23 degrees of margin.
     - Blocks a row
     - Each load is split into a fixed part on vbp (about 80 %) and a part on cmc (about 20 %).
     - cmfb_phase_margin row (six margins).
   * - 4
     - Node capacitance sets the dominant pole, so at code 0 the crossover rises and the margin falls. A function testbench that reads only differential tones passes a ringing CM loop.
     - Loses margin
     - Each node is checked at codes 0 and 31, and the function testbench prints each node's common-mode error.
     - cmfb_phase_margin row, cm_error row.
   * - 5
     - The MIM edge term moves a 37 fF unit by a further 4.4 %. A fixed capacitance built of units leaves ss with 47.8 MHz at code 0, and ff with 50.6 MHz at code 31.
     - Loses margin, can block fc_trimmed
     - One large fixed plate a side, code 0 at 65 MHz and code 31 at 37 MHz at tt, every step checked at every corner, and an end code written and reported where nothing crosses.
     - trim_step, trim_range_high and trim_range_low rows, fc_trimmed row, trim procedure tests of a crossing beyond code 31.
   * - 6
     - Saturation voltages of devices fed from the constant-gm bias are about 1.4 times typical at ff_hot, where a tail sized for 0.2 V at tt lacks up to 90 mV at the input trough.
     - Loses margin
     - Headroom worked at ff_hot and at ff, 85 C, 1.7 V. Input tails at most 0.12 V saturation voltage there, loads at most 0.24 V at tt.
     - p1db and passband_gain rows at ff_hot, and the crossing run at ff, 85 C, 1.7 V.
   * - 7
     - A beta multiplier stuck at zero still draws divider current that follows the ramp, so a 90 % rule on supply current passes it.
     - A row passes while the circuit is wrong
     - The testbench compares a mirrored tail current of the ramp run with the same current of a forced-start run, and prints no figure below 90 %.
     - bias_startup row, and a planted fault that removes the start-up device.
   * - 8
     - The CI estimate of 40 CPU minutes left out 66 compression transients, 30 mismatch runs and the trim searches.
     - Cosmetic
     - Tones start after the filter has settled, transients stay short, and the estimate is about 100 CPU minutes.
     - CI run time, recorded in the README.
   * - 9
     - Checked and found sound: the ladder's signs give the third-order Butterworth response with 36.1 dB at 200 MHz, thermal noise near 190 uV, -3.3 % and +1.3 % of cutoff over temperature from the resistor, and clamping of off trim switches below 1 % of the capacitor current.
     - None
     - None needed.
     - trim and trimlaw rows.
   * - 10
     - The trim and stability testbenches included the integrator from its schematic file, and the stability testbench rebuilt it from that text, so five rows would have been judged on a schematic integrator about 51 fF a side lighter than the drawn one.
     - A row passes while the circuit is wrong
     - The command testbenches list the integrator among their cells and take it only from the sign-off netlist. The ladder no longer includes the integrator, and the common-mode loop is broken in a copy of the ladder between the integrator's cmc_out and cmc ports.
     - trim and stability rows, whose runs name every schematic cell and leave out the integrator, which is simulated from its extraction.
   * - 11
     - A model node capacitance taken from a lone integrator reads about 6 % low and one taken from node 1 in the filter about 15 % high, against 3 % allowed.
     - Blocks a row
     - The model's transconductor carries its own input and output capacitance, added on every node it drives or reads.
     - model_agreement row at codes 0, 12 and 31 at every corner, and the model's block runs (section 5).
   * - 12
     - A slip in the input cells' degeneration moves the passband gain but hardly the cutoff referred to it, so the planted model fault would not be caught.
     - Blocks the faults check
     - The model fault slips the unit transconductor's degeneration, and the model bench prints its cutoff at codes 0 and 31 as rows.
     - The unit_degeneration fault, which must fail the model_range_high row (section 5).
   * - 13
     - Bottom-plate wiring cuts each unit's step by about 2.3 % a femtofarad, so 2.6 fF more than the estimate closes the trim window, and heavier wiring on the small bits widens the 15 to 16 step at ss_cold.
     - Loses margin, can block the range and step rows
     - Every unit is one identical tile with its own switch and bottom net, placed in a common-centroid matrix, and the window is re-centred on the extracted filter with the unit and the plate together.
     - trim_step, trim_range_high and trim_range_low rows on the extracted filter, and the extracted bottom-plate load of every unit (section 4).
   * - 14
     - The integrator testbench reached the bias and the wire subcircuits only through files that the drawn integrator no longer includes, so its row could not run.
     - Blocks a row
     - The integrator testbench includes the bias and the wire files it uses, and the ladder includes its own wire files.
     - integrator_p1db row of the integrator's own sign-off configuration, on the extracted layout.
   * - 15
     - Slow transistors with low res_high_po at 85 C and 1.7 V raise saturation voltages to about 1.53 times typical while thresholds rise, so the PMOS loads and the input tails can leave saturation. The locked corners never pair slow devices with low passives.
     - Loses margin
     - Crossing runs of slow devices with low passives (85 C, 1.7 V) and fast devices with high passives (0 C), with the headroom of section 5 of the plan worked for the first.
     - Crossing runs (section 3), recorded by ``make crossings``.
   * - 16
     - A tester reading with an open 50 MHz path is 40 dB low at every code, so nothing crosses and code 0 is written with the cutoff 30 % high. Both readings stuck equal write code 31. A part still at 55 MHz at code 31 is written too.
     - A part passes while it is wrong
     - An end code is accepted only where its estimated cutoff lies within 3 % of 50 MHz. Otherwise the part is rejected and no code is written. Readings that do not fall with code are rejected.
     - Trim procedure tests of an open high path, stuck equal readings and an out-of-range part.
   * - 17
     - At tt in the 25 MHz mode, code 31 sits 0.9 % inside its row once Gm halves, and the off half's gates lose 2 to 4 % of a node's capacitance, which lifts code 31 past 18.75 MHz and every step at ss_cold and at the fast crossing towards 2.5 %.
     - Fails rows
     - Each bank gains a mode unit switched in by the mode pin, sized on the extracted filter, so that one code serves both modes. The 50 MHz window is re-centred for the off mode unit's bottom-plate load.
     - trim_range_high_25mhz, trim_range_low_25mhz, trim_step_25mhz, fc_trimmed_25mhz and fc_temperature_25mhz rows, and ``make crossings`` in both modes (section 6).
   * - 18
     - Once the transconductor is drawn, the input cells' instance parameters (lseg 2.0 um and wider tails) cannot reach an extraction, so they become unit cells and the passband gain at ff_hot and 5 kohm falls past -1 dB.
     - Fails a row
     - A named cell, transconductor_input, with those parameters fixed in its schematic and its drawing.
     - The transconductor_input configuration's own row (its Gm over the unit cell's against the schematic's ratio) and the passband_gain row at both loads with every leaf extracted (section 7).
   * - 19
     - In the 25 MHz mode each cell's tails carry 70 uA a side against 55 uA of fixed load, so with the cmfb unchanged its sense pairs must unbalance by about 8 uA, about 130 mV of node common-mode error.
     - Fails rows
     - Half of every cmfb's tail fingers sit on vbn_b, so the diode current halves with the cells' own.
     - cm_error_25mhz, cm_mismatch_25mhz and cmfb_phase_margin_25mhz rows, and the mode_change row (section 6).
   * - 20
     - Once a cell is drawn, the benches simulate its extraction, so a fault patched into its schematic alone changes only the LVS reference. The mode fault would then fail LVS rather than its row, and a degeneration slip would pass LVS and never reach the simulated circuit.
     - Voids the faults check
     - A circuit fault in a drawn cell patches its layout script and its schematic alike, and the sign-off rebuilds the layout (build = "make layout").
     - The three circuit faults of the sign-off run, each patching a drawn cell's layout script and its schematic and rebuilding the layout: mode_ignored and unit_degeneration the transconductor drawing that the unit cell and the integrator share, bias_no_kick the drawn bias (section 7).
   * - 21
     - The two followers of the buffer in one deep n-well share a p-well whose body ties go to outp and to outn, which shorts the output.
     - Fails LVS
     - Each follower whole in its own p-well inside its own deep n-well, the two mirrored, with only the sinks interdigitated.
     - The buffer configuration's LVS and its own gain row into 5 kohm and 1 pF (section 7).
   * - 22
     - The configuration makes about 237 runs and 294 ngspice processes, and at the assumed 20 s of model loading a process that alone exceeds the 90 CPU minutes planned for the whole filter. The clean run of 23fdcb8 took 311 CPU minutes. Each operating point of the filter took about 1800 iterations, and the transients held steps of 0.1 to 1 ns.
     - Budget impossible
     - Nodesets on the bias lines, node pairs, cmc nets and outputs, the coarsest transient steps and shortest records that keep every printed figure, KLU in the transients, the cm_mismatch rows read from the offset testbench's operating point, one trim session a run and one stability deck.
     - The CPU minutes that ``.ci/run`` prints for ``make check`` on two cores, 45 in the clean run of commit 5936418 (56, 55, 60 and, on a slower machine, 81 in four earlier clean runs of the same testbenches, with the same figures), 49 in the clean run of commit 0f4ec30 on the drawn top with the top's configuration, 63 and 67 in the clean runs of commits 6a83723 and 79d6fcb on another machine with the same testbenches and figures, and 96 in the clean run of commit d743dea with the same testbenches and figures, in which every testbench ran 1.1 to 2.1 times as long as in that of 6a83723, against 100 allowed, with each testbench's runs, processes and CPU time in the design note on CI time.
   * - 23
     - A tail reference drawn with fingers of another size than the cells' (half the width, twice the length) stops tracking the cells' tails and loads over corners; 1 % of tail-to-load error moves a node by about 14 mV against a cm_error of -7.2 mV worst.
     - Fails rows
     - The reference keeps the cells' own fingers, fewer of them, in the cells' ratio of 11 diode to 12 feed fingers, and the cmfb diode re-centres the nodes.
     - cm_error at the three corners and cm_mismatch in both modes, supply_current and supply_current_25mhz in the CI run of commit 0f4ec30 on the drawn top, and ``make crossings`` (section 8).
   * - 24
     - Once the top is drawn and the route estimates of cells/wires go, the model's block runs and the trim, stability and model commands, which include cells/maalowpass.spice or copy cells/ladder.spice, have no circuit for the routes.
     - Check cannot run, then rows fail
     - Every command testbench takes the top from the sign-off netlist; the model takes each node's route capacitance from the top's extraction; the stability testbench breaks each CM loop at the top's cmc joint resistor.
     - model_agreement, model_range_high, model_range_low, the unit_degeneration fault and cmfb_phase_margin in the CI run of commit 0f4ec30 on the drawn top (section 8).
   * - 25
     - In the fourth-order variant, swapping the integrators of nodes 1 and 2 moves the shape by only 0.08 to 0.35 dB, under the 0.5 dB limit, so a fault judged on the shape row would pass.
     - Voids the faults check
     - The fault node_banks_swapped must fail the variant's trim_range_low, which the swap moves by 6 to 12 %.
     - Not run yet: the fourth-order variant is not built (signoff/pending: fourth_order). It is to be covered by the faults check of the variant's configuration.
   * - 26
     - Checked and found sound by hand: the fourth-order node equations, its cell and cmfb counts, gain, attenuation at four times the cutoff, plate sizes, CM crossover, supply, noise and the cmc joint resistor through LVS and extraction.
     - None
     - None.
     - Not run yet: the fourth-order variant is not built (signoff/pending: fourth_order). Its rows are to run in the variant's configuration.

3. Crossing runs
================

The crossings of finding 15 are run outside CI. The first runs below were made before the integrator was drawn.
Each was a scratch run of the schematic with the kit's corner files crossed by hand, at 5 kohm, using the ac and p1db testbenches and the trim command of the sign-off configuration. The trim ran at 27 C and 1.8 V and the figures were taken at the crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - -3 dB frequency
     - Gain at 1 MHz
     - Input P1dB
     - Input tail VDS at rest, VDSsat
     - Load VSD, VSDsat
   * - ss, low res_high_po and MIM, 85 C, 1.7 V
     - 29
     - 47.5 MHz
     - -0.32 dB
     - 634 mV
     - 0.202 V, 0.127 V
     - 0.634 V, 0.261 V
   * - ff, high res_high_po and MIM, 0 C, 1.9 V
     - 2
     - 51.1 MHz
     - -0.36 dB
     - 510 mV
     - 0.261 V, 0.081 V
     - 0.729 V, 0.173 V

At the slow crossing the input tails keep 75 mV of margin at rest, so they leave saturation near the trough of a 250 mV peak differential input, as finding 15 predicted. The gain, the trimmed cutoff and the compression still hold there with margin.

``make crossings`` runs each block's shortest testbench through the sign-off command at four crossings, in both modes where the block has them, on the drawn top's extraction, and writes ``records/crossings.txt`` with every figure against the rows of its own mode. The crossings are ss at 0 C and 1.7 V and ff at 85 C and 1.7 V with typical passives, ss with low passives at 85 C and 1.7 V, and ff with high passives at 0 C and 1.9 V. Every testbench met its rows at every crossing except the transconductor's Gm.Rout row, which stands open at every corner too. At ff with high passives the largest trim step is 2.494 % in the 50 MHz mode and 2.459 % in the 25 MHz mode, against 2.5 %. It was 2.380 and 2.397 % with every leaf extracted and the routes estimated, and rose when the span was widened to re-centre the window on the drawn top (the design notes on the trim step at the fast crossing and on the trim window on the drawn top). The integrator's input P1dB is 562.2 mV at worst, at ff_high_passives, against the 325 mV of its project row.

4. Layout review runs
=====================

Findings 10, 13 and 14 are covered by runs of the drawn blocks. The sign-off run of the filter simulates the drawn top's flat extraction, the trim, stability and model commands included, and names no cell as schematic. The extraction of the integrator gives the bottom plates of the bit-0 and mode units 3.88 fF each besides the MIM, and in the CI run of the commit named in section 4 of the datasheet the filter's largest step at ss_cold is 2.433 % from code 0 to 1, with 2.075 % from code 7 to 8 and 1.774 % from code 15 to 16, and 2.403, 2.044 and 1.775 % in the 25 MHz mode (trimlaw testbench, drawn top extracted). The integrator_p1db row of the integrator's own configuration runs on the extracted layout.

5. Model review runs
====================

Findings 11 and 12 are covered by the model testbench of the sign-off run. Each model transconductor carries the input, output and gate-drain capacitance of its block run, and each model node takes its bank's C(code) from the extracted integrator's node less its own transconductor's output, so every node adds the capacitance of every cell that drives or reads it. In the CI run of the commit named in section 4 of the datasheet, on the drawn top, the model's -3 dB frequency agrees with the transistor filter's within 0.88 % at codes 0, 12 and 31 at every corner in the 50 MHz mode and within 0.60 % in the 25 MHz mode. The node capacitance alone did not reach that: until the follower's gate-source capacitance and each pair's gate-drain capacitance were kept between their ports, the model read 2.2 % low at code 0 (the design note on model parasitic coupling).

The unit_degeneration fault gives the unit transconductor's degeneration segments 3.0 um in place of 2.5 um, in its schematic cell and in the drawing that the unit cell and the integrator share, and the sign-off rebuilds the layout. A run of the model testbench at tt in a patched copy of the project, before the split, took the model's cutoff at code 0 from 63.05 to 57.77 MHz, below the 62.5 MHz of the model_range_high row, while the model still agreed with the transistors within 0.9 %. In the faults check of the CI run named in section 4 of the datasheet, on the drawn top, it took the model's cutoff at code 0 to 58.52 MHz.


6. Mode review runs
===================

Findings 17, 19 and 20 are covered by runs of the split cell. A block run of one unit cell at tt (schematic, outputs held at vcm) halved its Gm from 316.5 to 158.3 uS and its output conductance from 4.98 to 2.48 uS when half B was turned off, and cut its input capacitance from 56.8 to 46.7 fF a side. A scratch run of the trimlaw deck on the extracted filter at tt in the 25 MHz mode, with the mode units held off, gave 32.54 MHz at code 0 and 18.90 MHz at code 31, past the 18.75 MHz row, as finding 17 predicted. With one mode unit a side in every bank the trimlaw testbench gives 31.71 and 18.55 MHz there, against 63.88 and 37.18 MHz in the 50 MHz mode. The figures of every 25 MHz row come from the CI run and are given in section 4.2 of the datasheet. The mode_ignored fault, run by hand at tt in a patched copy before it entered the sign-off configuration, left code 31 of the 25 MHz mode at 36.00 MHz, and the patched layout still passed LVS. In the faults check of the CI run named in section 4 of the datasheet, which patches the transconductor drawing that the unit cell and the integrator share, it left code 31 at 36.21 MHz against 18.75 MHz. In that patched filter the operating point of the trimlaw testbench falls back to a transient operating point at every code, which is why the testbench writes each code on the pins' ramps as well as their dc values (the design note on CI time).


7. Leaf-cell runs
=================

Findings 18, 20 and 21 are covered by runs of the drawn leaf cells. Each drawn cell has its own configuration, in which it passes DRC, LVS and extraction and judges its own row, and every whole-filter testbench simulates the drawn top, which places them.

The input transconductors are the named cell transconductor_input, whose schematic fixes 2.0 um segments and 10.25 um tail fingers and whose drawing has the same sizes. Its own row compares its Gm over the unit cell's with the same ratio of the schematics: 0.000 % at tt, +0.046 % at ss_cold and -0.090 % at ff_hot against 1 % (its configuration in the CI run of the commit named in section 4 of the datasheet). On the drawn top the passband gain is -0.10 to -0.31 dB over the three corners and both loads, -0.309 dB at ff_hot into 5 kohm (passband_gain row), where finding 18 foresaw about -1.08 dB had the input cells become unit cells.

Each circuit fault patches a drawn cell's layout script and its schematic alike, and the sign-off rebuilds the layout before it runs the named row, so LVS still matches and the extraction carries the slip. In the faults check of that CI run bias_no_kick, which leaves out the kick device of the drawn bias, left the bias off at every corner, so no start-up time was measured; unit_degeneration, which lengthens the segments of the drawing that the unit cell and the integrator share, took the model's cutoff at code 0 to 58.52 MHz; and mode_ignored, which ties half B's gates to vbn and vbp in that drawing, left code 31 of the 25 MHz mode at 36.11 MHz. Each patched leaf passed LVS, ``make layout`` rebuilt the top from it, and each fault failed its named row.

The buffer draws each follower whole in its own p-well inside its own deep n-well, and its configuration's LVS matches the schematic with outp and outn apart. Its gain row reads -0.434 dB at tt, -0.464 dB at ss_cold and -0.419 dB at ff_hot against at most 0.5 dB of loss. Magic's extraction carries each p-well to deep n-well junction as its area term alone, 43.6 fF a side, so the testbench fixture adds the rest of the kit's diode model, 71 fF a side, at the output pins (the design note on the buffer well junction).


8. Drawn-top runs
=================

Findings 23 and 24 are covered by runs of the drawn top. The tail reference keeps the cells' own fingers, 24 feed fingers of the loads' 11 um by 2 um pfet into 22 diode fingers of the tails' 10 um by 1 um nfet, and the cmfb diode fingers became 8.15 um to re-centre the nodes (the design note on the supply current of the tail reference). In the CI run of commit 0f4ec30, on the drawn top, the filter draws 4.209 mA at tt in the 50 MHz mode and 2.954 mA in the 25 MHz mode, the node common modes sit within -5.7 to +7.8 mV after power-up at the three corners and within -1.4 to +6.8 mV in the 25 MHz mode, and the 30 mismatch samples at tt give -22.2 to +19.3 mV in the 50 MHz mode and -20.3 to +17.5 mV in the 25 MHz mode, against 25 mV. ``make crossings`` on the drawn top met every row at the four crossings except Gm.Rout (section 3).

Every command testbench takes the filter from the sign-off netlist, which holds the drawn top's flat extraction: the trim and model testbenches include no file of ``cells/``, the stability testbench breaks each loop at its cmc joint resistor in a copy of the extracted top, and the model takes each node's route from the top's extraction, 32.3, 98.2 and 56.3 fF a side on nodes 1 to 3 (mean of the two sides, the buffer's and every leaf's own wiring taken out). In that CI run the model agrees with the transistors within 0.88 % in the 50 MHz mode and 0.60 % in the 25 MHz mode, gives 63.42 MHz at code 0 and 37.30 MHz at code 31 at tt, the common-mode loops keep 81.22 degrees of phase margin at worst (65.27 degrees in the 25 MHz mode), and the unit_degeneration fault takes the model's code 0 to 58.52 MHz, out of its row.
