maalowpass cutoff at every trim code
* ------------------------------------------------------------------ *
* trimlaw.sp: cutoff against trim code                               *
* ------------------------------------------------------------------ *
.include cells/maalowpass.spice
.include benches/fixture.spice

.param code = 0
.param rload = 10k
.param supply_start = 1
.param ramp = 1u

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
let index = 0
while index < 32
  alterparam code = $&index
  reset
  ac dec 200 10Meg 150Meg
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let drop = gain - gain[0]
  meas ac f3db when drop=-3.0103 fall=1
  let cutoff = f3db/1e6
  if index = 0
    echo "fc_code0_mhz = $&cutoff"
  else
    let step_pct = 100*($previous - cutoff)/$previous
    echo "step_pct = $&step_pct"
  end
  if index = 31
    echo "fc_code31_mhz = $&cutoff"
  end
  set previous = $&cutoff
  destroy all
  let index = index + 1
end
.endc
.end
