maalowpass untrimmed output offset
* ------------------------------------------------------------------ *
* offset.sp: differential output offset, inputs at common mode       *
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
let vos_mv = 1000*(v(outp)-v(outn))
echo "vos_mv = $&vos_mv"
.endc
.end
