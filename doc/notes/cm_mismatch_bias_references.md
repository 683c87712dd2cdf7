# Node common mode spread under mismatch

**Seen.** Over 30 fixed-seed mismatch samples at tt, the common-mode error of the three ladder nodes spread with a sigma of 21.2 mV, from -67.3 to +44.8 mV, and 17 of the 90 values lay outside the project's limit of 25 mV (cm_mismatch testbench, schematic). The three nodes moved together from sample to sample.

**Cause.** The loads of every transconductor mirror the vbp reference and the tails mirror the vbn reference, so a mismatch between the two single reference devices of the bias moves the load current against the tail current in all eight transconductors at once. The cmfb must absorb that current through the cmc loads, which carry only a fifth of the load current. Node 1 moves about 2.4 mV for each microampere of imbalance a side (the same testbench with 2 uA injected into both sides, nominal devices).

**Attempts.** Three changes were simulated with the cm_mismatch testbench at tt (30 samples, schematic).

| Change | Sigma | Values outside 25 mV |
|---|---|---|
| none | 21.2 mV | 17 of 90 |
| bias references at twice W and twice L | 6.3 mV about a 577 mV mean | 90 of 90 |
| four parallel units for every bias reference, at four times the core current | 13.5 mV | 5 of 90 |
| as above, with the cmfb sense devices at 8 um by 1 um | 13.3 mV | 8 of 90 |

A longer reference no longer matches the 1 um tails and 2 um loads that mirror it, so the nodes leave their range. Four parallel units halve the shared part of the spread, at 120 uA more supply current. Larger sense devices gain nothing, so the pair offset of the cmfb is not the main term. What remains is the imbalance of each transconductor's own tails and loads, which only a larger cmc share with more cmfb current would reduce.

**Fix.** The bias references are four parallel units, and the bias core runs at 80 uA a branch. The cmfb keeps its sizes. The row stays open in signoff/pending with its best figure, since a larger cmc share changes the drawn integrator and its phase margin. With the drawn integrator in all three nodes the values run from -35.5 to +36.2 mV, 5 of 90 outside (cm_mismatch testbench in a whole sign-off run, extracted integrator).
