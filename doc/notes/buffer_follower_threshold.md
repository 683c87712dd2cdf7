# Standard-threshold follower left the sinks without headroom

**Seen.** With nfet_01v8 followers, the buffer output at ss_cold, 1.7 V, with the input at its trough fell to 0.18 to 0.26 V, and the vbs sinks neared triode (scratch testbench of the buffer, schematic).

**Cause.** The standard device's threshold at the slow, cold corner leaves too little of the 1.04 V node voltage for the sink.

**Fix.** nfet_01v8_lvt followers with the body tied to the source in their own p-well. The output stays at 0.33 V there, 176 mV above the sink's saturation voltage.
