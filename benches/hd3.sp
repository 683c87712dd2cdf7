maalowpass third harmonic
* ------------------------------------------------------------------ *
* hd3.sp: HD3 at 200 mV peak-to-peak differential                    *
* ------------------------------------------------------------------ *
.include cells/maalowpass.spice
.include cells/integrator.spice
.include benches/fixture.spice
.include benches/operating_point.spice

.param code = 12
.param rload = 10k
.param supply_start = 1
.param ramp = 1u
.param tone = 5Meg

vsp sp 0 dc 0.9 sin(0.9 50m {tone})
vsn sn 0 dc 0.9 sin(0.9 -50m {tone})

.options reltol=1e-5
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

tran 0.5n 1u 0 0.5n
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata hd3_record vin vout
.endc
.end
