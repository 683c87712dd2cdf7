* ------------------------------------------------------------------ *
* maalowpass.spice: the filter built from the Verilog-A model        *
* ------------------------------------------------------------------ *
* Same ladder as cells/ladder.spice and cells/maalowpass.spice, with
* every block replaced by its model. The deck loads the compiled
* library and supplies the .model cards below from the block runs.
* The transconductors and banks read the mode pin.
*
*   transconductor_unit    unit cell, also each integrator's own
*   transconductor_input   input cells
*   capacitor_bank_node    integrator's bank: its extracted node less
*                          the own transconductor's output
*   capacitor_bank_extra   second bank on node 2
*   wires_node1..3         routes between the leaves, from the drawn top
*   buffer_output          output buffer

.subckt ladder_model inp inn outp outn trim4 trim3 trim2 trim1 trim0 mode vdd vss

* ------------------------------------------------------------------ node 1
nnode1_gm    n1n  n1p  n1p  n1n  mode vdd vss  transconductor_unit
nnode1_bank  n1p  n1n  trim4 trim3 trim2 trim1 trim0 mode vdd vss  capacitor_bank_node
ninput1      inp  inn  n1p  n1n  mode vdd vss  transconductor_input
ninput2      inp  inn  n1p  n1n  mode vdd vss  transconductor_input
nfeed21      n2n  n2p  n1p  n1n  mode vdd vss  transconductor_unit

* ------------------------------------------------------------------ node 2, 2C
nnode2_gm    n1p  n1n  n2p  n2n  mode vdd vss  transconductor_unit
nnode2_bank  n2p  n2n  trim4 trim3 trim2 trim1 trim0 mode vdd vss  capacitor_bank_node
nfeed32      outn outp n2p  n2n  mode vdd vss  transconductor_unit
nbank2       n2p  n2n  trim4 trim3 trim2 trim1 trim0 mode vdd vss  capacitor_bank_extra

* ------------------------------------------------------------------ node 3
nnode3_gm    outn outp outp outn mode vdd vss  transconductor_unit
nnode3_bank  outp outn trim4 trim3 trim2 trim1 trim0 mode vdd vss  capacitor_bank_node
nfeed23      n2p  n2n  outp outn mode vdd vss  transconductor_unit

* ------------------------------------------------------------------ routes
nroute1      n1p  n1n  vss  wires_node1
nroute2      n2p  n2n  vss  wires_node2
nroute3      outp outn vss  wires_node3

.ends ladder_model

.subckt maalowpass_model inp inn outp outn trim4 trim3 trim2 trim1 trim0 mode vdd vss
xladder   inp inn node3p node3n trim4 trim3 trim2 trim1 trim0 mode vdd vss  ladder_model
nbuffer   node3p node3n outp outn vss  buffer_output
.ends maalowpass_model
