# Buffer follower at minimum length lost passband gain

**Seen.** With nfet_01v8_lvt followers at L = 0.15 um, the buffer alone lost 0.7 dB into 10 kohm at tt (scratch testbench of the buffer, schematic).

**Cause.** At 1.3 V drain-source voltage the short follower has 0.67 mS of output conductance, which adds to the 0.2 mS of the load and divides the follower's gm.

**Fix.** L = 0.25 um, with W raised to 384 um to keep gm. The conductance falls to 0.15 mS and the buffer loses 0.31 dB into 10 kohm at tt.
