maalowpass unit transconductor gain Gm.Rout
* ------------------------------------------------------------------ *
* transconductor.sp: open-loop gain of one integrator                *
* ------------------------------------------------------------------ *
* The integrator's output is left open, so at 10 Hz its differential
* gain is Gm.Rout. The cmfb holds the node and the bank adds no load.
.include cells/integrator.spice
.include cells/bias.spice
.include benches/bias_lines.spice

vsupply vdd 0 {vdd}
xbias        vbn vbp vbn_b vbp_b vbs vcm mode vdd 0  bias
xbias_lines  vbn vbp vbn_b vbp_b vbs vcm 0      bias_lines

* input at vcm, 100 ohm a leg
vsp sp 0 dc {0.61*vdd} ac 0.5
vsn sn 0 dc {0.61*vdd} ac 0.5 180
rsp sp inp 100
rsn sn inn 100

* code 12
rtrim4 trim4 0 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 vdd 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* 50 MHz mode
rmode mode 0 1k

xnode inp inn outp outn cmc cmc vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd 0 integrator

* load of the buffer sinks on vbs
xsink vbs_load vbs 0 0 sky130_fd_pr__nfet_01v8 w=480 l=2 nf=48 ad=139.2 as=139.2 pd=987.84 ps=987.84 $ the 24 buffer sinks on vbs
vsink vbs_load 0 0.5

.control
set num_threads=1
ac lin 1 10 10
let gm_rout = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gm_rout = $&gm_rout"
.endc
.end
