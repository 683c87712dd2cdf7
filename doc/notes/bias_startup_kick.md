# Bias start-up too slow with a kick into the NMOS side

**Seen.** The first start-up circuit took 3.6 us at tt and 4.6 us at ss_cold from a 1 us supply ramp, against a 2 us target (startup testbench, schematic).

**Cause.** The kick device moved current from vbp into vbn, where the core's own diode absorbed it, so the roughly 35 pF of PMOS load gates on vbp discharged at a few microamperes.

**Fix.** The kick is an nfet_01v8 (W = 2 um, L = 0.5 um) from vbp to vss that pulls vbp down hard until the vbn sense device releases it. Start-up now takes 1.05 to 1.23 us over the three corners.
