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

The tables below give the worst value of each row over the three sign-off corners, from ``signoff run signoff/maalowpass.toml`` in the CI run of a clean clone of commit 0f4ec30. The worst value is the one of least margin to the limit, and where gives the corner with the conditions of the row. The simulated column says what the testbench simulates: in the whole-filter testbenches the filter is the flat extraction of the drawn top (capacitance only), which holds every leaf block (three integrators, two input and three unit transconductors, the node-2 bank, the bias and the buffer) and the routes between them. The model rows come from the Verilog-A model, whose parameters the model testbench takes from block runs on the extracted blocks and from the top's routes at each corner. Stretch rows are printed and gate nothing.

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
     - 50.67
     - ff_hot temp=27 vdd=1.9
     - filter: drawn top extracted, routes included
   * - -3 dB frequency from 0 to 85 C with the 27 C code held [fc_temperature]
     - 45 to 55 MHz
     - 51.58
     - ff_hot temp=0
     - filter: drawn top extracted, routes included
   * - attenuation at 200 MHz relative to the passband, trimmed code [attenuation_200mhz]
     - at least 30 dB
     - 36.91
     - ss_cold
     - filter: drawn top extracted, routes included
   * - differential output noise, 100 kHz to 100 MHz, from .noise, trimmed code [noise]
     - at most 450 uV
     - 238.5
     - ff_hot
     - filter: drawn top extracted, routes included
   * - cutoff step between adjacent trim codes over the higher cutoff, every step [trim_step]
     - 0 to 2.5 %
     - 2.433
     - ss_cold
     - filter: drawn top extracted, routes included
   * - cutoff at code 0, at least 25 % above the nominal 50 MHz [trim_range_high]
     - at least 62.5 MHz
     - 63.58
     - tt
     - filter: drawn top extracted, routes included
   * - cutoff at code 31, at least 25 % below the nominal 50 MHz [trim_range_low]
     - at most 37.5 MHz
     - 37.1
     - tt
     - filter: drawn top extracted, routes included
   * - passband gain at 1 MHz across the load range [passband_gain]
     - -1 to 1 dB
     - -0.3097
     - ff_hot rload=5k
     - filter: drawn top extracted, routes included
   * - input 1 dB compression at 10 MHz, 11-point swept drive, both load ends [p1db]
     - at least 250 mV
     - 526.4
     - ss_cold rload=5k
     - filter: drawn top extracted, routes included
   * - HD3 at 200 mVppd and 5 MHz, both load ends (stretch) [hd3]
     - at most -45 dBc
     - -59.55
     - ss_cold rload=5k
     - filter: drawn top extracted, routes included
   * - untrimmed differential output offset, three sigma (stretch) [offset]
     - -15 to 15 mV
     - 7.231
     - tt, 3sigma of 30 samples
     - filter: drawn top extracted, routes included
   * - supply current at typical, 1.8 V and 27 C [supply_current]
     - at most 5 mA
     - 4.209
     - tt
     - filter: drawn top extracted, routes included
   * - whole filter after power-up: 10 MHz gain over 200 MHz gain, typical [function_tt]
     - at least 30 dB
     - 37.15
     - tt
     - filter: drawn top extracted, routes included
   * - whole filter after power-up: 10 MHz gain over 200 MHz gain, untrimmed [function]
     - at least 20 dB
     - 32.58
     - ff_hot
     - filter: drawn top extracted, routes included
   * - phase margin of each integrator's common-mode loop in the filter, at codes 0 and 31 [cmfb_phase_margin]
     - at least 45 deg
     - 81.22
     - ff_hot
     - filter: drawn top extracted, routes included
   * - constant-gm bias: from the start of a 1 us supply ramp to 90 % of a tail current's forced-start value [bias_startup]
     - at most 5 us
     - 1.279
     - ss_cold
     - extracted bias
   * - Verilog-A model against transistors on the -3 dB frequency [model_agreement]
     - at most 3 %
     - 0.88
     - ss_cold
     - Verilog-A model against the filter, its parameters from extracted blocks
   * - one integrator loaded as node 1, input 1 dB compression at 10 MHz, 11-point swept drive [integrator_p1db]
     - at least 325 mV
     - 577.4
     - ss_cold
     - extracted integrator and neighbouring cells, extracted bias
   * - Gm.Rout of the unit transconductor, biased by the constant-gm bias [transconductor_gain]
     - at least 150
     - 51.41, missed
     - ff_hot
     - extracted transconductor and bias
   * - common-mode error of each ladder node after power-up [cm_error]
     - -25 to 25 mV
     - 7.767
     - ss_cold
     - filter: drawn top extracted, routes included
   * - common-mode error of each ladder node under mismatch, 30 fixed-seed samples [cm_mismatch]
     - -25 to 25 mV
     - -22.21
     - tt sample 4
     - filter: drawn top extracted, routes included
   * - Verilog-A model against transistors on the -3 dB frequency at codes 0, 12 and 31 [model_agreement_25mhz]
     - at most 3 %
     - 0.603
     - ff_hot
     - Verilog-A model against the filter, its parameters from extracted blocks
   * - error of the Verilog-A model's input P1dB against the transistors', 11-point swept drive at 10 MHz, code 12, 10 kohm [model_p1db]
     - at most 10 %
     - 9.5
     - tt
     - Verilog-A model against the filter, its parameters from extracted blocks
   * - cutoff of the Verilog-A model at code 0, held to the range row [model_range_high]
     - at least 62.5 MHz
     - 63.42
     - tt
     - Verilog-A model, parameters from block runs of the extracted blocks
   * - cutoff of the Verilog-A model at code 31, held to the range row [model_range_low]
     - at most 37.5 MHz
     - 37.3
     - tt
     - Verilog-A model, parameters from block runs of the extracted blocks
   * - mode edge after power-up, either way: node common modes within 5 mV and a 1 MHz tone within 1 % of their final values [mode_change]
     - at most 5 us
     - 0.618
     - ss_cold mode=1
     - filter: drawn top extracted, routes included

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
     - 24.61
     - tt mode=1 temp=27 vdd=1.7
     - filter: drawn top extracted, routes included
   * - -3 dB frequency from 0 to 85 C with the code written in the 50 MHz mode at 27 C [fc_temperature_25mhz]
     - 22.5 to 27.5 MHz
     - 23.85
     - ss_cold mode=1 temp=85
     - filter: drawn top extracted, routes included
   * - -3 dB frequency trimmed in the 25 MHz mode at 27 C and 1.8 V, held across supply [fc_trimmed_in_25mhz]
     - 24 to 26 MHz
     - 24.61
     - tt mode=1 temp=27 trim_mode=1 vdd=1.7
     - filter: drawn top extracted, routes included
   * - attenuation at 100 MHz relative to the passband, trimmed code [attenuation_100mhz_25mhz]
     - at least 30 dB
     - 36.83
     - ss_cold mode=1
     - filter: drawn top extracted, routes included
   * - differential output noise, 100 kHz to 100 MHz, from .noise, trimmed code [noise_25mhz]
     - at most 450 uV
     - 260.4
     - ff_hot mode=1
     - filter: drawn top extracted, routes included
   * - cutoff step between adjacent trim codes over the higher cutoff, every step [trim_step_25mhz]
     - 0 to 2.5 %
     - 2.403
     - ss_cold mode=1
     - filter: drawn top extracted, routes included
   * - cutoff at code 0, at least 25 % above the nominal 25 MHz [trim_range_high_25mhz]
     - at least 31.25 MHz
     - 31.56
     - tt mode=1
     - filter: drawn top extracted, routes included
   * - cutoff at code 31, at least 25 % below the nominal 25 MHz [trim_range_low_25mhz]
     - at most 18.75 MHz
     - 18.51
     - tt mode=1
     - filter: drawn top extracted, routes included
   * - passband gain at 1 MHz across the load range [passband_gain_25mhz]
     - -1 to 1 dB
     - -0.3043
     - ff_hot mode=1 rload=5k
     - filter: drawn top extracted, routes included
   * - input 1 dB compression at 5 MHz, 11-point swept drive, both load ends [p1db_25mhz]
     - at least 250 mV
     - 525.2
     - ss_cold frequency=5Meg mode=1 rload=5k
     - filter: drawn top extracted, routes included
   * - supply current at typical, 1.8 V and 27 C, after power-up in the 25 MHz mode [supply_current_25mhz]
     - at most 3.5 mA
     - 2.954
     - tt mode=1
     - filter: drawn top extracted, routes included
   * - common-mode error of each ladder node after power-up in the 25 MHz mode [cm_error_25mhz]
     - -25 to 25 mV
     - 6.759
     - ss_cold mode=1
     - filter: drawn top extracted, routes included
   * - common-mode error of each ladder node under mismatch, 30 fixed-seed samples [cm_mismatch_25mhz]
     - -25 to 25 mV
     - -20.27
     - tt mode=1 sample 4
     - filter: drawn top extracted, routes included
   * - phase margin of each integrator's common-mode loop in the filter, at codes 0 and 31 [cmfb_phase_margin_25mhz]
     - at least 45 deg
     - 65.27
     - ff_hot mode=1
     - filter: drawn top extracted, routes included
   * - bias start-up from a 1 us supply ramp to 90 % of a tail current's forced-start value [bias_startup_25mhz]
     - at most 5 us
     - 1.224
     - ss_cold mode=1
     - extracted bias
   * - mode edge after power-up, either way: node common modes within 5 mV and a 1 MHz tone within 1 % of their final values [mode_change]
     - at most 5 us
     - 0.618
     - ss_cold mode=1
     - filter: drawn top extracted, routes included
   * - HD3 at 200 mVppd and 2.5 MHz, both load ends (stretch) [hd3_25mhz]
     - at most -45 dBc
     - -59.57
     - ss_cold mode=1 rload=5k tone=2.5Meg
     - filter: drawn top extracted, routes included
   * - untrimmed differential output offset, three sigma (stretch) [offset_25mhz]
     - -15 to 15 mV
     - 9.158
     - tt mode=1, 3sigma of 30 samples
     - filter: drawn top extracted, routes included

The Gm.Rout row of the unit transconductor is not met at any corner. Three attempts on the pair and loads reached 84.7 at best, and their records are kept in ``records/transconductor_gain/``. The row stands in ``signoff/pending`` with its attempts listed as out of reach, and the stronger input transconductors keep the passband gain within -0.10 to -0.31 dB instead, in both modes.

The integrator's own configuration, ``signoff run signoff/integrator.toml``, judges the integrator's input P1dB on the extracted layout with its DRC, LVS and extraction, with the neighbouring cells of its testbench schematic. Its limit is 250 mV, and its worst value is 574.9 mV at ss_cold, against 577.4 mV in the filter's configuration, where the neighbouring cells are extracted too.

The trim law of both modes at the three corners, from the trimlaw testbench (drawn top extracted), is plotted below.

.. image:: plots/trim_law.png

5. Trim procedure
=================

The code is written once per part, at 27 C and 1.8 V, on the tester, in the 50 MHz mode. The tester drives a 1 MHz and a 50 MHz tone at the input in turn and reads the differential output amplitude at each. The cutoff falls monotonically with code, so the procedure binary-searches the code at which the 50 MHz reading lies 3.01 dB below the 1 MHz reading, then takes whichever of the two neighbouring codes has its cutoff nearer 50 MHz, estimated from the readings of both. Where no code crosses, the end code is written only if its estimated cutoff lies within 3 % of 50 MHz. Otherwise the part is rejected and nothing is written, as it is where the readings do not fall with code. Once the code is chosen, the tester writes it and reads it again. When the cutoff estimated from this check reading lies more than 3 % from the target, the part is rejected and nothing is written, so a part whose search was misled by a noisy reading is caught before it is programmed. The code written in the 50 MHz mode also serves the 25 MHz mode (section 6). A part used only in the 25 MHz mode can be trimmed in that mode, with 25 MHz in place of 50 MHz.

The procedure is ``maalowpass.trim.trim`` in ``python/maalowpass/trim.py``. It takes a function that sets a code and returns the two readings, and the target cutoff, so the same code runs on the tester and in the trim testbench. The trim testbench trims every part of the sign-off run at 27 C and 1.8 V with the corner's process and passives, then measures the cutoff at the corner's supply and temperature, in the mode of the row. A simulated reading carries no noise, so the trim testbench's check reading is the search's own reading of that code. In the CI run of section 4 the procedure wrote code 12 at tt, 3 at ss_cold and 25 at ff_hot in the 50 MHz mode, from cutoff estimates of 49.84, 50.16 and 50.27 MHz, and the same codes when it trimmed in the 25 MHz mode, from 24.82, 24.91 and 25.09 MHz (trim testbench, drawn top extracted).

On a tester the readings carry noise, so each decision that rests on a small difference is made on the mean of 8 readings (``READINGS`` in ``trim.py``, set per call by the ``readings`` argument). The two neighbouring codes are each read until they hold 8 readings, the search's own reading among them, and the check takes 8 new readings of the chosen code. The ratio is averaged in dB. Where the means place the crossing outside the pair that the search found, the pair is moved one code at a time until it brackets the crossing, because a single noisy reading near the crossing can mislead the search. The search itself reads each code once, so noiseless readings, as in the trim testbench, give the same code as single readings would.

``tests/test_trim.py`` trims a seeded fleet of 2000 synthetic parts, whose code-0 cutoff lies uniformly between 1.1 and 1.6 times the target and whose code-31 cutoff is 0.582 of it as in the drawn filter, with independent Gaussian noise on each amplitude reading, and judges the written code by the part's true cutoff. The counts it prints are given below. They come from the pytest run of ``make test`` on synthetic parts, with no simulation, and are figures, not bars. The design aim at 0.2 dB rms is no part written outside 4 % and fewer than 1 % rejected, and it is met. With ``readings=1`` the same fleet rejects 74 parts at 0.1 dB rms, and 572 at 0.2 dB rms with 9 written outside 4 %, from 8 readings a part. The 25 MHz target gives the same counts, because the synthetic response scales with its cutoff.

.. list-table::
   :header-rows: 1

   * - Noise on each reading
     - Written outside 4 %
     - Rejected
     - Mean readings a part
   * - 0.1 dB rms
     - 0
     - 0 of 2000
     - 31.0
   * - 0.2 dB rms
     - 0
     - 15 of 2000
     - 33.0
   * - 0.3 dB rms
     - 0
     - 85 of 2000
     - 35.3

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

The code is written in the 50 MHz mode and serves both modes, because the mode halves Gm and leaves the capacitor array and its law alone. In the CI run of section 4 the 25 MHz mode with the code written at 50 MHz holds 24.61 to 25.29 MHz from 1.7 to 1.9 V at every corner, and 23.85 to 25.75 MHz from 0 to 85 C. A part trimmed in the 25 MHz mode itself is written the same code as in the 50 MHz mode at every corner and holds the same 24.61 to 25.29 MHz. The trim window is centred with the unit and plate on the drawn top: code 0 gives 63.58 MHz and code 31 37.11 MHz at tt, 1.73 % and 1.05 % inside their rows, and 31.56 and 18.51 MHz in the 25 MHz mode, 0.997 % and 1.28 % inside. The largest step is 2.433 % at ss_cold in the 50 MHz mode and 2.403 % in the 25 MHz mode (trimlaw testbench, drawn top extracted). The trim law of both modes at the three corners is plotted at the end of section 4.

The response of the filter at codes 0, 12 and 31 at tt in both modes is plotted below, from the response testbench (drawn top extracted; the runs are named in ``doc/plots/runs.txt``).

.. image:: plots/response_modes.png

6.3 Mode change
---------------

The mode testbench powers the filter up in one mode with a 1 MHz tone of 100 mV peak differential at the input, and changes the mode pin through 1 kohm at 3 us. Its post finds the edge on the pin and reads when the node common modes stay within 5 mV of their final values and the output within 1 % of the tone's amplitude from the steady tone of the last microsecond. In the CI run of section 4 (drawn top extracted) the change from the 50 MHz to the 25 MHz mode settled in 0.086 us at tt, 0.102 us at ss_cold and 0.072 us at ff_hot, and the change from the 25 MHz to the 50 MHz mode in 0.560, 0.618 and 0.447 us, against 5 us. Turning half B back on is the slower direction. It took 0.36 to 0.42 us with only the integrators extracted, and why it takes longer with every leaf extracted was not run down. Both runs start from an all-zero state: the filter powers up from a 1 us supply ramp with uic before the edge.

7. Drawn blocks
===============

The filter is drawn whole. Every leaf block is drawn by its own Magic Tcl script in ``layout/``, which places the kit's device generators and paints the wires, and the top cell ``maalowpass`` is drawn by ``layout/maalowpass.tcl``, which places the drawn leaves as subcells and paints the routes between them. No router is used, and the scripts share the paint helpers of ``layout/paint.tcl``; the top joins its node-2 bank to feed32 with the integrator's own procedures from ``layout/integrator.tcl``. ``make layout`` builds every leaf and then the top into ``build/layout/``. Each leaf and the top have their own configuration of kind analog, ``signoff/<cell>.toml``, with the three locked corners, DRC (KLayout and Magic), LVS, the extraction (capacitance only) and one row judged on that cell alone. Every whole-filter testbench simulates the flat extraction of the top, so no capacitance of the filter is estimated, and the block testbenches simulate their leaves' own extractions.

7.1 Layout
----------

The integrator (one transconductor, its common-mode feedback and its capacitor bank) is drawn flat in one cell, with the transconductor and cmfb above the MIM matrix and both centre lines on one vertical, so outp and outn mirror each other from the drains to the top plates. The transconductor is the same drawing without the cmfb. Its input pair is a cross-quad of lvt devices with a dummy finger at each end, whose upper row is half A and lower row half B, so the whole pair is common-centroid and each half alone cancels a gradient across the rows. The degeneration segments form one row with a dummy at each end and the strings of the halves in the order A B B A. Each half's tails are one array of fourteen fingers with its p and n drains interdigitated and an off dummy at each end, half A on the left and half B on the right, and the left and right load rows are half A's and half B's. transconductor_input is the same drawing with 2.0 um segments and 10.25 um tail fingers, a named cell of its own because an extraction has fixed sizes and takes no instance parameters. The capacitor bank is the integrator's matrix as a cell: every MIM unit, the mode units included, is one identical tile with its own switch and bottom net, in a checkerboard common-centroid matrix inside a ring of dummy units, with one fixed plate on each side. The bias places its core, the tail reference and the mirrors as common-centroid rows with dummies, the 18 segments of the vcm divider in one row with a dummy at each end, and the start-up and mode switches in rows beside them, with every net on a metal-3 line of a channel at its left edge. The buffer draws each follower whole in its own p-well inside its own deep n-well, with a body-tap ring on its source and an n-well ring to vdd, the two followers as a mirrored pair, and the 24 sink units in two interdigitated rows that share one centroid.

The table below gives the area and extracted wiring of each block and of the top, from its own sign-off run in the CI run of section 4, with its own row.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Extracted wiring
     - Own row
     - Limit
     - Worst value
     - Verdict
   * - transconductor
     - 4067 um2
     - 377 fF
     - Gm 25 MHz over 50 MHz mode [transconductor_mode_ratio]
     - 0.495 to 0.505
     - 0.49996 (ff_hot)
     - PASS
   * - transconductor_input
     - 4067 um2
     - 379 fF
     - Gm over the unit cell's, against the schematic's ratio [transconductor_input_ratio]
     - -1 to +1 %
     - -0.09029 % (ff_hot)
     - PASS
   * - capacitor_bank
     - 8245 um2
     - 1135 fF
     - largest step between adjacent codes, both modes [capacitor_bank_step]
     - at most 3.25 %
     - 3.182 % (ss_cold mode=0)
     - PASS
   * - integrator
     - 14037 um2
     - 1596 fF
     - input P1dB at 10 MHz, loaded as node 1 [integrator_p1db]
     - at least 250 mV
     - 574.9 mV (ss_cold)
     - PASS
   * - bias
     - 9509 um2
     - 968 fF
     - start-up from a 1 us supply ramp [bias_startup]
     - at most 5 us
     - 1.28 us (ss_cold)
     - PASS
   * - buffer
     - 3127 um2
     - 576 fF
     - gain at 1 MHz into 5 kohm and 1 pF [buffer_gain]
     - at least -0.5 dB
     - -0.4643 dB (ss_cold)
     - PASS
   * - maalowpass (top)
     - 191777 um2
     - 10643 fF
     - gain from 500 MHz to 2 GHz at code 12 below the gain at 1 MHz [far_stopband]
     - at least 40 dB
     - 57.28 dB (ff_hot)
     - PASS

Every block and the top pass the kit's DRC (KLayout and Magic) and match their schematics in LVS in their own configurations. The buffer's extraction carries each follower's p-well to deep n-well junction as its area term alone, 43.6 fF a side. The kit's diode model gives 115 fF at the 1.26 V reverse bias of tt, so the testbench fixture adds the remaining 71 fF a side from each output to vdd at the pins, outside the drawn top, whose schematic holds no ideal element (the design note on the buffer well junction).

7.2 Renders
-----------

The renders below come from ``make plots`` (``scripts/render_layout.py`` on each built cell). transconductor_input is the transconductor's drawing with shorter segments and is not shown.

.. image:: plots/layout_integrator.png

.. image:: plots/layout_transconductor.png

.. image:: plots/layout_capacitor_bank.png

.. image:: plots/layout_bias.png

.. image:: plots/layout_buffer.png

7.3 Top
-------

The top is 604.2 um by 317.4 um, 191777 um2 (its configuration in the CI run of section 4). The bias sits at the left edge, then one column a node with its integrator on the bottom row, and the buffer at the right edge. The two input cells (the upper one mirrored, so both face one channel) and feed21 are stacked above integrator 1, feed23 above integrator 3, and the node-2 bank sits beside integrator 2 on the bottom row with feed32 above it, joined to the bank as an integrator joins its own. The render below comes from ``make plots``.

.. image:: plots/layout_maalowpass.png

The routes follow the rules listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - As drawn
   * - node routes
     - p and n side by side on met3 up each column over the leaves' own output lines, across on met2 in a channel above the bottom row in the order vss, node 1, vss, node 2, vss, node 3, vss; both lines of a pair of equal length
   * - inputs and outputs
     - inp and inn enter at the left edge and reach column 1 only; outp and outn leave the buffer at the right edge, three columns from the inputs
   * - bias lines
     - one bus from the bias along the channel above the node pairs, a met3 branch down each column's left gap tapping each cell once; feed32 takes its lines from integrator 2's own tracks
   * - trim and mode
     - six met3 lines under the bottom row, tapped once a bank on met2, under no MIM array
   * - cmc joints
     - one res_generic_m1 of 0.5 um by 2 um a node between the integrator's cmc_out and the node's cmc line, in the column's left gap; the stability testbench breaks each loop there
   * - supply
     - the leaves' met1 rails, met4 straps in the gaps between columns and met5 rails along the top and bottom edges; nothing over a MIM array

The pins are placed as listed below, each labelled on metal at the cell edge (x and y in um from the lower left corner).

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position
   * - inp, inn
     - left
     - met2
     - y = 262.2, 263.1
   * - trim0 .. trim4, mode
     - left
     - met3
     - y = 3.4 to 7.4, 0.8 um pitch, in that order
   * - outp, outn
     - right
     - met2
     - y = 92.7, 91.7
   * - vdd
     - top
     - met5
     - rail along the top edge
   * - vss
     - bottom
     - met5
     - rail along the bottom edge

The top's configuration, ``signoff/top.toml``, passes DRC (KLayout and Magic), LVS and the extraction on the whole top, and judges the far stopband on the extracted top: the gain from 500 MHz to 2 GHz at code 12 stays 61.75 dB below the gain at 1 MHz at tt, 66.20 dB at ss_cold and 57.28 dB at ff_hot, against at least 40 dB (``benches/stopband.sp``, the CI run of section 4). The ideal third order is more than 56 dB down there, so the row would catch feedthrough from the input routes or the supply to the outputs.

7.4 Routes against their estimates
----------------------------------

Before the top was drawn, the routes between the blocks were ground capacitors estimated from a floorplan of three node columns at 0.1 fF/um of metal. The table below gives each route of the drawn top against its estimate, a side. A route is the net's capacitance in the top's flat extraction less the wiring that its leaves carry in their own extractions, with a capacitor to the other side of a pair counted twice (``scripts/pin_capacitance.py --routes`` after ``signoff extract`` of the layout of section 4's commit). The model testbench takes the node routes the same way at each corner.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Drawn top
   * - node 1
     - 31 fF
     - 31.9 and 32.6 fF
   * - node 2
     - 48 fF
     - 97.8 and 98.7 fF
   * - node 3
     - 40 fF
     - 56.0 and 56.6 fF
   * - cmc1, cmc2, cmc3
     - 15, 8, 5 fF
     - 20.3, 6.1, 10.4 fF
   * - vbn, vbp
     - 64, 64 fF
     - 117.1, 131.4 fF
   * - vbn_b, vbp_b
     - 64, 64 fF
     - 137.1, 119.9 fF
   * - vbs, vcm
     - 40, 40 fF
     - 81.1, 73.3 fF
   * - outp and outn to their pins
     - 20 fF
     - 5.7 and 5.5 fF
   * - inp and inn from their pins
     - none
     - 24.2 and 25.0 fF

Node 2 carries twice its estimate, because the node-2 bank sits beside integrator 2 and its pair crosses the channel to feed21 and feed23, and node 3 carries its run to the buffer. The bias lines carry about twice their estimate along the bus and its branches, and the outputs less, because the buffer sits at the right edge beside its pins. The cmc joints add 6 to 20 fF against 5 to 15 fF estimated.

The extracted routes moved the trim window down, and the window was re-centred with the unit and plate (the design note on the trim window on the drawn top). The cutoffs at the range codes are given in the table below at tt, from the trimlaw testbench.

.. list-table::
   :header-rows: 1

   * - Routes
     - Unit, plate
     - Code 0, 50 MHz mode
     - Code 31, 50 MHz mode
     - Code 0, 25 MHz mode
     - Code 31, 25 MHz mode
   * - estimated, every leaf extracted (CI run of commit 5936418)
     - 4.16, 20.32 um
     - 63.17 MHz
     - 37.20 MHz
     - 31.36 MHz
     - 18.56 MHz
   * - drawn top extracted (``signoff sim`` at tt)
     - 4.16, 20.32 um
     - 62.35 MHz
     - 36.92 MHz
     - 30.97 MHz
     - 18.42 MHz
   * - drawn top extracted (CI run of section 4)
     - 4.19, 19.94 um
     - 63.58 MHz
     - 37.11 MHz
     - 31.56 MHz
     - 18.51 MHz

The response at codes 0, 12 and 31 at tt on the schematic blocks (left, with no wiring at all) and on the drawn top (right) is plotted below, from the response testbench run with and without ``--schematic`` (``make plots``; the runs are named in ``doc/plots/runs.txt``).

.. image:: plots/response_extracted.png

The schematic blocks carry no wiring at all and give 79.05, 59.48 and 42.83 MHz at codes 0, 12 and 31, against 63.55, 49.85 and 37.05 MHz on the drawn top. With every leaf extracted and the routes estimated, before the top was drawn and the window re-centred, the same testbench gave 63.06, 49.71 and 37.12 MHz. The wiring of the blocks and routes lowers the cutoff by 13 to 20 %, most at code 0, where it is the largest share of each node, so the trim window is set on the drawn top only.

8. Verilog-A model
==================

8.1 Structure
-------------

The model in ``model/`` is built from four Verilog-A modules, compiled by OpenVAF into ``build/model/maalowpass.osdi`` (``make model``), and ``model/maalowpass.spice`` builds the same ladder from them as ``cells/ladder.spice`` builds from transistors. Each transconductor gives an output current of Imax x / (1 + abs(x)^k)^(1/k) a side, with x = Gm v / Imax, where v is the input difference after a first-order lag for the cell's excess phase. The degenerated pair stays nearly linear until its tail current runs out and then clips, which a knee k of about 5 follows. It has an output conductance Go, input and output capacitances Cin and Cout, a capacitance Cfb from each input to the opposite output for the pair's gate-drain overlap, and white and 1/f output current noise. Each node integrates its currents on ddt(C V), where the bank's C(code) is C0 plus the weights of the bits that the code sets, and every transconductor adds its own Cin or Cout to the nodes that it reads or drives. Node 2 carries a second bank, and each node its route. The buffer is a gain with an output resistance, input and output capacitance and its gate-source capacitance between input and output.

The transconductors and banks read the mode pin. Every parameter of a transconductor and of a bank has a 25 MHz twin, taken from the same block runs with the mode pin high, and a mode pin above half the supply selects the twins. The model then halves Gm and Imax, and carries the capacitance that the off halves take from each node and the mode unit gives back, as the transistors do. It has no output swing limit and no buffer compression. With the clip in place it compresses a little before the transistors at 10 MHz, and either term would move it further that way (the design note on the model's compression).

8.2 Parameters
--------------

The model testbench takes the parameters at each corner from the block runs below, through the corner's models and the sign-off netlist, which holds every leaf's extraction and the drawn top's. The cell and node runs are made in both modes.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - Gm, excess phase, Cin, Go, Cout, Cfb of the unit and input cells
     - one extracted cell (transconductor or transconductor_input), biased by the bias, its loads' cmc set by a replica integrator, outputs held at vcm. AC with the input driven, then with the outputs driven.
   * - Imax and knee
     - DC sweep of the same cell's input difference with the outputs held, to 1.2 V. Imax and the knee are fitted so that a sine through the clipping transfer compresses as through the cell's static transfer at every drive up to 1.2 V.
   * - noise
     - .noise of the same cell's output current, fitted to a white and a 1/f term
   * - C0 and bit weights
     - AC of the extracted integrator's node at codes 0, 1, 2, 4, 8 and 16, less its own transconductor's output; the same for the extracted node-2 bank
   * - routes
     - each node's capacitance in the drawn top's flat extraction less its leaves' own wiring on the node (section 7.4)
   * - buffer gain, output resistance, capacitances
     - two-port AC of the extracted buffer with its output loads, by currents injected at each port

The parameters at tt from the CI run's model testbench are listed below, a side (commit of section 4, drawn top extracted).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit cell, 50 MHz mode
     - Input cell, 50 MHz mode
     - Unit cell, 25 MHz mode
     - Input cell, 25 MHz mode
   * - Gm
     - 314.6 uS
     - 343.5 uS
     - 157.3 uS
     - 171.8 uS
   * - Imax, knee
     - 149.1 uA, 4.96
     - 150.0 uA, 4.59
     - 74.5 uA, 4.96
     - 75.0 uA, 4.59
   * - lag time constant
     - 0.0 ps
     - 0.0 ps
     - 7.0 ps
     - 7.8 ps
   * - Go
     - 10.84 uS
     - 11.00 uS
     - 5.39 uS
     - 5.47 uS
   * - Cin, Cout, Cfb
     - 115, 101, 13.6 fF
     - 125, 101, 13.2 fF
     - 96, 100, 12.9 fF
     - 102, 100, 12.6 fF
   * - white noise, 1/f corner
     - 5.8 pA/rtHz, 450 kHz
     - 5.7 pA/rtHz, 387 kHz
     - 4.2 pA/rtHz, 440 kHz
     - 4.0 pA/rtHz, 378 kHz

The extracted cells lead by a few hundredths of a degree at 50 MHz in the 50 MHz mode at tt, which the model takes as no lag. The integrator's bank has C0 = 1152 fF with bit weights of 34.9, 69.9, 139.6, 279.5, 558.9 fF in the 50 MHz mode and C0 = 1188 fF in the 25 MHz mode, and the node-2 bank C0 = 1139 and 1173 fF with 34.9 to 558.9 fF. The routes of nodes 1 to 3 are 32.3, 98.2 and 56.3 fF a side. The buffer has a gain of 0.981, 78.5 ohm of output resistance and 544 fF between input and output.

8.3 Agreement
-------------

The model testbench runs the model and the transistor filter at codes 0, 12 and 31 into 10 kohm and 1 pF in each mode, and compares the -3 dB frequencies referred to the gain at 1 MHz. The table below gives the CI run's figures. The model_agreement row holds the 50 MHz mode to 3 % and the model_agreement_25mhz row the 25 MHz mode, at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Code
     - Transistors
     - Model
     - Error
   * - tt
     - 50 MHz
     - 0
     - 63.554 MHz
     - 63.419 MHz
     - 0.21 %
   * - tt
     - 50 MHz
     - 12
     - 49.856 MHz
     - 49.882 MHz
     - 0.05 %
   * - tt
     - 50 MHz
     - 31
     - 37.063 MHz
     - 37.296 MHz
     - 0.63 %
   * - tt
     - 25 MHz
     - 0
     - 31.547 MHz
     - 31.525 MHz
     - 0.07 %
   * - tt
     - 25 MHz
     - 12
     - 24.830 MHz
     - 24.840 MHz
     - 0.04 %
   * - tt
     - 25 MHz
     - 31
     - 18.493 MHz
     - 18.592 MHz
     - 0.54 %
   * - ss_cold
     - 50 MHz
     - 0
     - 54.214 MHz
     - 54.362 MHz
     - 0.27 %
   * - ss_cold
     - 50 MHz
     - 12
     - 41.746 MHz
     - 41.937 MHz
     - 0.46 %
   * - ss_cold
     - 50 MHz
     - 31
     - 30.538 MHz
     - 30.807 MHz
     - 0.88 %
   * - ss_cold
     - 25 MHz
     - 0
     - 26.900 MHz
     - 26.889 MHz
     - 0.04 %
   * - ss_cold
     - 25 MHz
     - 12
     - 20.791 MHz
     - 20.804 MHz
     - 0.06 %
   * - ss_cold
     - 25 MHz
     - 31
     - 15.242 MHz
     - 15.318 MHz
     - 0.50 %
   * - ff_hot
     - 50 MHz
     - 0
     - 74.190 MHz
     - 73.983 MHz
     - 0.28 %
   * - ff_hot
     - 50 MHz
     - 12
     - 59.381 MHz
     - 59.379 MHz
     - 0.00 %
   * - ff_hot
     - 50 MHz
     - 31
     - 44.959 MHz
     - 45.254 MHz
     - 0.66 %
   * - ff_hot
     - 25 MHz
     - 0
     - 36.806 MHz
     - 36.787 MHz
     - 0.05 %
   * - ff_hot
     - 25 MHz
     - 12
     - 29.550 MHz
     - 29.566 MHz
     - 0.05 %
   * - ff_hot
     - 25 MHz
     - 31
     - 22.425 MHz
     - 22.560 MHz
     - 0.60 %

8.4 Noise and compression against transistors
---------------------------------------------

The output noise density of model and transistors at tt and code 12 is plotted below, from ``signoff sim build/records/model.toml model_noise --corner tt`` (``make plots``).

The totals from 100 kHz to 100 MHz are 226.7 uV for the model and 224.9 uV for the transistors, 0.8 % apart (record run of ``make plots``, drawn top extracted). The model has no noise source in its buffer and none on the bias lines, so the noise of the followers, the sinks and the bias is left out of its figure.

.. image:: plots/noise.png

At tt the model testbench also runs the 11-point swept drive of the p1db testbench (90 mV steps at 10 MHz, code 12, 10 kohm) on the model and on the transistors, and the model_p1db row holds the model's P1dB within 10 % of the transistors'.

In the CI run of section 4 the transistors compress by 1 dB at 592.4 mV peak differential and the model at 536.1 mV, 9.50 % low (the model_p1db row). The swept-drive records of section 9 give the same at both loads with 51 points, 537.3 against 594.8 mV at 5 kohm, and at 40 MHz the model is 1.0 % low (366.4 against 370.1 mV at tt).

Before the clip, each cell was Imax tanh(Gm v / Imax) with Imax set to match the 1 dB point of a sine through the static transfer, which needed Imax = 231 uA where the cell clips at 148 uA, and the model's P1dB at 10 MHz was 32 % above the transistors' (778.8 against 591 mV at tt). A clip fitted point by point to the static transfer left the model 10.0 % low, because it missed the transfer's early bend. Fitting the sine's compression, as now, brought it within the row (the design note on the model's compression). The binding P1dB row is judged on transistors only.

9. Records
==========

The runs below are too long for CI. Each is a make target whose result is committed in ``records/`` with the commands that made it, failures included.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Result
   * - ``make crossings``
     - each block's shortest testbench at ss 0 C 1.7 V, ff 85 C 1.7 V, ss with low passives 85 C 1.7 V and ff with high passives 0 C 1.9 V, in both modes where the block has them, drawn top extracted
     - every row met except Gm.Rout; the largest trim step 2.494 % in the 50 MHz mode and 2.459 % in the 25 MHz mode at ff with high passives; integrator P1dB 562.2 mV at worst (ff_high_passives)
   * - ``make ramps``
     - bias start-up with 10 ns, 1 us and 1 ms supply ramps at tt, ss_cold and ff_hot, extracted bias
     - started in every run, settled in 0.33 to 0.43 us after a 10 ns ramp and 1.15 to 1.28 us after a 1 us ramp
   * - ``make sweep51``
     - 51-point swept drive at 10 MHz, transistors at tt at both loads, model at tt, ss_cold and ff_hot, every leaf extracted and the routes estimated
     - transistors 594.8 and 595.2 mV, model 537.3 and 537.4 mV at tt (9.7 % low), 473.7 mV at ss_cold and 658.3 mV at ff_hot
   * - ``make compression40``
     - 11-point swept drive at 40 MHz, transistors at tt at both loads, model at tt, ss_cold and ff_hot, every leaf extracted and the routes estimated
     - transistors 370.1 and 370.5 mV, model 366.4 and 366.7 mV at tt (1.0 % low), 290.8 mV at ss_cold and 507.6 mV at ff_hot
   * - Gm.Rout attempts
     - the transconductor testbench at tt with three changes of pair and loads (``records/transconductor_gain/``)
     - 84.7 at best against 150

The crossings and ramps were made on the design of section 4, the crossings on the drawn top's extraction. The swept-drive records, which take about 45 minutes a load on transistors, were made before the top was drawn, with every leaf block extracted and the routes estimated, and were not made again on the drawn top. Their model runs take their parameters from block runs on the same netlists at each corner. In the CI run of section 4 the 11-point swept drive at 10 MHz on the drawn top gives 592.4 mV at tt, against 592.8 mV before the top was drawn.

.. image:: plots/gain_vs_drive.png

10. Faults
==========

Four faults are planted by the sign-off runs, each as a patch in ``tests/faults/`` applied to a copy of the project. A circuit fault patches the drawn cell's layout script with its schematic and rebuilds the layout, because every testbench simulates the extraction, so LVS still matches and the extraction carries the slip. ``make layout`` rebuilds the top after its leaves, so a slip in a leaf reaches the drawn top that the whole-filter testbenches simulate. The figures below come from the faults checks of the CI run of section 4.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - bias_no_kick
     - the kick device of the bias left out, in its schematic and its drawing
     - bias_startup row of the filter and of the bias's own configuration: the bias stays off, so no settling time is measured at any corner
   * - unit_degeneration
     - the unit transconductor's degeneration segments 3.0 um in place of 2.5 um, in its schematic and in the drawing that the unit cell and the integrator share
     - model_range_high row: the model's cutoff at code 0 falls to 58.52 MHz at tt against at least 62.5 MHz
   * - mode_ignored
     - half B's tail and load gates on vbn and vbp, in the schematic and in the drawing, so that the mode pin does nothing
     - trim_range_low_25mhz row: code 31 stays at 36.11 MHz at tt in the 25 MHz mode against at most 18.75 MHz
   * - plate_swap
     - trim bit 2's MIM units drawn with their bottom plates on the node
     - LVS of the integrator
