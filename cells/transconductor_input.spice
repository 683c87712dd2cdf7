* ------------------------------------------------------------------ *
* transconductor_input.spice: input transconductor of node 1         *
* ------------------------------------------------------------------ *
* The input cells' extra Gm centres the passband gain. Their tails sit 0.2 V
* lower on the 0.9 V input common mode and would otherwise lose 2.5 % of
* their current, so their fingers are wider.
.include cells/transconductor.spice

.subckt transconductor_input inp inn outp outn cmc vbn vbp vbn_b vbp_b vdd vss

xgm  inp inn outp outn cmc vbn vbp vbn_b vbp_b vdd vss  transconductor lseg=2.0 wtail=10.25   $ shorter segments for Gm, wider tails for the lower tail drains

.ends transconductor_input
