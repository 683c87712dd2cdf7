# Model P1dB at 10 MHz 32 % optimistic

**Seen.** The model's swept drive at 10 MHz and code 12 compressed by 1 dB at 778.8 mV peak differential against 591 mV on transistors at tt, while at 40 MHz the two agreed within 0.3 % (records of the 51-point and 40 MHz sweeps, extracted integrator, other blocks schematic).

**Cause.** Each model cell was Imax tanh(Gm v / Imax), with Imax set so that a sine through the tanh compresses by 1 dB at the same drive as through the cell's static transfer. The degenerated pair stays linear until a tail runs out of current and then clips flat at about 148 uA, while the tanh that matched its 1 dB point needed Imax = 231 uA and kept delivering current far past the real cell's clip. In the filter at 10 MHz the input cells are driven well past that point, so the model went on passing signal that the transistors no longer could.

**Fix.** The cell's transfer is Imax x / (1 + |x|^k)^(1/k) with x = Gm v / Imax, fitted to the static transfer by least squares with Imax started at the largest static current. The fit gives Imax within 0.5 % of that current and k of 5.6 for the unit cell and 5.1 for the input cell, and follows the static transfer within 1.5 % of Imax over +-1.2 V (model testbench at tt, leaf blocks extracted). The model's P1dB at 10 MHz then came within 10 % of the transistors'. The model has no output swing limit and no buffer compression, because with the clip in place it already compresses a little before the transistors do, and either term would move it further that way.
