* ------------------------------------------------------------------ *
* integrator.spice: drawn core: transconductor, cmfb and trim bank   *
* ------------------------------------------------------------------ *
* The cmfb output (cmc_out) and the load gates (cmc) are separate ports,
* joined in the ladder, so the stability testbench can break the loop
* outside the drawn cell. The layout's extraction carries the wiring, so
* no wire loads are instantiated here.

.include cells/transconductor.spice
.include cells/cmfb.spice
.include cells/capacitor_bank.spice

.subckt integrator inp inn outp outn cmc_out cmc vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd vss

xgm    inp  inn  outp outn cmc vbn vbp vbn_b vbp_b vdd vss     transconductor
xcm    outp outn vcm  cmc_out  vbn vbn_b vdd vss               cmfb
xbank  outp outn trim4 trim3 trim2 trim1 trim0 mode vss        capacitor_bank

.ends integrator
