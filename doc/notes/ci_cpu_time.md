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

**Open.** The time steps of the transient testbenches, the merged offset and cm_mismatch testbench, one trim session a run and the stability testbench's three loops in one deck are not made yet, so make check is not yet within 90 CPU minutes, and `ci_cpu_time` stays in `signoff/pending`.
