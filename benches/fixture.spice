* ------------------------------------------------------------------ *
* fixture.spice: source, load, trim pins and supply of the filter    *
* ------------------------------------------------------------------ *
* The deck sets code, rload, supply_start and ramp, and drives sp and sn.
* supply_start = 1 gives a supply already up, 0 a ramp from ground. The
* sources carry no separate dc value, so an operating point is taken at
* their time-0 values; a deck that ramps from ground runs with uic instead.
* mode is 0 for the 50 MHz mode unless the deck or the row sets 1, and the
* pin changes to the other mode at mode_edge, which lies beyond every run
* unless the deck sets it.

* supply through its package resistance
vsupply vdd_source 0 pwl(0 {supply_start*vdd} {ramp} {vdd})
rsupply vdd_source vdd 0.5

* source, 100 ohm a leg
rsourcep sp inp 100
rsourcen sn inn 100

* trim pins, static code through a 1 k pad resistance
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
vtrim4 trim4_source 0 pwl(0 {supply_start*bit4*vdd} {ramp} {bit4*vdd})
vtrim3 trim3_source 0 pwl(0 {supply_start*bit3*vdd} {ramp} {bit3*vdd})
vtrim2 trim2_source 0 pwl(0 {supply_start*bit2*vdd} {ramp} {bit2*vdd})
vtrim1 trim1_source 0 pwl(0 {supply_start*bit1*vdd} {ramp} {bit1*vdd})
vtrim0 trim0_source 0 pwl(0 {supply_start*bit0*vdd} {ramp} {bit0*vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* mode pin through the same pad resistance
.param mode = 0
.param mode_edge = 1
vmode mode_source 0 pwl(0 {supply_start*mode*vdd} {ramp} {mode*vdd} {mode_edge} {mode*vdd} {mode_edge+1n} {(1-mode)*vdd})
rmode mode_source mode 1k

* filter
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 mode vdd 0 maalowpass

* The drawn buffer's follower wells are extracted with their area term
* alone. The kit's diode model gives 71 fF a side more at tt, with the edge
* and the bias (the design note on the buffer well junction), added at the pins.
cwellp outp vdd 71f
cwelln outn vdd 71f

* slicer load
rload outp outn {rload}
cload outp outn 1p
