* ----------------------------------------------------------------------
* integrator.spice  transconductor, cmfb and trim bank on one node
* ----------------------------------------------------------------------

.include cells/wires/transconductor.spice
.include cells/wires/cmfb.spice
.include cells/wires/capacitor_bank.spice

.subckt integrator inp inn outp outn cmc vcm vbn vbp trim4 trim3 trim2 trim1 trim0 vdd vss

* transconductor
xgm        inp  inn  outp outn cmc vbn vbp vdd vss  transconductor
xgm_wires  inp  inn  outp outn cmc vss              transconductor_wires

* common-mode feedback
xcm        outp outn vcm  cmc  vbn vdd vss          cmfb
xcm_wires  outp outn vcm  cmc  vss                  cmfb_wires

* capacitors
xbank        outp outn trim4 trim3 trim2 trim1 trim0 vss  capacitor_bank
xbank_wires  outp outn vss                                capacitor_bank_wires

.ends integrator
