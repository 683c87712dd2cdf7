* ------------------------------------------------------------------ *
* wires/bias.spice: estimated wire loads of the bias outputs         *
* ------------------------------------------------------------------ *

.subckt bias_wires vbn vbp vbn_b vbp_b vbs vcm vss
* bias lines run the length of the ladder
cvbn vbn vss 200f
cvbp vbp vss 200f
cvbnb vbn_b vss 200f
cvbpb vbp_b vss 200f
cvbs vbs vss 100f
cvcm vcm vss 150f
.ends bias_wires
