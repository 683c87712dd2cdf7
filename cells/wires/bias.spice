* ------------------------------------------------------------------ *
* wires/bias.spice: estimated routes of the bias outputs             *
* ------------------------------------------------------------------ *
* The drawn bias carries its own wiring. The tail and load lines run from
* the bias along the three node columns to 12 cells, about 330 um across
* and 310 um up the columns; vbs runs to the buffer beyond the third
* column and vcm to the three integrators. Metal 2 and 3 at 0.4 um are
* taken as 0.1 fF/um to ground.

.subckt bias_wires vbn vbp vbn_b vbp_b vbs vcm vss
cvbn   vbn    vss  64f
cvbp   vbp    vss  64f
cvbnb  vbn_b  vss  64f
cvbpb  vbp_b  vss  64f
cvbs   vbs    vss  40f
cvcm   vcm    vss  40f
.ends bias_wires
