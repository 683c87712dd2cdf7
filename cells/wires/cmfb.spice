* ------------------------------------------------------------------ *
* wires/cmfb.spice: estimated route capacitance of the cmfb          *
* ------------------------------------------------------------------ *

.subckt cmfb_wires outp outn vcm cmc vss
coutp  outp  vss  6f
coutn  outn  vss  6f
cvcm   vcm   vss  5f
ccmc   cmc   vss  10f
.ends cmfb_wires
