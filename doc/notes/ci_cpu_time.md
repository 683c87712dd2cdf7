# CI time with the 25 MHz rows

**Seen.** With every row of the 25 MHz mode in the sign-off configuration, `make check` in a clean clone took 3578 s and 382 CPU minutes on 8 cores (`.ci/run` of commit b124156), so on two cores it would need over three hours against CI's two. By testbench the runs took, in CPU seconds summed over their run folders: swept drive 6191, trim 5253, HD3 2672, function 1581, mode 1539, trimlaw 1529, the rest under 800 each.

**Cause.** Loading the kit's models and the filter takes about 20 s of every ngspice process on this machine, and the trim testbench started a fresh process for every reading of its search, about eight a run over 45 runs, each repeating the search at 27 C and 1.8 V. The trimlaw testbench re-loaded the circuit with alterparam and reset at each of its 32 codes. The swept drive and HD3 decks held a time step of 0.25 ns and 0.1 ns on 10 MHz and 5 MHz tones, and the mode record ran 10 us where 7 us hold the edge at 3 us and a settled last microsecond.

**Fix.** The trim testbench holds the circuit in one ngspice session in pipe mode and writes each code on the trim pin sources, their dc value and their ramp alike, as a tester writes the pins; the trimlaw testbench writes its codes the same way. The swept-drive step is 1 ns and the HD3 step 0.5 ns, and the mode record 7 us. At one corner each change gave the same figures: the trim and trimlaw rows at tt and ss_cold to the last printed digit, P1dB 525.5 against 525.8 mV at ss_cold and 5 kohm, HD3 -59.44 and -59.51 dBc unchanged, and the mode change 0.071 and 0.419 us unchanged (schematic blocks, extracted integrators). `make check` then took 2275 s and 200 CPU minutes (commit e98b804), and 2108 s and 192 CPU minutes once the trim pins' ramps were written too (commit 104c217).

**Seen next.** A mode_ignored fault run read code 31 at 61.67 MHz in the 25 MHz mode, with every trim step near zero: in the patched filter the operating point failed gmin and source stepping and fell back to a transient operating point, which takes the sources' ramp values, while only the dc value of the trim pins had been altered. Every code then read as code 0. The pins' ramps are now altered with their dc value. No run of the unpatched filter fell back in that CI run.

**Seen next.** With every leaf block extracted, `make check` took 4249 s and 335 CPU minutes in a clean clone (`.ci/run` of commit 76382f7), while record runs shared the machine. By testbench, in seconds of wall time summed over the run folders on that shared machine: trim 5460, function 3898, swept drive 3516, trimlaw 2494, mode 1482, HD3 1300, integrator 1181, model 1148, the mode_ignored fault 997, the rest under 1000 each.

**Cause.** Each extraction adds thousands of wiring capacitors to the netlist, so every transient and every operating point of the whole filter takes longer than on schematic blocks. The model testbench now runs its block runs and filter runs in both modes, and at tt the 11-point swept drive on the transistor filter as well, and the unit_degeneration fault reruns it at every corner.

**Fix.** None yet. The CPU time stands in `signoff/pending`. The largest remaining costs are the trim testbench's 45 runs and the function testbench's powered-up transients, and neither can be shortened without a measurement of its own to show that the figures hold.
