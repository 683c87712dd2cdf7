maalowpass cutoff at every trim code
* ------------------------------------------------------------------ *
* trimlaw.sp: cutoff against trim code                               *
* ------------------------------------------------------------------ *
.include cells/maalowpass.spice
.include cells/integrator.spice
.include benches/fixture.spice
.include benches/operating_point.spice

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
  * write the code on the trim pin sources, their dc value and their ramp
  * alike, so that every path to the operating point sees it (a transient
  * operating point, where gmin and source stepping fail, takes the ramp's)
  let level0 = $pin_high*(index - 2*floor(index/2))
  let level1 = $pin_high*(floor(index/2) - 2*floor(index/4))
  let level2 = $pin_high*(floor(index/4) - 2*floor(index/8))
  let level3 = $pin_high*(floor(index/8) - 2*floor(index/16))
  let level4 = $pin_high*floor(index/16)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter @vtrim0[pwl] = [ 0 $&level0 1e-6 $&level0 ]
  alter @vtrim1[pwl] = [ 0 $&level1 1e-6 $&level1 ]
  alter @vtrim2[pwl] = [ 0 $&level2 1e-6 $&level2 ]
  alter @vtrim3[pwl] = [ 0 $&level3 1e-6 $&level3 ]
  alter @vtrim4[pwl] = [ 0 $&level4 1e-6 $&level4 ]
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
