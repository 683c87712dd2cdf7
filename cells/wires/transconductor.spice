* ------------------------------------------------------------------ *
* wires/transconductor.spice: route loads of a transconductor        *
* ------------------------------------------------------------------ *
* Taken from the extraction of the drawn integrator, whose transconductor
* is the same cell. The outputs see about 12 fF each to vdd and vbp, which
* are AC grounds, and 6 fF to each other.

.subckt transconductor_wires inp inn outp outn cmc vss
cinp    inp   vss   14f
cinn    inn   vss   14f
coutp   outp  vss   39f
coutn   outn  vss   39f
coutpn  outp  outn  6f
ccmc    cmc   vss   10f
.ends transconductor_wires
