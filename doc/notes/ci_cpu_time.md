# CI time with the 25 MHz rows

**Seen.** With every row of the 25 MHz mode in the sign-off configuration, `make check` in a clean clone took 3578 s and 382 CPU minutes on 8 cores (`.ci/run` of commit b124156), so on two cores it would need over three hours against CI's two. By testbench the runs took, in CPU seconds summed over their run folders: swept drive 6191, trim 5253, HD3 2672, function 1581, mode 1539, trimlaw 1529, the rest under 800 each.

**Cause.** Loading the kit's models and the filter takes about 20 s of every ngspice process on this machine, and the trim testbench started a fresh process for every reading of its search, about eight a run over 45 runs, each repeating the search at 27 C and 1.8 V. The trimlaw testbench re-loaded the circuit with alterparam and reset at each of its 32 codes. The swept drive and HD3 decks held a time step of 0.25 ns and 0.1 ns on 10 MHz and 5 MHz tones, and the mode record ran 10 us where 7 us hold the edge at 3 us and a settled last microsecond.

**Fix.** The trim testbench holds the circuit in one ngspice session in pipe mode and writes each code on the trim pin sources, their dc value and their ramp alike, as a tester writes the pins; the trimlaw testbench writes its codes the same way. The swept-drive step is 1 ns and the HD3 step 0.5 ns, and the mode record 7 us. At one corner each change gave the same figures: the trim and trimlaw rows at tt and ss_cold to the last printed digit, P1dB 525.5 against 525.8 mV at ss_cold and 5 kohm, HD3 -59.44 and -59.51 dBc unchanged, and the mode change 0.071 and 0.419 us unchanged (schematic blocks, extracted integrators). `make check` then took 2275 s and 200 CPU minutes (commit e98b804), and 2108 s and 192 CPU minutes once the trim pins' ramps were written too (commit 104c217).

**Seen next.** A mode_ignored fault run read code 31 at 61.67 MHz in the 25 MHz mode, with every trim step near zero: in the patched filter the operating point failed gmin and source stepping and fell back to a transient operating point, which takes the sources' ramp values, while only the dc value of the trim pins had been altered. Every code then read as code 0. The pins' ramps are now altered with their dc value. No run of the unpatched filter fell back in that CI run.

**Seen next.** With every leaf block extracted, `make check` took 4249 s and 335 CPU minutes in a clean clone (`.ci/run` of commit 76382f7), while record runs shared the machine. By testbench, in seconds of wall time summed over the run folders on that shared machine: trim 5460, function 3898, swept drive 3516, trimlaw 2494, mode 1482, HD3 1300, integrator 1181, model 1148, the mode_ignored fault 997, the rest under 1000 each.

**Cause.** Each extraction adds thousands of wiring capacitors to the netlist, so every transient and every operating point of the whole filter takes longer than on schematic blocks. The model testbench now runs its block runs and filter runs in both modes, and at tt the 11-point swept drive on the transistor filter as well, and the unit_degeneration fault reruns it at every corner.

**Fix.** None yet. The CPU time stands in `signoff/pending`. The largest remaining costs are the trim testbench's 45 runs and the function testbench's powered-up transients, and neither can be shortened without a measurement of its own to show that the figures hold.

**Seen next.** The clean run of commit 23fdcb8 took 311 CPU minutes and 4436 s. Its run folders' wall time, summed over each testbench with eight runs at a time on eight cores, is below.

| Testbench | Runs | Summed s | s a run |
|---|---|---|---|
| trim | 45 | 5865 | 130 |
| p1db | 12 | 4289 | 357 |
| function | 3 | 3581 | 1194 |
| trimlaw | 6 | 3286 | 548 |
| model | 3 | 1531 | 510 |
| integrator | 3 | 1467 | 489 |
| hd3 | 12 | 1407 | 117 |
| mode | 6 | 1132 | 189 |
| cm_mismatch and offset | 60 and 60 | 966 and 938 | 16 |
| stability | 6 | 848 | 141 |
| faults mode_ignored, unit_degeneration, bias_no_kick | 7, 7, 2 | 837, 384, 20 | |
| ac, startup, transconductor | 12, 6, 3 | 237, 95, 6 | |

One offset run at tt (sample 1), run alone with the sign-off .spiceinit, took 13.0 CPU seconds: 3.7 s to expand and parse the kit's models and the extracted filter, and 10.5 s for one operating point of 1809 iterations. Plain Newton failed within its 100 iterations, dynamic gmin stepping failed, and true gmin stepping converged. Every operating point of the filter costs the same, so the trimlaw testbench's 32 codes, the trim testbench's readings, each swept-drive point and each mismatch sample pay about 10 s for it. Loading is not the large cost that finding 24 of the design review assumed: without the compatibility mode of the sign-off .spiceinit the same deck takes 39 s to load, but the sign-off runs always have it.

**Cause.** The beta-multiplier core of the bias and the three CM loops give Newton no path from an all-zero start.

**Fix.** `benches/operating_point.spice` sets nodesets on the bias lines, the node pairs, the cmc nets and the outputs, and every deck that simulates the transistor filter as xdut includes it (the model's own filter has none of these nodes, and a nodeset on a missing node is an ngspice error). The operating point of the offset run then takes 20 iterations and the run 3.6 CPU seconds. Raising the Newton limit to 500 iterations instead was tried: it converged in 310 iterations on the offset deck but fell back to gmin stepping on the ac deck. The nodesets move the converged point only within Newton's tolerance. On the ac testbench at tt the gain at 1 MHz read -0.2639, -0.13069, -0.26156 and -0.12833 dB before (5 and 10 kohm, then the 25 MHz mode) and -0.2626, -0.12937, -0.2619 and -0.12867 dB after, at most 0.0013 dB apart against a twentieth of the row's margin of 0.035 dB.

The trimlaw testbench at tt moved by more than that. Code 0 read 63.169 MHz and code 31 37.199 MHz (63.09 and 37.17 MHz in the CI run of 76382f7), and in the 25 MHz mode 31.36 and 18.56 MHz (31.38 and 18.56). The shifts of 0.08 and 0.03 MHz in the 50 MHz mode exceed a twentieth of the range rows' margins (0.03 and 0.017 MHz), while both rows still hold. The likely cause, not yet run down, is that the bottom plate of an off trim unit is held only by junction leakage of femtoamperes, below ngspice's current tolerance, so its operating point depends on the path by which Newton reached it. The trim testbench at tt wrote the same rows within their limits (fc_trimmed 49.27 to 50.14 MHz, fc_temperature 47.96 to 50.54 MHz, attenuation 37.09 dB, noise 225.1 uV). In these `signoff sim` runs at tt the trim testbench took 365 CPU seconds for its 15 runs and the trimlaw testbench 171 for its 2, against about 130 and 548 s of wall time a run in the clean run of 23fdcb8.

**Seen next.** With the nodesets, the cost was mostly time points and processes. The table below gives each testbench's runs in the configuration, its ngspice processes a run and its CPU seconds a run at tt (user and system time of `signoff sim` with several testbenches running at once, or of ngspice alone where marked), before and after the cuts.

| Testbench | Runs | Processes a run | CPU s a run before | CPU s a run after |
|---|---|---|---|---|
| trim | 45 | 2, then 1 | 19.4 (bench alone) | 15.3 (bench alone) |
| trimlaw | 6 | 1 | 86 | 86 |
| ac | 12 | 1 | | 7 |
| p1db | 12 | 1 | 285 | 51 |
| function | 3 | 1 | 806 (ngspice alone) | 204 |
| stability | 6 | 3, then 1 | 49 | 34 |
| model | 3 | about 20 | | 232 at tt, with the swept drive |
| startup | 6 | 1 | | 12 |
| hd3 | 12 | 1 | 76 (ngspice alone) | 14 |
| offset | 60 | 1 | 7.6 | 7.6 |
| cm_mismatch | 60, then none | 1 | 7.6 | |
| integrator | 3 | 1 | 309 | 34 |
| transconductor | 3 | 1 | | 6 |
| mode | 6 | 1 | 232 | 38 |

**Fix.** Each transient takes the coarsest step and the shortest record that keep its figures. The function testbench steps at most 0.25 ns, twenty steps a period of the 200 MHz tone, and is still linearized at 0.1 ns. Each point of the swept drives (p1db and integrator) is 300 ns at 2 ns steps, read over its last 200 ns, two periods at 10 MHz and one at 5 MHz. The HD3 record is 600 ns at 2 ns steps, read over its last 400 ns. The mode record steps at most 5 ns and is linearized at 1 ns. These transients are solved with KLU in place of Sparse 1.3. The offset testbench prints each node's common mode from its operating point, with the bias check of the old cm_mismatch testbench, and the cm_mismatch rows read it, so 60 runs go. Each trim run holds one ngspice session, which searches at 27 C and 1.8 V and then moves to the run's supply, code and mode by alterparam and reset and to its temperature by option temp. The stability testbench places a probe in every node's loop and breaks one at a time by altering the probes' AC sources, in one process.

Every changed testbench was run at tt before and after, on the sign-off netlist with every leaf block extracted and the routes estimated. The table below gives its figures, with a twentieth of the row's margin where a figure moved. The before figures of p1db, hd3 and integrator come from the same run decks with only the step and record changed.

| Testbench | Figure | Before | After | A twentieth of the margin |
|---|---|---|---|---|
| function | selectivity | 37.06 dB | 37.25 dB | 0.35 dB |
| function | supply current, node CM errors | 4.32112 mA; 1.63226, -0.685642, -0.470699 mV | the same | |
| p1db | P1dB at 10 MHz (5 and 10 kohm) | 592.4, 592.8 mV | 591.1, 591.5 mV | 13.9 mV |
| p1db | P1dB at 5 MHz, 25 MHz mode | 588.0, 588.3 mV | 587.6, 587.9 mV | 13.9 mV |
| integrator | P1dB | 645.0 mV | 643.3 mV | 16 mV |
| hd3 | HD3 at 5 kohm, 5 MHz and 2.5 MHz | -63.52, -63.55 dBc | -63.57, -63.56 dBc | 0.7 dB |
| mode | settling, both modes | 0.077, 0.598 us | 0.077, 0.597 us | 0.2 us |
| mode | supply current, node CM errors | 4.32098, 3.0629 mA; CM errors to 6 digits | the same | |
| model | P1dB of transistors and model, error | 592.8, 537.1 mV, 9.39 % | the same | |
| offset and cm_mismatch | offset and node CM errors, samples 1 to 3, both modes | | the same to 6 digits | |
| stability | six phase margins in each mode | | the same to 0.01 deg | |
| trim | code and the four figures at four points | | the same | |

KLU on its own changed no printed figure of function, p1db, hd3, mode or integrator at tt, and cut their CPU time at tt from 337 to 204, 250 to 206, 68 to 54 and 102 to 77 s (function, p1db, hd3, mode). In the model testbench the swept drive keeps 1 ns steps, because 2 ns steps moved the transistors' P1dB by 0.2 % and the model's by 0.4 %, which took the error from 9.39 to 9.55 %, more than a twentieth of that row's margin.

Two first cuts failed and were corrected. With steps of 1 ns and 0.5 ns the function testbench read its selectivity 3.8 dB and 0.85 dB high, because the trapezoidal steps attenuate the 200 MHz tone, so the step is 0.25 ns, where it reads 0.19 dB high (0.2 ns reads 0.10 dB high for 20 % more CPU time). Moving the trim session to the run's supply by altering the supply, trim and mode sources left the nodesets at their 1.8 V values, and the operating point then went through gmin stepping to a cutoff 0.01 MHz off a fresh run (49.28 against 49.27 MHz at 1.7 V), so the session is moved by alterparam and reset, which gives the fresh run's figures exactly.

Three cuts were tried and not kept:
- Running each trimlaw code's sweep only from 0.9 to 1.05 times the last cutoff, on the same frequency grid, with a separate reference point, saved nothing, because each code's time is its operating point and not its AC points, and it moved the steps by up to 0.003 %.
- KLU in the trimlaw and trim testbenches halved trimlaw's CPU time, but moved code 0 from 63.1689 to 63.1299 MHz and in the 25 MHz mode from 31.360 to 31.378 MHz, more than a twentieth of the range rows' margins (0.033 and 0.006 MHz). Sparse 1.3's own code-0 figure moves with its pivot threshold (63.1689 MHz at pivrel 1e-3 and 0.05, 63.1582 MHz at 0.5 and 0.99) while the operating point is the same to 0.1 nV, so the AC solution at code 0 is uncertain at that level with either solver. ngspice 45 also has no noise analysis with KLU, which the trim testbench needs.
- Altering the swept drive's sources in place of alterparam and reset saved nothing.

`signoff run --only faults` with these testbenches caught all three faults: bias_no_kick left no start-up time, mode_ignored left code 31 of the 25 MHz mode at 36.21 MHz and unit_degeneration took the model's cutoff at code 0 to 58.15 MHz. Each took one to three minutes from its patch to its verdict.

`.ci/run` now runs `make check` on two of the allowed cores, as a two-core CI machine would, so its wall time is the two-core figure and its CPU time is not inflated by eight busy cores.

**Result.** In a clean clone with these cuts and the first nodesets, with an empty home folder, `.ci/run` passed with `make check` taking 2746 s on two cores and 88 CPU minutes. The filter's specification check took 2328 s and its faults check 210 s, and the six block configurations ended in SIGNOFF PASS. The table below gives each testbench's run folders in that run, with their wall time summed. Two runs at a time on two cores make this close to their CPU time.

| Testbench | Runs | Summed s | s a run |
|---|---|---|---|
| trimlaw | 6 | 925 | 154 |
| p1db | 12 | 793 | 66 |
| trim | 45 | 682 | 15 |
| function | 3 | 616 | 205 |
| model | 3 | 458 | 153 |
| stability | 6 | 322 | 54 |
| offset | 60 | 260 | 4.3 |
| mode | 6 | 170 | 28 |
| hd3 | 12 | 152 | 13 |
| ac | 12 | 87 | 7 |
| integrator | 3 | 78 | 26 |
| startup | 6 | 69 | 12 |
| transconductor | 3 | 3 | 1 |
| faults bias_no_kick, mode_ignored, unit_degeneration | 3 | 45, 85, 208 | |

The block configurations took 172 s of wall time together in the same run, each from its first file to its last: integrator 69 s, bias 45 s, capacitor_bank 42 s, transconductor 6 s, buffer and transconductor_input 5 s each. The integrator's own row runs the same swept-drive testbench as the filter's integrator row.

**Seen next.** At ss_cold every operating point of the filter still fell back to true gmin stepping, 32 of 32 codes in each trimlaw run there, so the two trimlaw runs at ss_cold took 293 and 379 s against 56 to 75 s at the other corners, and the p1db, trim, stability and ac runs at ss_cold took two to seven times their tt time. In a second clean run of the same testbenches (`make check` 2445 s and 79 CPU minutes on two cores) the run folders at ss_cold summed 1648 s for the six testbenches that include the nodesets, against 632 s at tt.

**Cause.** The p-side lines sit a pmos gate drive below the supply, and the nodesets held them at fixed values. Printed from the offset deck's operating point (extracted leaves, sample-free), vbp, the cmc nets and the buffer's outputs are 0.549, 0.540 and 0.537 V at tt, 0.425, 0.425 and 0.448 V at ss_cold (1.7 V) and 0.696, 0.672 and 0.640 V at ff_hot (1.9 V), so the fixed 0.55, 0.54 and 0.53 V were up to 125 mV off at ss_cold, and Newton with the nodesets failed there. The n-side lines (vbn 0.656, 0.675, 0.630 V; vbs 0.752, 0.759, 0.752 V) and the nodes at 0.607 vdd were close at every corner.

**Fix.** `benches/operating_point.spice` sets vbp at vdd - 1.25 V, the cmc nets at vdd - 1.26 V and the outputs at vdd - 1.265 V, which is within 46 mV of the operating point at all three corners. The offset deck's operating point at ss_cold then converges without gmin stepping, in 0.48 s against 14.7 s (ngspice alone, the sign-off .spiceinit, with two other runs on the machine), and its three node common modes read 4.45881, 6.44246 and 6.245 mV against 4.45995, 6.44271 and 6.24511 mV. Each testbench that includes the nodesets was then run alone at ss_cold with `signoff sim` on six cores, against that second clean run. Its CPU time after is the user and system time of `signoff sim`, which includes signoff's own work; the time before is the run folders' summed wall time in the clean run, two runs on two cores.

| Testbench at ss_cold | Runs | Before s | After CPU s | Largest change of a printed figure | Twentieth of the row's margin |
|---|---|---|---|---|---|
| trimlaw | 2 | 628 | 118 | trim step 0.0017 % (2.37825 to 2.37734 %) | 0.0061 % |
| p1db | 4 | 425 | 190 | none (527.5, 527.0, 526.0, 525.6 mV) | |
| trim | 15 | 269 | 167 | fc_trimmed at 1.7 V 49.36 to 49.34 MHz; others 0.01 MHz or none | 0.068 MHz |
| stability | 2 | 206 | 38 | phase margin 0.01 degree (82.04 to 82.05) | 1.85 degree |
| hd3 | 4 | 66 | 44 | none (-59.59, -59.54, -59.61, -59.58 dBc) | |
| ac | 4 | 54 | 32 | 0.000007 dB | 0.037 dB |

The trim testbench's noise, attenuation and temperature figures moved by at most 0.01 in their printed digits. The six testbenches at ss_cold fell from about 1650 to about 590 CPU seconds, about 18 CPU minutes, and the mode_ignored fault, which reruns the trimlaw row at every corner, gains the same way.

**Result with the nodesets.** In a clean clone of the same circuits and testbenches with an empty home folder, `.ci/run` passed with `make check` taking 1738 s on two cores and 55 CPU minutes. The filter's specification check took 1426 s, with 38 of 39 rows met (only transconductor_gain missed, as before), and its faults check 170 s with all three faults caught; the six block configurations ended in SIGNOFF PASS. A second clean run of the same testbenches, with only comments and documents changed, took 1881 s and 60 CPU minutes, with an identical values file.

A third clean run of the same circuits and testbenches took 2558 s and 81 CPU minutes, with the same results tables; every testbench took 1.2 to 1.9 times as long as in the first run with the nodesets, at every corner alike, so the difference was the speed of the machine that run had, not a testbench. The testbenches made mostly of short processes (offset, stability, startup, ac) grew most. The cause was not run down further. On a machine of that speed the 81 minutes leave about a tenth of the 90 allowed.

**Result at commit 5936418.** The clean run of commit 5936418, which holds the same circuits and testbenches, passed with `make check` taking 1400 s on two cores and 45 CPU minutes: the filter's specification check 1144 s with 38 of 39 rows met as before (only transconductor_gain missed), its faults check 119 s with all three faults caught, and the six block configurations in SIGNOFF PASS. The results tables that `scripts/results_table.py` prints from its values file are identical to those that the README and the datasheet hold. An earlier clean run of the same circuits and testbenches took 1758 s and 56 CPU minutes, with a specification check of 1450 s, a faults check of 148 s and the same results tables.

The table below gives each testbench's run folders, with their wall time summed from each folder's first file to its last, in the first run with the nodesets and in the run of 5936418, and the sums at tt, ss_cold and ff_hot in the run of 5936418.

| Testbench | Runs | Summed s, earlier run | Summed s, run of 5936418 | s a run | tt, ss_cold, ff_hot s |
|---|---|---|---|---|---|
| function | 3 | 602 | 438 | 146 | 139, 152, 147 |
| p1db | 12 | 484 | 352 | 29 | 116, 123, 113 |
| trim | 45 | 437 | 445 | 9.9 | 145, 151, 149 |
| trimlaw | 6 | 298 | 258 | 43 | 91, 92, 76 |
| model | 3 | 288 | 240 | 80 | 111, 57, 71 |
| offset | 60 | 154 | 146 | 2.4 | 146 at tt only |
| mode | 6 | 196 | 111 | 18 | 38, 37, 36 |
| stability | 6 | 91 | 78 | 13 | 27, 26, 26 |
| hd3 | 12 | 110 | 75 | 6.3 | 29, 25, 21 |
| startup | 6 | 40 | 37 | 6.2 | 13, 13, 12 |
| integrator | 3 | 61 | 44 | 15 | 14, 14, 17 |
| ac | 12 | 34 | 34 | 2.8 | 11, 11, 11 |
| transconductor | 3 | 2 | 3 | 0.8 | 1, 1, 1 |
| faults bias_no_kick, mode_ignored, unit_degeneration | 3 | 20, 74, 169 | 21, 50, 118 | | |

The block configurations took, each from its first file to its last, in the earlier run and in the run of 5936418: integrator 43 and 34 s, bias 31 and 41 s, capacitor_bank 30 and 30 s, buffer 4 and 4 s, transconductor 4 and 3 s, transconductor_input 4 and 4 s. Every worst value of the filter's rows is as in the second clean run with the first nodesets to its printed digits, except fc_trimmed_25mhz and fc_trimmed_in_25mhz at ss_cold and 1.7 V (24.54 to 24.53 MHz), the largest trim steps (2.37825 to 2.37734 % and 2.34901 to 2.34754 %) and code 0 at tt (63.1689 to 63.1684 MHz), each within a twentieth of its row's margin. The function testbench is now the largest cost a run, its three 3.6 us transients at 0.25 ns, and the trim testbench, with its 45 runs, the largest in sum.

**Result on the drawn top.** The clean run of commit 0f4ec30, in which every whole-filter testbench simulates the flat extraction of the drawn top and a seventh block configuration (the top's, `signoff/top.toml`) runs, passed with `make check` taking 1560 s on two cores and 49 CPU minutes, under the 100 minutes allowed with the top's configuration. The filter's specification check took 1215 s with 38 of 39 rows met (only transconductor_gain missed, as before), its faults check 158 s with all three faults caught, and the top's configuration about 90 s (DRC 30 s, LVS 15 s, extraction 13 s, the far-stopband testbench 33 s). The table below gives each testbench's run folders in that run, summed as above.

| Testbench | Runs | Summed s, run of 5936418 | Summed s, run of 0f4ec30 | s a run | tt, ss_cold, ff_hot s |
|---|---|---|---|---|---|
| function | 3 | 438 | 564 | 188 | 183, 195, 186 |
| p1db | 12 | 352 | 380 | 32 | 115, 132, 134 |
| trim | 45 | 445 | 368 | 8.2 | 120, 125, 122 |
| trimlaw | 6 | 258 | 217 | 36 | 71, 78, 68 |
| model | 3 | 240 | 245 | 82 | 129, 71, 46 |
| offset | 60 | 146 | 169 | 2.8 | 169 at tt only |
| mode | 6 | 111 | 133 | 22 | 45, 43, 44 |
| hd3 | 12 | 75 | 107 | 8.9 | 36, 36, 36 |
| stability | 6 | 78 | 79 | 13 | 24, 26, 28 |
| integrator | 3 | 44 | 37 | 12 | 13, 13, 12 |
| startup | 6 | 37 | 35 | 5.9 | 11, 12, 12 |
| ac | 12 | 34 | 31 | 2.6 | 12, 10, 9 |
| transconductor | 3 | 3 | 2 | 0.6 | 1, 1, 1 |
| faults bias_no_kick, mode_ignored, unit_degeneration | 3 | 21, 50, 118 | 30, 63, 157 | | |

The transients grew by 8 to 43 %, because the flat extraction of the top adds every route and its coupling capacitors to the leaves' own wiring. The trim and trimlaw testbenches, whose operating points and AC points dominate, took less in this run.

**Seen next, on another machine.** The clean run of commit 6a83723 passed with `make check` taking 2009 s on two cores and 63 CPU minutes, still under the 100 minutes allowed. Between 0f4ec30 and 6a83723 the only code that changed is the Python that splits a netlist into subcircuits for the stability testbench and the model's routes, and the documents; the results table printed from the run is identical to that of 0f4ec30. The run folders, summed as above (spans from each run folder's first file to its last):

| Testbench | Runs | Summed s, run of 0f4ec30 | Summed s, run of 6a83723 |
|---|---|---|---|
| function | 3 | 564 | 589 |
| trim | 45 | 368 | 529 |
| p1db | 12 | 380 | 466 |
| model | 3 | 245 | 381 |
| trimlaw | 6 | 217 | 324 |
| offset | 60 | 169 | 236 |
| mode | 6 | 133 | 150 |
| stability | 6 | 79 | 122 |
| hd3 | 12 | 107 | 109 |
| integrator | 3 | 37 | 71 |
| startup | 6 | 35 | 52 |
| ac | 12 | 31 | 50 |
| transconductor | 3 | 2 | 3 |
| faults bias_no_kick, mode_ignored, unit_degeneration | 3 | 30, 63, 157 | 31, 86, 199 |

The plain decks, which run none of the changed Python, grew by 2 to 92 % as well, so the rise is put down to the machine; it was not run down further. The top's configuration took about 130 s (DRC 24 s, extraction 33 s, LVS 33 s, far stopband 42 s).

The clean run of commit 79d6fcb on the same machine, whose changes since 6a83723 draw the same shapes and run the same testbenches, passed with `make check` taking 2115 s and 67 CPU minutes: the filter's specification check 1665 s and its faults check 201 s, with the same results table.

**Seen next, a slower run.** The clean run of commit d743dea, which changes only row texts and documents since 79d6fcb, passed with `make check` taking 3018 s on two cores and 96 CPU minutes, 4 % under the 100 minutes allowed: the filter's specification check 2449 s and its faults check 304 s, the top's configuration about 164 s (DRC 32 s, extraction 40 s, LVS 40 s, far stopband 52 s). The results tables printed from its values file match the README's and the datasheet's line for line. The run folders, summed as above:

| Testbench | Runs | Summed s, run of 6a83723 | Summed s, run of d743dea |
|---|---|---|---|
| function | 3 | 589 | 1085 |
| trim | 45 | 529 | 753 |
| p1db | 12 | 466 | 765 |
| model | 3 | 381 | 450 |
| trimlaw | 6 | 324 | 568 |
| offset | 60 | 236 | 293 |
| mode | 6 | 150 | 307 |
| stability | 6 | 122 | 182 |
| hd3 | 12 | 109 | 166 |
| integrator | 3 | 71 | 132 |
| startup | 6 | 52 | 59 |
| ac | 12 | 50 | 59 |
| transconductor | 3 | 3 | 4 |
| faults bias_no_kick, mode_ignored, unit_degeneration | 3 | 31, 86, 199 | 44, 122, 303 |

Every testbench took 1.1 to 2.1 times as long with the same decks, so the rise is put down to the machine; it was not run down further. At this speed the margin to the allowance is 4 CPU minutes.
