maalowpass untrimmed output offset and node common modes
* ------------------------------------------------------------------ *
* offset.sp: output offset and node common modes, inputs at CM       *
* ------------------------------------------------------------------ *
.include cells/maalowpass.spice
.include cells/integrator.spice
.include benches/fixture.spice
.include benches/operating_point.spice

.param code = 12
.param rload = 10k
.param supply_start = 1
.param ramp = 1u

vsp sp 0 dc 0.9
vsn sn 0 dc 0.9

.control
set num_threads=1
op

* An operating point can settle with the bias off, which would leave every
* node at a rail, so the supply current must show the filter running.
let idd_ma = -1000*i(vsupply)
echo "supply current $&idd_ma mA"
if idd_ma < 2
  echo "offset: the bias has not started"
  quit 1
end

* output offset
let vos_mv = 1000*(v(outp)-v(outn))
echo "vos_mv = $&vos_mv"

* node common-mode errors
let cm_error_mv = 1000*((v(xdut.xladder.n1p)+v(xdut.xladder.n1n))/2 - v(xdut.vcm))
echo "cm_error_mv = $&cm_error_mv"
let cm_error_mv = 1000*((v(xdut.xladder.n2p)+v(xdut.xladder.n2n))/2 - v(xdut.vcm))
echo "cm_error_mv = $&cm_error_mv"
let cm_error_mv = 1000*((v(xdut.node3p)+v(xdut.node3n))/2 - v(xdut.vcm))
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
