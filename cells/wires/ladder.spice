* ------------------------------------------------------------------ *
* wires/ladder.spice: estimated routes between the ladder's blocks   *
* ------------------------------------------------------------------ *
* The drawn blocks carry their own wiring. Each node's route joins the
* output pins of the cells on the node with the input pins that read it,
* in a floorplan of three columns, one a node, about 110 um apart, each an
* integrator with its further cells stacked above it (82 x 50 um each).
* Metal 2 and 3 at 0.4 um are taken as 0.1 fF/um to ground a side.
*
*   node 1   150 um up the column, 110 um to node 2's inputs, 50 um own loop
*   node 2   160 um up the column with the bank, 210 um to feed21, 110 um to feed23
*   node 3   50 um up the column, 185 um to feed32, 110 um to the buffer, 50 um own loop

.subckt ladder_wires n1p n1n n2p n2n n3p n3n cmc1 cmc2 cmc3 vss
cnode1p  n1p   vss  31f
cnode1n  n1n   vss  31f
cnode2p  n2p   vss  48f
cnode2n  n2n   vss  48f
cnode3p  n3p   vss  40f
cnode3n  n3n   vss  40f

* cmc joins the cells of one column
ccmc1    cmc1  vss  15f
ccmc2    cmc2  vss  8f
ccmc3    cmc3  vss  5f
.ends ladder_wires
