maalowpass output buffer gain into the pin load
* ------------------------------------------------------------------ *
* buffer.sp: buffer gain at 1 MHz into 5 kohm and 1 pF               *
* ------------------------------------------------------------------ *
* The inputs sit at the bias's vcm, the common mode of node 3, and the
* sinks mirror the bias's vbs reference in the 50 MHz mode.
.include cells/bias.spice
.include benches/bias_lines.spice

vsupply vdd 0 {vdd}
xbias        vbn vbp vbn_b vbp_b vbs vcm mode vdd 0  bias
xbias_lines  vbn vbp vbn_b vbp_b vbs vcm 0      bias_lines
rmode mode 0 1k

* differential drive about vcm
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180

xbuffer inp inn outp outn vbs vdd 0 buffer

* differential pin load
rload outp outn 5k
cload outp outn 1p

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac lin 1 1Meg 1Meg
let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_db = $&gain_db"
.endc
.end
