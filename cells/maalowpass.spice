* ------------------------------------------------------------------ *
* maalowpass.spice: trimmed 50/25 MHz gm-C low-pass filter           *
* ------------------------------------------------------------------ *
.include cells/ladder.spice
.include cells/wires/bias.spice
.include cells/wires/buffer.spice

.subckt maalowpass inp inn outp outn trim4 trim3 trim2 trim1 trim0 mode vdd vss

* bias
xbias        vbn vbp vbn_b vbp_b vbs vcm mode vdd vss  bias
xbias_wires  vbn vbp vbn_b vbp_b vbs vcm vss       bias_wires

* filter core, node 3 is node3p and node3n
xladder  inp inn node3p node3n vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd vss  ladder

* output buffer
xbuffer        node3p node3n outp outn vbs vdd vss  buffer
xbuffer_wires  node3p node3n outp outn vbs vdd vss  buffer_wires

.ends maalowpass
