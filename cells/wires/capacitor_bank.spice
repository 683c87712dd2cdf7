* ------------------------------------------------------------------ *
* wires/capacitor_bank.spice: top-plate routes of the MIM matrix     *
* ------------------------------------------------------------------ *
* Taken from the extraction of the drawn integrator, less its
* transconductor. The p and n straps run side by side over the matrix.

.subckt capacitor_bank_wires outp outn vss
coutp   outp  vss   70f
coutn   outn  vss   70f
coutpn  outp  outn  58f
.ends capacitor_bank_wires
