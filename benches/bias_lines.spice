* ------------------------------------------------------------------ *
* bias_lines.spice: wiring of the bias lines for block testbenches   *
* ------------------------------------------------------------------ *
* A block testbench drives its block from the schematic bias, so the
* routes that the bias lines have in the drawn top are added here as their
* estimate: the tail and load lines run from the bias along the three node
* columns to 12 cells, vbs to the buffer and vcm to the three integrators,
* on metal 2 and 3 at about 0.1 fF/um to ground.

.subckt bias_lines vbn vbp vbn_b vbp_b vbs vcm vss
cvbn   vbn    vss  64f
cvbp   vbp    vss  64f
cvbnb  vbn_b  vss  64f
cvbpb  vbp_b  vss  64f
cvbs   vbs    vss  40f
cvcm   vcm    vss  40f
.ends bias_lines
