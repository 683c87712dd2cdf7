* ------------------------------------------------------------------ *
* maalowpass.spice: trimmed 50/25 MHz gm-C low-pass filter           *
* ------------------------------------------------------------------ *
* The drawn top places the drawn leaves and paints the routes between
* them, so its extraction carries every wire and no load is estimated here.
.include cells/bias.spice
.include cells/ladder.spice
.include cells/buffer.spice

.subckt maalowpass inp inn outp outn trim4 trim3 trim2 trim1 trim0 mode vdd vss

* bias
xbias    vbn vbp vbn_b vbp_b vbs vcm mode vdd vss  bias

* filter core, node 3 is node3p and node3n
xladder  inp inn node3p node3n vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd vss  ladder

* output buffer
xbuffer  node3p node3n outp outn vbs vdd vss  buffer

.ends maalowpass
