* ------------------------------------------------------------------ *
* operating_point.spice: starting values for the filter's op         *
* ------------------------------------------------------------------ *
* The bias core and the three CM loops defeat a plain Newton start, and
* gmin stepping then takes about 1800 iterations an operating point. These
* values of the bias lines and nodes bring it to about 20. Only decks with
* the transistor filter as xdut include this file, because a nodeset on a
* missing node is an error.
.nodeset v(xdut.vbn)=0.65 v(xdut.vbp)=0.55 v(xdut.vbs)=0.75 v(xdut.vcm)={0.607*vdd}
.nodeset v(xdut.xladder.n1p)={0.607*vdd} v(xdut.xladder.n1n)={0.607*vdd}
.nodeset v(xdut.xladder.n2p)={0.607*vdd} v(xdut.xladder.n2n)={0.607*vdd}
.nodeset v(xdut.node3p)={0.607*vdd} v(xdut.node3n)={0.607*vdd}
.nodeset v(xdut.xladder.cmc1)=0.54 v(xdut.xladder.cmc2)=0.54 v(xdut.xladder.cmc3)=0.54
.nodeset v(outp)=0.53 v(outn)=0.53
