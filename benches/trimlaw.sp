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
.csparam vdd_pins = {vdd}

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
* The sweep starts a fifth of the nominal cutoff below it in either mode,
* because the drop is taken from its first point.
let start = 10e6/(1 + mode)
set pin_high = $&vdd_pins
set start = $&start
let index = 0
while index < 32
  * write the code on the trim pins; their dc value sets the operating point
  let bit = 0
  while bit < 5
    let level = $pin_high*(floor(index/2^bit) - 2*floor(index/2^(bit+1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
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
