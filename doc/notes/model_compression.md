# Model P1dB at 10 MHz 32 % optimistic

**Seen.** The model's swept drive at 10 MHz and code 12 compressed by 1 dB at 778.8 mV peak differential against 591 mV on transistors at tt, while at 40 MHz the two agreed within 0.3 % (records of the 51-point and 40 MHz sweeps, extracted integrator, other blocks schematic).

**Cause.** Each model cell was Imax tanh(Gm v / Imax), with Imax set so that a sine through the tanh compresses by 1 dB at the same drive as through the cell's static transfer. The degenerated pair stays linear until a tail runs out of current and then clips flat at about 148 uA, while the tanh that matched its 1 dB point needed Imax = 231 uA and kept delivering current far past the real cell's clip. In the filter at 10 MHz the input cells are driven well past that point, so the model went on passing signal that the transistors no longer could.

**Fix, first step.** The cell's transfer became Imax x / (1 + |x|^k)^(1/k) with x = Gm v / Imax, fitted to the static transfer point by point, which gave Imax within 0.5 % of the largest static current and k of 5.6 for the unit cell and 5.1 for the input cell. The model's P1dB at 10 MHz then fell to 533.3 mV against 592.8 mV, 10.03 % low, just past the 10 % of its row (model testbench at tt, every leaf extracted).

**Cause, second.** Transient runs of one cell at 10 MHz with the outputs held showed the real cells losing 2.5 % of their gain at 0.3 V peak, where the fitted clip lost 0.8 %: the static transfer bends early and gently before it clips, and a point-by-point fit weighs the flat tails of the sweep as much as that bend. Cells in the loop that compress early take some of the input cells' compression out of the filter's response, so the filter's P1dB depends on that bend.

**Fix.** Imax and k are fitted so that a sine through the clip compresses as through the static transfer at every drive up to 1.2 V. That gives k of 5.0 and 4.6 with Imax 149.4 and 150.4 uA at tt, and the model's P1dB at 10 MHz became 537.1 mV against 592.8 mV, 9.39 % low, inside the row (model testbench at tt, every leaf extracted). At 40 MHz the model is within 1 % of the transistors (40 MHz record). The model has no output swing limit and no buffer compression, because it already compresses before the transistors and either would move it further that way.
