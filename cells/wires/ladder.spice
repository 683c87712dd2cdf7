* ------------------------------------------------------------------ *
* wires/ladder.spice: estimated routes between the integrators       *
* ------------------------------------------------------------------ *
* Each node runs about 150 um of metal 2 to the other cells that read
* or drive it, near 0.1 fF/um to the substrate with its neighbours.

.subckt ladder_wires n1p n1n n2p n2n n3p n3n cmc1 cmc2 cmc3 vbn vbp vbn_b vbp_b vcm vss
cnode1p  n1p   vss  15f
cnode1n  n1n   vss  15f
cnode2p  n2p   vss  15f
cnode2n  n2n   vss  15f
cnode3p  n3p   vss  15f
cnode3n  n3n   vss  15f
ccmc1    cmc1  vss  20f
ccmc2    cmc2  vss  10f
ccmc3    cmc3  vss  10f
cbiasn   vbn   vss  40f
cbiasp   vbp   vss  40f
cbiasnb  vbn_b vss  40f
cbiaspb  vbp_b vss  40f
ccommon  vcm   vss  20f
.ends ladder_wires
