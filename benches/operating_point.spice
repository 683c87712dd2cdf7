* ------------------------------------------------------------------ *
* operating_point.spice: starting values for the filter's op         *
* ------------------------------------------------------------------ *
* The bias core and the three CM loops defeat a plain Newton start, and
* gmin stepping then takes about 1800 iterations an operating point. These
* values of the bias lines and nodes bring it to about 20. The p-side lines
* (vbp, the CM controls and the buffer's outputs) sit a pmos gate drive below
* the supply, so their values follow vdd; fixed ones were 125 mV off at
* ss_cold, where every operating point fell back to gmin stepping. The offset
* deck's operating point, every leaf extracted, gives vbp, cmc and outputs of
* 0.549, 0.540 and 0.537 V at tt, 0.425, 0.425 and 0.448 V at ss_cold and
* 0.696, 0.672 and 0.640 V at ff_hot (the design note on CI time). Only decks with
* the transistor filter as xdut include this file, because a nodeset on a
* missing node is an error.
.nodeset v(xdut.vbn)=0.65 v(xdut.vbp)={vdd-1.25} v(xdut.vbs)=0.75 v(xdut.vcm)={0.607*vdd}
.nodeset v(xdut.xladder.n1p)={0.607*vdd} v(xdut.xladder.n1n)={0.607*vdd}
.nodeset v(xdut.xladder.n2p)={0.607*vdd} v(xdut.xladder.n2n)={0.607*vdd}
.nodeset v(xdut.node3p)={0.607*vdd} v(xdut.node3n)={0.607*vdd}
.nodeset v(xdut.xladder.cmc1)={vdd-1.26} v(xdut.xladder.cmc2)={vdd-1.26} v(xdut.xladder.cmc3)={vdd-1.26}
.nodeset v(outp)={vdd-1.265} v(outn)={vdd-1.265}
