* ------------------------------------------------------------------ *
* wires/capacitor_bank.spice: top-plate routes of the MIM matrix     *
* ------------------------------------------------------------------ *

.subckt capacitor_bank_wires outp outn vss
coutp  outp  vss  30f
coutn  outn  vss  30f
.ends capacitor_bank_wires
