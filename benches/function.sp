maalowpass power-up and two-tone selectivity
* ------------------------------------------------------------------ *
* function.sp: whole filter from a supply ramp                       *
* ------------------------------------------------------------------ *
.include cells/maalowpass.spice
.include cells/integrator.spice
.include benches/fixture.spice

.param code = 12
.param rload = 10k
.param supply_start = 0
.param ramp = 1u

* 10 MHz and 200 MHz tones, 50 mV peak differential each, after settling,
* on an input common mode that rises with the supply as the source's would
vsp1 sp tone_p dc 0 sin(0 25m 10Meg 3u)
vsp2 tone_p source_cm dc 0 sin(0 25m 200Meg 3u)
vsn1 sn tone_n dc 0 sin(0 -25m 10Meg 3u)
vsn2 tone_n source_cm dc 0 sin(0 -25m 200Meg 3u)
vsource_cm source_cm 0 pwl(0 0 {ramp} 0.9)

* KLU takes this transient of the extracted filter in less CPU time than
* Sparse 1.3, with the same figures at tt
.options klu

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vdd) i(vsupply) v(xdut.vcm)
+ v(xdut.xladder.n1p) v(xdut.xladder.n1n) v(xdut.xladder.n2p) v(xdut.xladder.n2n)
+ v(xdut.node3p) v(xdut.node3n)
* uic: no operating point, so every node starts at 0 V with the supply,
* trim pins and mode pin at 0 V too, and the filter powers up from the ramp
* Steps of at most 0.25 ns, twenty a period of the 200 MHz tone, keep its
* gain within 0.2 dB of a 0.1 ns run; the record is linearized at 0.1 ns.
tran 0.1n 3.6u 0 0.25n uic
let vdd_start = v(vdd)[0]
let node1_start = v(xdut.xladder.n1p)[0]
echo "start: uic, vdd $&vdd_start V and node 1 $&node1_start V at time 0"

* supply current and common-mode error before the tones
meas tran supply_average avg i(vsupply) from=2.7u to=3u
let idd_ma = -1000*supply_average
echo "idd_ma = $&idd_ma"
let cm1 = (v(xdut.xladder.n1p)+v(xdut.xladder.n1n))/2 - v(xdut.vcm)
let cm2 = (v(xdut.xladder.n2p)+v(xdut.xladder.n2n))/2 - v(xdut.vcm)
let cm3 = (v(xdut.node3p)+v(xdut.node3n))/2 - v(xdut.vcm)
meas tran cm_error1 avg cm1 from=2.7u to=3u
meas tran cm_error2 avg cm2 from=2.7u to=3u
meas tran cm_error3 avg cm3 from=2.7u to=3u
let cm_error_mv = 1000*cm_error1
echo "cm_error_mv = $&cm_error_mv"
let cm_error_mv = 1000*cm_error2
echo "cm_error_mv = $&cm_error_mv"
let cm_error_mv = 1000*cm_error3
echo "cm_error_mv = $&cm_error_mv"

* tone record for the post
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata function_record vin vout
.endc
.end
