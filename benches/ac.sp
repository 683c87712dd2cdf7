maalowpass passband gain at 1 MHz
* ------------------------------------------------------------------ *
* ac.sp: passband gain of the whole filter                           *
* ------------------------------------------------------------------ *
.include cells/maalowpass.spice
.include cells/integrator.spice
.include benches/fixture.spice
.include benches/operating_point.spice

.param code = 12
.param rload = 10k
.param supply_start = 1
.param ramp = 1u

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
ac lin 1 1Meg 1Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_1mhz_db = gain
echo "gain_1mhz_db = $&gain_1mhz_db"
.endc
.end
