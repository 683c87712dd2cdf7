* ------------------------------------------------------------------ *
* wires/buffer.spice: estimated loads of the buffer's outputs        *
* ------------------------------------------------------------------ *
* The drawn buffer carries its own wiring, and its inputs and vbs are on
* the routes of the ladder and the bias.

.subckt buffer_wires inp inn outp outn vbs vdd vss

* Output routes to the pins
coutp      outp  vss  20f
coutn      outn  vss  20f

* The extraction carries each follower's p-well to deep n-well junction as
* its area term alone, 43.6 fF. The kit's diode model gives 115 fF a side
* at the 1.26 V reverse bias of tt, with the edge, so the rest is added here.
cwellp     outp  vdd  71f
cwelln     outn  vdd  71f

.ends buffer_wires
