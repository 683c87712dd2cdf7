# Tail dummies beside an end drain

**Seen.** The first drawing of the split tails failed LVS with 84 nfet_01v8 in the layout against 80 in the schematic. Each of spa, sna, spb and snb carried one device more than the schematic after parallel merging, and vss carried the gates and bodies of four extra devices.

**Cause.** Each half's tail array has 7 fingers on p and 7 on n, so its drain strips carry 1 2 2 2 fingers on p and 2 2 2 1 on n, and a drain strip of one finger lies at each end. The dummy finger beyond it then sat between that drain and an outer strip on vss, with its gate on vss. Such a dummy is an off device from the source node to vss, which LVS keeps. In the old single array the end strips on both sides of each dummy were vss, so the dummies were shorted and dropped.

**Fix.** The outer strip and the dummy's gate are tied to the end drain, so the dummy's source, drain and gate are on one net and LVS drops it. The dummy still shields the last active finger, and the source node gains only the outer strip's junction.
