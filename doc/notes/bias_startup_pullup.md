# Start-up pull-up drew current after start-up

**Seen.** One pfet_01v8 pull-up of W = 0.42 um, L = 20 um drew 0.54 uA at tt and 0.74 uA at ff_hot once the bias had started (startup testbench, schematic).

**Cause.** A single long device was the longest that the model takes, and still conducts that much with the full supply across it.

**Fix.** Two such devices in series, which about halves the current. A longer single device is not possible because the model stops at L = 20 um.
