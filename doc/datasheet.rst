===============================================================
maalowpass: trimmed 50 MHz and 25 MHz gm-C low-pass filter
===============================================================

1. Description
==============

maalowpass is a third-order Butterworth gm-C low-pass filter on SKY130 with a 50 MHz cutoff, trimmed once in production with a 5-bit code. It sits between the transimpedance amplifier and the slicer of a 100 Mb/s optical receiver and drives the slicer through a source-follower buffer.

A static mode pin halves the cutoff to 25 MHz, and the code written in the 50 MHz mode serves both modes.

The filter is a leapfrog ladder of eight identical source-degenerated NMOS transconductors on three capacitor nodes (C, 2C and C). Each transconductor degenerates its lvt pair with res_high_po segments of the same kind as the resistor of the constant-gm bias, so Gm follows 1/R and the cutoff Gm/C follows only the R.C product. A code trimmed at 27 C and 1.8 V therefore holds over temperature and supply. Each node carries a fixed cap_mim_m3_1 plate and a binary array of MIM units, each switched to ground by its own nfet_01v8. Each node has its own continuous-time common-mode feedback. The two input transconductors have shorter degeneration segments (2.0 um against 2.5 um), which makes up for the output conductance of the ladder and centres the passband gain. The IP holds no logic, and the trim code is static on five pins.

.. image:: plots/response.png

2. Pins
=======

The pins of the top cell ``maalowpass`` are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential signal at 0.9 V common mode
   * - outp, outn
     - output
     - buffered differential output, near 0.5 V common mode
   * - trim4 .. trim0
     - input
     - static trim code at 1.8 V levels, trim4 is the MSB, a higher code lowers the cutoff
   * - mode
     - input
     - static cutoff mode at 1.8 V levels, low for 50 MHz and high for 25 MHz
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss
     - supply
     - ground and substrate

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.7 to 1.9 V
   * - temperature
     - 0 to 85 C
   * - input common mode
     - 0.9 V
   * - source
     - 200 ohm differential (100 ohm a leg)
   * - load
     - 5 to 10 kohm differential in parallel with 1 pF differential
   * - trim code
     - written once at 27 C and 1.8 V by the procedure of section 5, in the 50 MHz mode
   * - mode
     - static, changed only with the filter powered up and its output not in use for 5 us

The sign-off corners are tt (27 C, 1.8 V, typical passives), ss_cold (slow devices with high res_high_po and MIM, 0 C, 1.7 V) and ff_hot (fast devices with low passives, 85 C, 1.9 V).

4. Electrical characteristics
=============================

The tables below give the worst value of each row over the three sign-off corners, from ``signoff run signoff/maalowpass.toml`` in the CI run of a clean clone of commit 104c217. The worst value is the one of least margin to the limit, and where gives the corner with the conditions of the row. The simulated column says what the testbench simulates: in the whole-filter testbenches the three integrators are the extracted layout (capacitance only), and the five further transconductors, the node-2 bank, the bias and the buffer are schematic with estimated wire loads. The model rows come from the Verilog-A model, whose parameters the model testbench takes from block runs on the same netlists at each corner. Stretch rows are printed and gate nothing.

..
   The two tables are generated: scripts/results_table.py, from that run's
   build/signoff/maalowpass/spec/values.csv.

4.1 The 50 MHz mode
-------------------

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 16 18

   * - Row
     - Limit
     - Worst value
     - Where
     - Simulated
   * - -3 dB frequency, trimmed at 27 C and 1.8 V, held across supply [fc_trimmed]
     - 48 to 52 MHz
     - 50.58
     - ss_cold temp=27 vdd=1.9
     - filter: extracted integrators, other blocks schematic
   * - -3 dB frequency from 0 to 85 C with the 27 C code held [fc_temperature]
     - 45 to 55 MHz
     - 47.95
     - ss_cold temp=85
     - filter: extracted integrators, other blocks schematic
   * - attenuation at 200 MHz relative to the passband, trimmed code [attenuation_200mhz]
     - at least 30 dB
     - 37.22
     - ss_cold
     - filter: extracted integrators, other blocks schematic
   * - differential output noise, 100 kHz to 100 MHz, from .noise, trimmed code [noise]
     - at most 450 uV
     - 238.7
     - ff_hot
     - filter: extracted integrators, other blocks schematic
   * - cutoff step between adjacent trim codes, every step [trim_step]
     - 0 to 2.5 %
     - 2.446
     - ss_cold
     - filter: extracted integrators, other blocks schematic
   * - cutoff at code 0, at least 25 % above the nominal 50 MHz [trim_range_high]
     - at least 62.5 MHz
     - 63.88
     - tt
     - filter: extracted integrators, other blocks schematic
   * - cutoff at code 31, at least 25 % below the nominal 50 MHz [trim_range_low]
     - at most 37.5 MHz
     - 37.17
     - tt
     - filter: extracted integrators, other blocks schematic
   * - passband gain at 1 MHz across the load range [passband_gain]
     - -1 to 1 dB
     - -0.3023
     - ff_hot rload=5k
     - filter: extracted integrators, other blocks schematic
   * - input 1 dB compression at 10 MHz, 11-point swept drive, both load ends [p1db]
     - at least 250 mV
     - 525.5
     - ss_cold rload=5k
     - filter: extracted integrators, other blocks schematic
   * - HD3 at 200 mVppd and 5 MHz, both load ends (stretch) [hd3]
     - at most -45 dBc
     - -59.44
     - ss_cold rload=5k
     - filter: extracted integrators, other blocks schematic
   * - untrimmed differential output offset, three sigma (stretch) [offset]
     - -15 to 15 mV
     - -8.892
     - tt, 3sigma of 30 samples
     - filter: extracted integrators, other blocks schematic
   * - supply current at typical, 1.8 V and 27 C [supply_current]
     - at most 5 mA
     - 4.321
     - tt
     - filter: extracted integrators, other blocks schematic
   * - whole filter after power-up: 10 MHz gain over 200 MHz gain, typical [function_tt]
     - at least 30 dB
     - 37.18
     - tt
     - filter: extracted integrators, other blocks schematic
   * - whole filter after power-up: 10 MHz gain over 200 MHz gain, untrimmed [function]
     - at least 20 dB
     - 32.53
     - ff_hot
     - filter: extracted integrators, other blocks schematic
   * - phase margin of each integrator's common-mode loop in the filter, at codes 0 and 31 [cmfb_phase_margin]
     - at least 45 deg
     - 79.06
     - ff_hot
     - filter: extracted integrators, other blocks schematic
   * - constant-gm bias: from the start of a 1 us supply ramp to 90 % of a tail current's forced-start value [bias_startup]
     - at most 5 us
     - 1.155
     - ss_cold
     - schematic bias
   * - Verilog-A model against transistors on the -3 dB frequency [model_agreement]
     - at most 3 %
     - 0.654
     - ff_hot
     - Verilog-A model against the filter
   * - one integrator loaded as node 1, input 1 dB compression at 10 MHz, 11-point swept drive [integrator_p1db]
     - at least 325 mV
     - 529
     - ss_cold
     - extracted integrator
   * - Gm.Rout of the unit transconductor, biased by the constant-gm bias [transconductor_gain]
     - at least 150
     - 51.31, missed
     - ff_hot
     - schematic transconductor and bias
   * - common-mode error of each ladder node after power-up [cm_error]
     - -25 to 25 mV
     - -9.952
     - ff_hot
     - filter: extracted integrators, other blocks schematic
   * - common-mode error of each ladder node under mismatch, 30 fixed-seed samples [cm_mismatch]
     - -25 to 25 mV
     - -20.52
     - tt sample 21
     - filter: extracted integrators, other blocks schematic
   * - cutoff of the Verilog-A model at code 0, held to the range row [model_range_high]
     - at least 62.5 MHz
     - 63.78
     - tt
     - Verilog-A model, parameters from block runs of the filter's netlists
   * - cutoff of the Verilog-A model at code 31, held to the range row [model_range_low]
     - at most 37.5 MHz
     - 37.34
     - tt
     - Verilog-A model, parameters from block runs of the filter's netlists
   * - mode edge after power-up, either way: node common modes within 5 mV and a 1 MHz tone within 1 % of their final values [mode_change]
     - at most 5 us
     - 0.419
     - ss_cold mode=1
     - filter: extracted integrators, other blocks schematic

4.2 The 25 MHz mode
-------------------

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 16 18

   * - Row
     - Limit
     - Worst value
     - Where
     - Simulated
   * - -3 dB frequency with the code written in the 50 MHz mode, held across supply [fc_trimmed_25mhz]
     - 24 to 26 MHz
     - 24.67
     - tt mode=1 temp=27 vdd=1.7
     - filter: extracted integrators, other blocks schematic
   * - -3 dB frequency from 0 to 85 C with the code written in the 50 MHz mode at 27 C [fc_temperature_25mhz]
     - 22.5 to 27.5 MHz
     - 23.81
     - ss_cold mode=1 temp=85
     - filter: extracted integrators, other blocks schematic
   * - -3 dB frequency trimmed in the 25 MHz mode at 27 C and 1.8 V, held across supply [fc_trimmed_in_25mhz]
     - 24 to 26 MHz
     - 24.67
     - tt mode=1 temp=27 trim_mode=1 vdd=1.7
     - filter: extracted integrators, other blocks schematic
   * - attenuation at 100 MHz relative to the passband, trimmed code [attenuation_100mhz_25mhz]
     - at least 30 dB
     - 37.11
     - ss_cold mode=1
     - filter: extracted integrators, other blocks schematic
   * - differential output noise, 100 kHz to 100 MHz, from .noise, trimmed code [noise_25mhz]
     - at most 450 uV
     - 260.2
     - ff_hot mode=1
     - filter: extracted integrators, other blocks schematic
   * - cutoff step between adjacent trim codes, every step [trim_step_25mhz]
     - 0 to 2.5 %
     - 2.413
     - ss_cold mode=1
     - filter: extracted integrators, other blocks schematic
   * - cutoff at code 0, at least 25 % above the nominal 25 MHz [trim_range_high_25mhz]
     - at least 31.25 MHz
     - 31.7
     - tt mode=1
     - filter: extracted integrators, other blocks schematic
   * - cutoff at code 31, at least 25 % below the nominal 25 MHz [trim_range_low_25mhz]
     - at most 18.75 MHz
     - 18.55
     - tt mode=1
     - filter: extracted integrators, other blocks schematic
   * - passband gain at 1 MHz across the load range [passband_gain_25mhz]
     - -1 to 1 dB
     - -0.2979
     - ff_hot mode=1 rload=5k
     - filter: extracted integrators, other blocks schematic
   * - input 1 dB compression at 5 MHz, 11-point swept drive, both load ends [p1db_25mhz]
     - at least 250 mV
     - 522.2
     - ss_cold frequency=5Meg mode=1 rload=5k
     - filter: extracted integrators, other blocks schematic
   * - supply current at typical, 1.8 V and 27 C, after power-up in the 25 MHz mode [supply_current_25mhz]
     - at most 3.5 mA
     - 3.063
     - tt mode=1
     - filter: extracted integrators, other blocks schematic
   * - common-mode error of each ladder node after power-up in the 25 MHz mode [cm_error_25mhz]
     - -25 to 25 mV
     - 6.562
     - ss_cold mode=1
     - filter: extracted integrators, other blocks schematic
   * - common-mode error of each ladder node under mismatch, 30 fixed-seed samples [cm_mismatch_25mhz]
     - -25 to 25 mV
     - 17.98
     - tt mode=1 sample 14
     - filter: extracted integrators, other blocks schematic
   * - phase margin of each integrator's common-mode loop in the filter, at codes 0 and 31 [cmfb_phase_margin_25mhz]
     - at least 45 deg
     - 65.57
     - ff_hot mode=1
     - filter: extracted integrators, other blocks schematic
   * - bias start-up from a 1 us supply ramp to 90 % of a tail current's forced-start value [bias_startup_25mhz]
     - at most 5 us
     - 1.111
     - ss_cold mode=1
     - schematic bias
   * - mode edge after power-up, either way: node common modes within 5 mV and a 1 MHz tone within 1 % of their final values [mode_change]
     - at most 5 us
     - 0.419
     - ss_cold mode=1
     - filter: extracted integrators, other blocks schematic
   * - HD3 at 200 mVppd and 2.5 MHz, both load ends (stretch) [hd3_25mhz]
     - at most -45 dBc
     - -59.51
     - ss_cold mode=1 rload=5k tone=2.5Meg
     - filter: extracted integrators, other blocks schematic
   * - untrimmed differential output offset, three sigma (stretch) [offset_25mhz]
     - -15 to 15 mV
     - 11.13
     - tt mode=1, 3sigma of 30 samples
     - filter: extracted integrators, other blocks schematic

The Gm.Rout row of the unit transconductor is not met at any corner. Three attempts on the pair and loads reached 84.7 at best, and their records are kept in ``records/transconductor_gain/``. The row stands in ``signoff/pending`` with its attempts listed as out of reach, and the stronger input transconductors keep the passband gain within -0.10 to -0.31 dB instead, in both modes.

The integrator's own configuration, ``signoff run signoff/integrator.toml``, judges the integrator's input P1dB on the extracted layout with its DRC, LVS and extraction. Its limit is 250 mV, and the same 529.0 mV at ss_cold is its worst value.

The trim law of both modes at the three corners, from the trimlaw testbench (extracted integrators), is plotted below.

.. image:: plots/trim_law.png

5. Trim procedure
=================

The code is written once per part, at 27 C and 1.8 V, on the tester, in the 50 MHz mode. The tester drives a 1 MHz and a 50 MHz tone at the input in turn and reads the differential output amplitude at each. The cutoff falls monotonically with code, so the procedure binary-searches the code at which the 50 MHz reading lies 3.01 dB below the 1 MHz reading, then takes whichever of the two neighbouring codes has its cutoff nearer 50 MHz, estimated from the readings of both. Where no code crosses, the end code is written only if its estimated cutoff lies within 3 % of 50 MHz. Otherwise the part is rejected and nothing is written, as it is where the readings do not fall with code. Once the code is chosen, the tester writes it and reads it once more. When the cutoff estimated from this check reading lies more than 3 % from the target, the part is rejected and nothing is written, so a part whose search was misled by a noisy reading is caught before it is programmed. The code written in the 50 MHz mode also serves the 25 MHz mode (section 6). A part used only in the 25 MHz mode can be trimmed in that mode, with 25 MHz in place of 50 MHz.

The procedure is ``maalowpass.trim.trim`` in ``python/maalowpass/trim.py``. It takes a function that sets a code and returns the two readings, and the target cutoff, so the same code runs on the tester and in the trim testbench. The trim testbench trims every part of the sign-off run at 27 C and 1.8 V with the corner's process and passives, then measures the cutoff at the corner's supply and temperature, in the mode of the row. A simulated reading carries no noise, so the trim testbench's check reading is the search's own reading of that code. In the CI run of section 4 the procedure wrote code 12 at tt, 3 at ss_cold and 26 at ff_hot in the 50 MHz mode, from cutoff estimates of 49.98, 50.14 and 49.86 MHz, and the same three codes when it trimmed in the 25 MHz mode, from 24.88, 24.90 and 24.88 MHz (trim testbench, extracted integrators).

On a tester the readings carry noise. ``tests/test_trim.py`` trims a seeded fleet of 2000 synthetic parts, whose code-0 cutoff lies uniformly between 1.1 and 1.6 times the target and whose code-31 cutoff is 0.582 of it as in the drawn filter, with independent Gaussian noise on each amplitude reading, and judges the written code by the part's true cutoff. It prints the counts below (pytest run of ``make test``, synthetic parts, no simulation), with the check reading and, for comparison, with its tolerance lifted in the test. They are figures, not bars. The check reading turns most of the parts that a noisy search would write outside 4 % into rejects, and at 0.1 dB it rejects 74 parts that would have been written inside 4 %. The 25 MHz target gives the same counts, because the synthetic response scales with its cutoff.

.. list-table::
   :header-rows: 1

   * - Noise on each reading
     - Rejected
     - Written outside 4 %
     - Without the check reading: rejected, written outside 4 %
   * - 0.1 dB rms
     - 74 of 2000
     - 0
     - 0, 0
   * - 0.2 dB rms
     - 572 of 2000
     - 9
     - 0, 35
   * - 0.3 dB rms
     - 925 of 2000
     - 55
     - 0, 176

6. The 25 MHz mode
==================

Every row of the 25 MHz mode is in section 4.2 with its worst value over the three corners.

6.1 Circuit
-----------

The cutoff is Gm/C, so the 25 MHz mode halves every transconductor's Gm and leaves every capacitor in place. The R.C tracking and the trim law then hold in both modes. Each transconductor is two matched halves, A and B. A half is one lvt pair device a side with its own two source nodes, two degeneration strings between them, seven 10 um tail fingers a side and six 11 um fixed-load fingers a side. The loads on cmc are shared. In the 25 MHz mode the bias turns half B off through its gate lines, vbn_b and vbp_b.

.. list-table::
   :header-rows: 1

   * - Item
     - 50 MHz mode (mode low)
     - 25 MHz mode (mode high)
   * - half A
     - tails on vbn, fixed loads on vbp
     - unchanged
   * - half B
     - tails on vbn_b, passed from vbn; fixed loads on vbp_b, passed from vbp
     - vbn_b held at vss and vbp_b at vdd, no current; its pair stays on the signal and its drains on the node
   * - cmfb
     - four 5 um tail fingers a branch, two of them on vbn_b
     - the vbn_b fingers off, so the cmfb current and its diode halve with the cells
   * - bank
     - mode unit off
     - mode unit on, one MIM unit a side
   * - bias core and buffer
     - on
     - unchanged

The bias drives vbn_b and vbp_b through a transmission gate from vbn and vbp, and holds them at the rails with a pull-down and a pull-up, controlled by the mode pin and its complement from a two-transistor inverter. No switch sits in the signal path. Because the cmfb's diode current halves with the cells' own current into their cmc loads, each node balances at the same small error in both modes.

Half B's gates see floating sources once it is off, so each cell's input capacitance falls, by 10.1 fF a side in a block run of one unit cell at tt (56.8 to 46.7 fF, schematic, outputs held at vcm). A scratch run of the extracted filter at tt with the mode units held off gave 32.54 MHz at code 0 and 18.90 MHz at code 31 in the 25 MHz mode, 2.8 % and 2.2 % above half of the 50 MHz mode's cutoffs, so code 31 missed its 18.75 MHz row. One unit of the trim array a side in every bank, switched in by the mode pin, restores the halving within 0.2 % at both ends of the range, and node 2, with its two banks, gets two. In the 50 MHz mode the off mode unit adds its series bottom-plate load, about 3.5 fF a side, which the trim window takes in (the design note on the trim window after the mode unit).

6.2 Trim in each mode
---------------------

The code is written in the 50 MHz mode and serves both modes, because the mode halves Gm and leaves the capacitor array and its law alone. In the CI run of section 4 the 25 MHz mode with the code written at 50 MHz holds 24.67 to 25.11 MHz from 1.7 to 1.9 V at every corner, and 23.81 to 25.55 MHz from 0 to 85 C. A part trimmed in the 25 MHz mode itself is written the same code at every corner and holds the same span. The trim range keeps both modes' margins: code 0 gives 63.88 MHz and code 31 37.17 MHz at tt in the 50 MHz mode, 2.2 % and 0.9 % inside their rows, and 31.70 and 18.55 MHz in the 25 MHz mode, 1.4 % and 1.1 % inside. The largest step is 2.446 % at ss_cold in the 50 MHz mode and 2.413 % in the 25 MHz mode (trimlaw testbench, extracted integrators). The trim law of both modes at the three corners is plotted at the end of section 4.

The response of the filter at codes 0, 12 and 31 at tt in both modes is plotted below, from the response testbench (extracted integrators, other blocks schematic; the runs are named in ``doc/plots/runs.txt``).

.. image:: plots/response_modes.png

6.3 Mode change
---------------

The mode testbench powers the filter up in one mode with a 1 MHz tone of 100 mV peak differential at the input, and changes the mode pin through 1 kohm at 3 us. Its post finds the edge on the pin and reads when the node common modes stay within 5 mV of their final values and the output within 1 % of the tone's amplitude from the steady tone of the last microsecond. In the CI run of section 4 (extracted integrators, other blocks schematic) the change from the 50 MHz to the 25 MHz mode settled in 0.062 us at tt, 0.071 us at ss_cold and 0.056 us at ff_hot, and the change from the 25 MHz to the 50 MHz mode in 0.359, 0.419 and 0.366 us, against 5 us. In both directions node 2 is the last to settle; turning half B back on is the slower direction, with the tone settled in 0.29 to 0.30 us and the node common modes in up to 0.42 us. Both runs start from an all-zero state: the filter powers up from a 1 us supply ramp with uic before the edge.

7. Drawn integrator
===================

The integrator (one transconductor, its common-mode feedback and its capacitor bank) is the drawn core. ``layout/integrator.tcl`` draws it flat in one Magic cell from the kit's device generators, with painted wires and no router, and ``make layout`` writes ``build/layout/integrator.gds``. The input pair is a cross-quad of lvt devices with a dummy finger at each end, whose upper row is half A and lower row half B, so the whole pair is common-centroid and each half alone cancels a gradient across the rows. The degeneration segments form one row with a dummy at each end and the strings of the halves in the order A B B A. Each half's tails are one array of fourteen 10 um fingers with its p and n drains interdigitated and an off dummy at each end, half A on the left and half B on the right. The left load row is half A's and the right one half B's, each with its p and n fingers interdigitated. Every MIM unit, the two mode units included, is one identical tile with its own switch and bottom net, placed in a checkerboard common-centroid matrix inside a ring of dummy units, with one fixed plate on each side. The mode units fill the two places above the centre, and a sixth gate bus carries the mode pin through every band. outp and outn mirror each other from the drains to the top plates.

The figures below come from ``signoff extract signoff/integrator.toml integrator`` of the committed layout (capacitance only).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 106.0 um by 133.4 um, 14138 um2
   * - wiring capacitance, all nets
     - 1604 fF
   * - outp or outn, besides the MIM units and plates
     - 247 and 249 fF, of which 71 fF to vss and 64 fF to the other output
   * - bottom plate of each trim or mode unit, besides the MIM
     - 3.92 to 3.95 fF, alike for every bit, the mode unit and both sides

The layout passes the kit's DRC (KLayout and Magic) and matches its schematic in LVS in the integrator's own sign-off run.

.. image:: plots/layout.png

8. Verilog-A model
==================

8.1 Structure
-------------

The model has the 50 MHz mode only. Its mode pin is left open, and the model testbench refuses a run in the 25 MHz mode.

The model in ``model/`` is built from four Verilog-A modules, compiled by OpenVAF into ``build/model/maalowpass.osdi`` (``make model``), and ``model/maalowpass.spice`` builds the same ladder from them as ``cells/ladder.spice`` builds from transistors. Each transconductor gives an output current of Imax tanh(Gm v / Imax) a side, where v is the input difference after a first-order lag for the cell's excess phase. It has an output conductance Go, input and output capacitances Cin and Cout, a capacitance Cfb from each input to the opposite output for the pair's gate-drain overlap, and white and 1/f output current noise. Each node integrates its currents on ddt(C V), where the bank's C(code) is C0 plus the weights of the bits that the code sets, and every transconductor adds its own Cin or Cout to the nodes that it reads or drives. Node 2 carries a second bank, and each node the routes between the integrators. The buffer is a gain with an output resistance, input and output capacitance and its gate-source capacitance between input and output.

8.2 Parameters
--------------

The model testbench takes the parameters at each corner from the block runs below, through the corner's models and the sign-off netlist, in which the integrator is extracted.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - Gm, excess phase, Cin, Go, Cout, Cfb of the unit and input cells
     - one cell with its wire loads, biased by the bias cell, its loads' cmc set by a replica integrator, outputs held at vcm. AC with the input driven, then with the outputs driven.
   * - Imax
     - DC sweep of the same cell's input difference with the outputs held. Imax is set so that a sine compresses by 1 dB at the same drive through the tanh as through the cell's static transfer.
   * - noise
     - .noise of the same cell's output current, fitted to a white and a 1/f term
   * - C0 and bit weights
     - AC of the extracted integrator's node at codes 0, 1, 2, 4, 8 and 16, less its own transconductor's output; the same for the schematic node-2 bank with its wires
   * - buffer gain, output resistance, capacitances
     - two-port AC of the buffer with its wires, by currents injected at each port

The parameters at tt from the CI run's model testbench are listed below, a side (commit of section 4, extracted integrator, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit cell
     - Input cell
   * - Gm
     - 314.8 uS
     - 343.8 uS
   * - Imax
     - 231.2 uA
     - 226.3 uA
   * - lag time constant
     - 6.8 ps
     - 5.8 ps
   * - Go
     - 10.9 uS
     - 11.0 uS
   * - Cin, Cout, Cfb
     - 118, 139, 11.7 fF
     - 128, 139, 11.3 fF
   * - white noise, 1/f corner
     - 5.8 pA/rtHz, 452 kHz
     - 5.7 pA/rtHz, 389 kHz

The integrator's bank has C0 = 1119 fF with bit weights of 35.6, 71.3, 142.5, 285.2 and 570.3 fF, and the node-2 bank C0 = 1129 fF with 34.2 to 546.6 fF. The buffer has a gain of 0.981, 78.5 ohm of output resistance and 520 fF between input and output.

8.3 Agreement
-------------

The model testbench runs the model and the transistor filter at codes 0, 12 and 31 into 10 kohm and 1 pF, and compares the -3 dB frequencies referred to the gain at 1 MHz. The table below gives the CI run's figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Transistors
     - Model
     - Error
   * - tt
     - 0
     - 63.862 MHz
     - 63.785 MHz
     - 0.12 %
   * - tt
     - 12
     - 49.986 MHz
     - 50.044 MHz
     - 0.12 %
   * - tt
     - 31
     - 37.130 MHz
     - 37.340 MHz
     - 0.57 %
   * - ss_cold
     - 0
     - 54.240 MHz
     - 54.201 MHz
     - 0.07 %
   * - ss_cold
     - 12
     - 41.715 MHz
     - 41.794 MHz
     - 0.19 %
   * - ss_cold
     - 31
     - 30.523 MHz
     - 30.693 MHz
     - 0.56 %
   * - ff_hot
     - 0
     - 75.197 MHz
     - 75.108 MHz
     - 0.12 %
   * - ff_hot
     - 12
     - 59.906 MHz
     - 60.001 MHz
     - 0.16 %
   * - ff_hot
     - 31
     - 45.234 MHz
     - 45.530 MHz
     - 0.65 %

8.4 Noise and compression against transistors
---------------------------------------------

The output noise density of model and transistors at tt and code 12 is plotted below, from ``signoff sim build/records/model.toml model_noise --corner tt`` (``make plots``). The totals from 100 kHz to 100 MHz are 227.8 uV for the model and 225.8 uV for the transistors, 0.9 % apart (run of commit e98b804, extracted integrator). The densities agree within 0.1 % at 10 MHz and 1.7 % at the 40 MHz peak, and the model is 3 % lower at 1 MHz and 4 % higher at 100 kHz, where a single 1/f term stands for the flicker noise of the whole cell. The model has no noise source in its buffer and none on the bias lines, so the noise of the followers, the sinks and the bias is left out of its figure.

.. image:: plots/noise.png

The input compression of model and transistors is compared in the swept-drive records of section 9, at trim code 12 and both load ends. The table below gives their P1dB at tt in mV peak differential.

.. list-table::
   :header-rows: 1

   * - Tone
     - Transistors, 5 and 10 kohm
     - Model, 5 and 10 kohm
     - Record
   * - 10 MHz, 51 points
     - 590.8, 591.1
     - 778.8, 778.9
     - ``records/sweep51.txt``, made before the split cell
   * - 40 MHz, 11 points
     - 376.0, 376.4
     - 378.5, 379.0
     - ``records/compression40.txt``, split cell

At 40 MHz, where node 1 peaks, model and transistors agree within 0.7 % on the split cell (commit 1da579e, before the cmfb diode was widened to 8.1 um, which moves only the node common modes). The 51-point record at 10 MHz was made on the single-half cell of commit c4e7166 and has not been run again on the split cell, whose transistor runs need about an hour and a half a load; there the model was 32 % optimistic, so its compression figures at 10 MHz must not be read as the filter's. The model's cells compress only through the tanh, which bends early and gently, while the degenerated pair stays nearly linear until its tail current is steered and then clips (the transistor curves below fall by only 0.18 dB up to 400 mV and reach the 1 dB point 191 mV further on). The model has no limit on output swing either. Scratch runs of the 11-point swept drive at 10 MHz, tt and 10 kohm, made while the model was built and not kept as records, placed part of the difference in the input cells: with all cells as transistors the filter's P1dB was 589 mV, with the two input cells replaced by their model 663 mV, and with the three feed cells replaced 592 mV. The binding P1dB row is judged on transistors only.

9. Records
==========

The runs below are too long for CI. Each is a make target whose result is committed in ``records/`` with the commands that made it, failures included.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Result
   * - ``make crossings``
     - each block's shortest testbench at ss 0 C 1.7 V, ff 85 C 1.7 V, ss with low passives 85 C 1.7 V and ff with high passives 0 C 1.9 V, in both modes where the block has them, extracted integrator (commit b47f68c)
     - every row met except Gm.Rout and the trim step at ff with high passives, 2.595 % in the 50 MHz mode and 2.503 % in the 25 MHz mode against 2.5 % (listed in ``signoff/pending``); integrator P1dB 526.6 mV at worst
   * - ``make ramps``
     - bias start-up with 10 ns, 1 us and 1 ms supply ramps at tt, ss_cold and ff_hot, in both modes (commit b47f68c)
     - started in every run
   * - ``make sweep51``
     - 51-point swept drive at 10 MHz, transistors at tt at both loads, model at tt, ss_cold and ff_hot (commit c4e7166, single-half cell, not run again on the split cell)
     - transistors 590.8 and 591.1 mV, model 680.6 to 960.2 mV
   * - ``make compression40``
     - 11-point swept drive at 40 MHz, transistors at tt at both loads, model at tt, ss_cold and ff_hot (commit 1da579e, split cell)
     - transistors 376.0 and 376.4 mV, model 278.1 mV at ss_cold to 596.1 mV at ff_hot
   * - Gm.Rout attempts
     - the transconductor testbench at tt with three changes of pair and loads (``records/transconductor_gain/``)
     - 84.7 at best against 150

Every figure of the records is measured with the integrator extracted, and the model records take their parameters from block runs on the same netlists at each corner. The crossings, ramps and 40 MHz records were made on the split cell before the cmfb diode fingers were widened from 8.0 to 8.1 um (the design note on the node common mode over corners), a change that moves the node common modes by a few millivolts and was not recorded again.

.. image:: plots/gain_vs_drive.png

10. Faults
==========

Four faults are planted by the sign-off runs, each as a patch in ``tests/faults/`` applied to a copy of the project. A fault in the drawn integrator patches its layout script with the schematic and rebuilds the layout, because every testbench simulates the extraction. The figures below come from the faults check of the CI run of section 4.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - bias_no_kick
     - the kick device of the bias left out
     - bias_startup row
   * - unit_degeneration
     - the unit transconductor's degeneration segments 3.0 um in place of 2.5 um, in its schematic and in the drawn integrator
     - model_range_high row: the model's cutoff at code 0 falls to 58.60 MHz at tt against at least 62.5 MHz
   * - mode_ignored
     - half B's tail and load gates on vbn and vbp, in the schematic and in the drawn integrator, so that the mode pin does nothing
     - trim_range_low_25mhz row: code 31 stays at 36.20 MHz at tt in the 25 MHz mode against at most 18.75 MHz
   * - plate_swap
     - trim bit 2's MIM units drawn with their bottom plates on the node
     - LVS of the integrator
