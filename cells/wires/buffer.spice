* ------------------------------------------------------------------ *
* wires/buffer.spice: estimated wire loads of the buffer             *
* ------------------------------------------------------------------ *

.subckt buffer_wires inp inn outp outn vbs vdd vss

* Input routes from node 3
cinp       inp   vss  10f
cinn       inn   vss  10f

* Output routes to the pins
coutp      outp  vss  20f
coutn      outn  vss  20f

* The p-well of each follower (about 330 um2, 74 um of edge) meets the deep
* n-well, which is tied to vdd. The value is taken at 1.3 V reverse bias.
cwellp     outp  vdd  100f
cwelln     outn  vdd  100f

* Bias line
cvbs       vbs   vss  20f

.ends buffer_wires
