# Node common mode spread over corners after the split

**Seen.** After the transconductor was split into halves, with the tails written as 10 um one-finger devices, the cmfb tails as 7.5 um fingers and the cmfb diode widened to 12.8 um to centre tt, the node common-mode error at the operating point spread from +15.5 to +16.4 mV at ss_cold to -21.7 to -16.1 mV at ff_hot in the 50 MHz mode, against +4.3 to +5.9 and -5.6 to +0.7 mV before the split (cm_mismatch testbench without samples, schematic).

**Cause.** The tail-to-load ratio sets the current that the cmc loads must carry, and about 1 % of error in it moves a node by some 14 mV. Two things broke its tracking over corners. The kit's models shift a 20 um device written with nf = 2 differently at the process corners from two 10 um devices with nf = 1. A scratch run of the first cut with only its tails rewritten as one-finger devices left tt unchanged and moved ss_cold by +5 mV and ff_hot by -5 mV. The cmfb tails at 7.5 um also sat in another width bin from the 5 um fingers of the first cut, so their current moved against the tails' by a different amount at each corner. A 3.75 um finger moved ff_hot to -31 mV.

**Fix.** Every matched device is written one finger a device, as it is drawn and as Magic extracts it. The vbn diode of the tail reference is 32 fingers of the tails' own 10 um device, and the pfet feed of that diode is 35 fingers of the fixed loads' own 11 um device, so the tail-to-load ratio is a count of identical fingers. The cmfb tails keep the 5 um finger of the first cut, four to a branch with two on vbn_b (20 uA a branch, 80 uA in all), and the cmfb diode is two 8 um fingers. The error was then +9.3 to +10.2 mV at ss_cold, +2.6 to +5.2 mV at tt and -5.7 to +0.5 mV at ff_hot in the 50 MHz mode, and +7.6 to +8.3, +3.3 to +4.9 and -1.4 to +2.6 mV in the 25 MHz mode (cm_mismatch testbench without samples, extracted integrator).

**Seen next.** Over the 30 fixed-seed samples of the CI run at tt, the worst node sat at 22.5 mV in the 50 MHz mode and 24.9 mV in the 25 MHz mode, against 25 mV (cm_mismatch testbench, extracted integrator), because every sample sat on the positive error of tt.

**Fix.** Diode fingers of 8.1 um, which move every node down by about 3.6 mV. Without samples the error is now +6.2 to +7.5 mV at ss_cold, -0.7 to +1.6 mV at tt and -9.9 to -4.1 mV at ff_hot in the 50 MHz mode, and +5.7 to +6.5, +1.1 to +2.6 and -4.1 to -0.2 mV in the 25 MHz mode (cm_mismatch testbench without samples, extracted integrator).
