maalowpass mode change after power-up
* ------------------------------------------------------------------ *
* mode.sp: settling after a change of mode                           *
* ------------------------------------------------------------------ *
* The filter powers up in the mode that the row sets and changes to the
* other mode at mode_edge, with a 1 MHz tone on the input throughout. The
* supply current and node common modes of the first mode are read before the edge.
.include cells/maalowpass.spice
.include cells/integrator.spice
.include benches/fixture.spice

.param code = 12
.param rload = 10k
.param supply_start = 0
.param ramp = 1u
.param mode_edge = 3u

* 1 MHz tone, 100 mV peak differential, in both modes' passband, on an input
* common mode that rises with the supply as the source's would
vsp sp source_cm dc 0 sin(0 50m 1Meg)
vsn sn source_cm dc 0 sin(0 -50m 1Meg)
vsource_cm source_cm 0 pwl(0 0 {ramp} 0.9)

* KLU takes this transient of the extracted filter in less CPU time than
* Sparse 1.3, with the same figures at tt
.options klu

.control
set num_threads=1
save v(vdd) i(vsupply) v(outp) v(outn) v(mode) v(xdut.vcm) v(xdut.xladder.n1p) v(xdut.xladder.n1n)
+ v(xdut.xladder.n2p) v(xdut.xladder.n2n) v(xdut.node3p) v(xdut.node3n)
* uic: no operating point, so every node starts at 0 V with the supply,
* trim pins and mode pin at 0 V too, and the filter powers up from the ramp
* steps of at most 5 ns, linearized at 1 ns for the settling times
tran 1n 7u 0 5n uic
let vdd_start = v(vdd)[0]
let node1_start = v(xdut.xladder.n1p)[0]
echo "start: uic, vdd $&vdd_start V and node 1 $&node1_start V at time 0"

* The post finds the edge on the mode pin itself.
linearize i(vsupply) v(outp) v(outn) v(mode) v(xdut.vcm) v(xdut.xladder.n1p) v(xdut.xladder.n1n)
+ v(xdut.xladder.n2p) v(xdut.xladder.n2n) v(xdut.node3p) v(xdut.node3n)
let vout = v(outp)-v(outn)
let pin = v(mode)
let cm1 = (v(xdut.xladder.n1p)+v(xdut.xladder.n1n))/2 - v(xdut.vcm)
let cm2 = (v(xdut.xladder.n2p)+v(xdut.xladder.n2n))/2 - v(xdut.vcm)
let cm3 = (v(xdut.node3p)+v(xdut.node3n))/2 - v(xdut.vcm)
wrdata mode_record vout pin cm1 cm2 cm3

* supply current and common-mode error in the first mode, before the edge
meas tran supply_average avg i(vsupply) from=2.7u to=3u
let idd_ma = -1000*supply_average
echo "idd_ma = $&idd_ma"
meas tran cm_error1 avg cm1 from=2.7u to=3u
meas tran cm_error2 avg cm2 from=2.7u to=3u
meas tran cm_error3 avg cm3 from=2.7u to=3u
let cm_error_mv = 1000*cm_error1
echo "cm_error_mv = $&cm_error_mv"
let cm_error_mv = 1000*cm_error2
echo "cm_error_mv = $&cm_error_mv"
let cm_error_mv = 1000*cm_error3
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
