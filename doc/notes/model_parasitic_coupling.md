# Model cutoff low at code 0

**Seen.** The first model, whose transconductor, buffer and bank carried only grounded capacitances, gave 61.78 MHz at code 0 against 63.20 MHz on transistors (2.2 %), 1.5 % low at code 12 and 0.5 % low at code 31 (model testbench at tt, extracted integrator). Its code-0 cutoff was below the 62.5 MHz of its range row.

**Cause.** Runs of the transistor filter with one kind of block replaced by its model at a time showed the buffer taking 0.9 % and the feed transconductors 0.5 %. The follower's gate-source capacitance (about 520 fF) was split into a grounded input and a grounded output capacitance, which loses the conductance that the loaded follower's phase lag sets on node 3. Each transconductor's gate-drain capacitance (about 12 fF a side) was counted on both ports as grounded capacitance, although in the terminations it joins a node to itself.

**Fix.** The buffer model keeps its gate-source capacitance between input and output, taken from a two-port run with currents injected at each port. The transconductor model keeps its gate-drain capacitance as a feedback capacitance from each input to the opposite output, taken from the reverse current of the output-driven run, and its input and output capacitances lose that part. The model was then 0.9 % low at code 0 and 0.04 % at code 31.

**Seen next.** A first-order lag for the transconductor's excess phase, set from the whole phase of its forward admittance (0.54 degrees at 50 MHz), took the model 1.0 to 1.2 % high at every code.

**Cause.** Half of that phase is the feedback capacitance carrying the input to the held outputs, which the model already has as its own element, so the lag counted it twice.

**Fix.** The lag is set from the forward admittance less the feedback capacitance's part (0.21 degrees at 50 MHz at tt). The model then agrees within 0.22 %, 0.03 % and 0.49 % at codes 0, 12 and 31 at tt, and within 0.6 % at ss_cold and ff_hot (model testbench, extracted integrator).

**Seen next.** Under the unit_degeneration fault, whose unit cell has 8 % less Gm (289 against 314 uS at tt), the model testbench stopped at tt because the unit cell's excess phase, less the feedback capacitance's part, came out as a lead of 0.0075 degrees, which its range check refused. The faults check counted the stopped run as no catch (sign-off run with --only faults).

**Fix.** A lead of that size is left as no lag at all, and only a phase beyond 5.7 degrees either way stops the testbench. In a patched copy the model's cutoff at code 0 then fell to 57.77 MHz, out of its row (model testbench at tt).
