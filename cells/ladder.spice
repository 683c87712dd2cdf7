* ------------------------------------------------------------------ *
* ladder.spice: leapfrog third-order Butterworth core                *
* ------------------------------------------------------------------ *
.include cells/integrator.spice
.include cells/transconductor_input.spice

* Node 1 integrates 2 Vin - V1 - V2 on C, node 2 V1 - V3 on 2C and
* node 3 V2 - V3 on C, and node 3 is the output. A minus sign is a crossed input pair.
* Each integrator's cmc_out reaches the node's cmc net through a short
* metal-1 resistor, drawn as the kit's res_generic_m1, where the stability
* testbench breaks the node's common-mode loop.

.subckt ladder inp inn outp outn vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd vss

* ------------------------------------------------------------------ node 1
xnode1    n1n  n1p  n1p  n1n  cmc_out1 cmc1 vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd vss  integrator
xinput1   inp  inn  n1p  n1n  cmc1 vbn vbp vbn_b vbp_b vdd vss  transconductor_input
xinput2   inp  inn  n1p  n1n  cmc1 vbn vbp vbn_b vbp_b vdd vss  transconductor_input
xfeed21   n2n  n2p  n1p  n1n  cmc1 vbn vbp vbn_b vbp_b vdd vss  transconductor
rjoint1   cmc_out1 cmc1 sky130_fd_pr__res_generic_m1 w=0.5 l=2   $ about 0.5 ohm, a break point for the loop and nothing more

* ------------------------------------------------------------------ node 2, 2C
xnode2    n1p  n1n  n2p  n2n  cmc_out2 cmc2 vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd vss  integrator
xfeed32   outn  outp  n2p  n2n  cmc2 vbn vbp vbn_b vbp_b vdd vss  transconductor
xbank2    n2p  n2n  trim4 trim3 trim2 trim1 trim0 mode vss  capacitor_bank
rjoint2   cmc_out2 cmc2 sky130_fd_pr__res_generic_m1 w=0.5 l=2   $ about 0.5 ohm, a break point for the loop and nothing more

* ------------------------------------------------------------------ node 3
xnode3    outn  outp  outp  outn  cmc_out3 cmc3 vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd vss  integrator
xfeed23   n2p  n2n  outp  outn  cmc3 vbn vbp vbn_b vbp_b vdd vss  transconductor
rjoint3   cmc_out3 cmc3 sky130_fd_pr__res_generic_m1 w=0.5 l=2   $ about 0.5 ohm, a break point for the loop and nothing more

.ends ladder
