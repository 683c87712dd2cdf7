# Power-up of the whole filter from charged nodes

**Seen.** The function testbench is meant to power the filter up from a 1 us supply ramp, yet its run log read 'vsupply: dc value used for op instead of transient time=0 value', with the same note for the trim pins that were high.

**Cause.** The fixture's supply, trim and mode sources carried a dc value at full supply beside their ramp. ngspice takes the operating point from the dc value, so the transient began with every node charged as at full supply and the supply source stepped to 0 V, and the ramp then restored it. The whole filter never powered up from zero, and a start-up fault that only a cold start shows could pass.

**Fix.** The fixture's ramped sources carry no separate dc value, so an operating point is taken at their time-0 values (full supply in the decks that set supply_start = 1, as before), and the function and mode testbenches run their transient with uic, as the bias start-up testbench does. Their run logs now read 'Operating point simulation skipped by uic' and print the supply and node 1 at time 0.
