# Trim bank step row missed on the bank alone

**Seen.** The largest step of the drawn bank's differential capacitance between adjacent codes is 3.12 % at tt, 3.34 % at ss_cold and 2.88 % at ff_hot in the 50 MHz mode, and 3.04 %, 3.25 % and 2.81 % in the 25 MHz mode, always from code 0 to code 1. The row allows 2.63 %.

**Cause.** The extracted integrator adds only 64 fF of fixed differential capacitance (its transconductor, cmfb and routes) to a bank of 570 fF at code 0 and 1146 fF at code 31 (tt). With that share alone, the step from code 0 gives a 2.81 % cutoff step at tt. The filter's own trim step of 2.45 % at tt relies on the further cells and routes on each ladder node, about 90 fF more.

**Fix.** The limit was derived again from the whole ladder rather than from the integrator alone. Each node carries fixed capacitance besides its banks, and a small change of one node's capacitance moves the cutoff of this ladder by 1/6, 2/3 and 1/6 of it. With the fixed share first taken as 0.56, 0.21 and 0.52 of the bank at code 0 on nodes 1 to 3, a bank step s moved the cutoff by 0.768 s, and the row was set at 3.25 %. With the re-centred window and every leaf extracted the model's block runs at tt give 0.63, 0.23 and 0.54, so 0.751 s, and 3.33 % would do. The row keeps 3.25 %. The step is taken relative to the upper code, as a cutoff step is relative to the lower code's cutoff and the cutoff goes as 1/C. The limit is derived at tt, and at ss_cold, where the units grow faster than the plates, the margin is small, as it is for the filter's own trim_step row there.

With the unit at 4.16 um and the plate at 20.32 um (the note on the trim window after every leaf was drawn) the row reads 2.86 % at tt, 3.05 % at ss_cold and 2.64 % at ff_hot in the 50 MHz mode, and 2.79, 2.98 and 2.59 % in the 25 MHz mode (capacitor bank configuration, extracted bank).
