maalowpass response at codes 0, 12 and 31
* ------------------------------------------------------------------ *
* response.sp: gain against frequency at three trim codes            *
* ------------------------------------------------------------------ *
* For the datasheet's plots, in the mode that the run sets; no row reads it.
.include cells/maalowpass.spice
.include cells/integrator.spice
.include benches/fixture.spice
.include benches/operating_point.spice

.param code = 0
.param rload = 10k
.param supply_start = 1
.param ramp = 1u

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach index 0 12 31
  alterparam code = $index
  reset
  ac dec 50 1Meg 200Meg
  let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let drop = gain_db - gain_db[0]
  meas ac f3db when drop=-3.0103 fall=1
  let cutoff = f3db/1e6
  echo "fc_mhz_code$index = $&cutoff"
  wrdata response_code$index gain_db
  destroy all
end
.endc
.end
