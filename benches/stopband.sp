maalowpass far stopband
* ------------------------------------------------------------------ *
* stopband.sp: far-stopband rejection of the drawn top               *
* ------------------------------------------------------------------ *
* The ideal third order is more than 56 dB down from 500 MHz up, so what
* this testbench finds there is feedthrough from the input routes and the
* supply to the outputs.
.include cells/maalowpass.spice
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
ac dec 20 1Meg 2G
let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac passband find gain_db at=1Meg
meas ac stopband max gain_db from=500Meg to=2G
let stopband_rejection_db = passband - stopband
echo "passband $&passband dB at 1 MHz, highest $&stopband dB from 500 MHz to 2 GHz"
echo "stopband_rejection_db = $&stopband_rejection_db"
.endc
.end
