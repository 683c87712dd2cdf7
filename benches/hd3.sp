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

* KLU takes this transient of the extracted filter in less CPU time than
* Sparse 1.3, with the same figures at tt
.options klu
.options reltol=1e-5
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

tran 2n 600n 0 2n
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata hd3_record vin vout
.endc
.end
