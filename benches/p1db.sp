maalowpass input 1 dB compression
* ------------------------------------------------------------------ *
* p1db.sp: swept drive of the whole filter                           *
* ------------------------------------------------------------------ *
.include cells/maalowpass.spice
.include cells/integrator.spice
.include benches/fixture.spice
.include benches/operating_point.spice

.param code = 12
.param rload = 10k
.param supply_start = 1
.param ramp = 1u
.param points = 11
.param drive_step = 90m
.param drive = 90m
.param frequency = 10Meg
.csparam points = {points}
.csparam drive_step = {drive_step}

* drive is peak differential, split between the legs
vsp sp 0 dc 0.9 sin(0.9 {drive/2} {frequency})
vsn sn 0 dc 0.9 sin(0.9 {-drive/2} {frequency})

* KLU takes this transient of the extracted filter in less CPU time than
* Sparse 1.3, with the same figures at tt
.options klu

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
let index = 1
while index <= points
  let amplitude = index*drive_step
  alterparam drive = $&amplitude
  reset
  tran 2n 300n 0 2n
  linearize v(inp) v(inn) v(outp) v(outn)
  let vin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  wrdata sweep_point_$&index vin vout
  destroy all
  let index = index + 1
end
.endc
.end
