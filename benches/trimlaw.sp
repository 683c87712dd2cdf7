maalowpass cutoff at every trim code
* ------------------------------------------------------------------ *
* trimlaw.sp: cutoff against trim code                               *
* ------------------------------------------------------------------ *
.include cells/maalowpass.spice
.include cells/integrator.spice
.include benches/fixture.spice

.param code = 0
.param rload = 10k
.param supply_start = 1
.param ramp = 1u
.csparam mode = {mode}

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
* The sweep starts a fifth of the nominal cutoff below it in either mode,
* because the drop is taken from its first point.
let start = 10e6/(1 + mode)
set start = $&start
let index = 0
while index < 32
  alterparam code = $&index
  reset
  ac dec 200 $start 150Meg
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let drop = gain - gain[0]
  meas ac f3db when drop=-3.0103 fall=1

  * A missed crossing leaves f3db from the code before, so the sweep must
  * itself reach -3 dB and the crossing must lie inside it.
  let deepest = vecmin(drop)
  if (deepest > -3.0103) | (f3db < start) | (f3db > 150e6)
    echo "trimlaw: no -3 dB crossing at code $&index"
    quit 1
  end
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
