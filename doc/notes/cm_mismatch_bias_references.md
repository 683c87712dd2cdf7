# Node common mode spread under mismatch

**Seen.** Over 30 fixed-seed mismatch samples at tt, the common-mode error of the three ladder nodes spread with a sigma of 21.2 mV, from -67.3 to +44.8 mV, and 17 of the 90 values lay outside the project's limit of 25 mV (cm_mismatch testbench, schematic). The three nodes moved together from sample to sample. Node 1 also sat about 15 mV above the other two in every sample.

**Cause.** The loads of every transconductor mirror vbp and the tails mirror vbn, so a mismatch in the bias between the vbn diode and the pfet that feeds it moves the load current against the tail current in all eight transconductors at once. The cmfb absorbs that current through the cmc loads, and node 1 moves about 2.4 mV for each microampere of imbalance a side. The offset of node 1 comes from the input cells, whose tails sit 0.2 V lower on the 0.9 V input common mode and carry about 2.5 % less current than the tails of the cells on internal nodes.

A scratch run split the spread by device class. It took the cm_mismatch deck of one sample at tt (schematic, four-unit bias references), kept the mismatch of one class, and gave every other device mult=1e8, which the kit's models use only to scale the mismatch. Thirty seeds were run for each class. The run was not kept in the project.

| Mismatch kept in | Node 1 | Node 2 | Node 3 |
|---|---|---|---|
| bias, core nfet diode on vbn | 6.4 mV | 6.1 mV | 6.1 mV |
| bias, pfet feeding that diode | 3.6 mV | 3.5 mV | 3.5 mV |
| bias, every other device | below 0.6 mV | below 0.3 mV | below 0.3 mV |
| cmfb diode | 3.2 mV | 3.4 mV | 3.5 mV |
| transconductor tails | 2.1 mV | 3.2 mV | 3.7 mV |
| cmfb tails | 2.5 mV | 2.9 mV | 2.4 mV |
| cmfb sense devices | 2.0 mV | 2.3 mV | 2.7 mV |
| transconductor loads on vbp | 1.1 mV | 2.0 mV | 1.5 mV |
| cmc loads | 1.0 mV | 1.3 mV | 1.9 mV |
| input pairs and every resistor | below 0.2 mV | below 0.1 mV | below 0.1 mV |
| all devices | 8.9 mV | 12.1 mV | 9.2 mV |

**Attempts.** Each change was simulated with the cm_mismatch testbench at tt over 30 samples.

| Change | Sigma | Values outside 25 mV | Netlist |
|---|---|---|---|
| none | 21.2 mV | 17 of 90 | schematic |
| bias references at twice W and twice L | 6.3 mV about a 577 mV mean | 90 of 90 | schematic |
| four parallel units for every bias reference, at four times the core current | 13.5 mV | 5 of 90 | schematic |
| as above, with the cmfb sense devices at 8 um by 1 um | 13.3 mV | 8 of 90 | schematic |
| twice the cmc share (cmc loads 25 um, eight fixed units) | 9.0 mV on node 2 | 12 of 90 | schematic, CM phase margin 47.6 deg at tt |
| a third of the load on cmc at L = 2 um | 6.1 mV on node 2 | 46 of 90, not centred | schematic, CM phase margin 29.9 deg at tt |
| sixteen-unit tail reference, input tails 20.5 um, cmfb diode 11.6 um | 6.3 to 7.2 mV a node | 0 of 90, -13.8 to +16.4 mV | schematic |
| the same | 6.6 to 8.8 mV a node | 0 of 90, -19.3 to +21.2 mV | extracted integrator |

A longer reference no longer matches the 1 um tails and 2 um loads that mirror it, so the nodes leave their range. A larger cmc share raises the loop gain of every node, but the cmc gates then load the cmfb diode and the phase margin of node 1, which drives the gates of four cells, falls towards the 45 degree limit.

**Fix.** The bias core keeps its four-unit diode on a net of its own. A separate tail reference, sixteen pfet units on vbp feeding sixteen nfet diode units on vbn, each unit the same as a load or a tail unit, halves the shared term for 320 uA more supply current. The filter draws 4.25 mA at tt (function testbench, extracted integrator), past the 4.0 mA design budget and inside the 5 mA limit. The input cells take 20.5 um tail units (the wtail parameter of the transconductor), which brings node 1 level with the others. The cmfb diode is 11.6 um against the 12.5 um cmc loads, which centres the nodes. The phase margin of node 1 falls from 73.6 to 64.8 degrees at tt (schematic), because vbn no longer moves with the tails. A second seed (seed 7, extracted integrator) gave -14.4 to +17.7 mV.
