* ------------------------------------------------------------------ *
* wires/transconductor.spice: route loads of a transconductor        *
* ------------------------------------------------------------------ *

.subckt transconductor_wires inp inn outp outn cmc vss
cinp   inp   vss  8f
cinn   inn   vss  8f
coutp  outp  vss  15f
coutn  outn  vss  15f
ccmc   cmc   vss  6f
.ends transconductor_wires
