# Compression sweep too short at ff_hot

**Seen.** At ff_hot the swept-drive post found no 1 dB point. The whole filter had compressed only 0.87 dB and the integrator 0.56 dB at the largest drive of 660 mV peak differential (p1db and integrator testbenches in a whole sign-off run, schematic), so both rows failed as unmeasured.

**Cause.** The sweep ran from 60 to 660 mV in 60 mV steps, sized from the typical corner, while the fast corner's larger tail currents put the 1 dB point beyond it.

**Fix.** Steps of 90 mV, from 90 to 990 mV, in both testbenches. The 1 dB point is now found at every corner (508 to 653 mV for the filter, 534 to 716 mV for the integrator).
