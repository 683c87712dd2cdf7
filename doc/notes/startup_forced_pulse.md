# Start-up testbench forced run depended on the kick device

**Seen.** With the kick device left out of the drawn bias (the bias_no_kick fault), the start-up testbench's forced run also read 1.3 nA of tail current, not the 20 uA it was meant to set (start-up testbench on the extracted bias at tt).

**Cause.** The bench's 20 uA pulse went into vbn, which only the tail reference and the filter's tails read. No device of the core loop sits on vbn, so the pulse started nothing, and the forced run only came up through the kick device, which the ramp run is there to test.

**Fix.** The pulse now pulls vbp down, which turns on the core's pfet mirror whatever the start-up circuit does. The forced run gives 20.12 uA at tt with or without the kick device, and without it the ramp run stays near zero, so no settling time is printed and the row fails.
