bias start-up from a supply ramp
* ------------------------------------------------------------------ *
* startup.sp: bias start-up against a supply ramp                    *
* ------------------------------------------------------------------ *
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf), W in um.

.param tramp = 1n
.param kick  = 20u
.param ramp  = 1u
.param mode  = 0
.csparam ramp = {ramp}

* ------------------------------------------------------------------ supply
* Source resistance of pad, bond wire and supply grid
vsup  supply 0   pwl(0 0 {tramp} {vdd})
rsup  supply vdd 10
vload vdd    vddload 0

* ------------------------------------------------------------------ bias and wires
.include benches/bias_lines.spice

xbias vbn vbp vbn_b vbp_b vbs vcm mode vdd 0 bias
xwire vbn vbp vbn_b vbp_b vbs vcm 0 bias_lines

* mode pin follows the supply through its pad resistance
vmode mode_source 0 pwl(0 0 {tramp} {mode*vdd})
rmode mode_source mode 1k

* A bench current pulse starts the core in the forced run only, so a start-up
* circuit that does nothing cannot set its own reference. It pulls vbp down,
* which turns on the core's pfet mirror whatever the kick device does; vbn
* feeds no device of the core loop, so a pulse there starts nothing.
ikick vbp 0 pulse(0 {kick} 0 1n 1n 1u 100u)

* ------------------------------------------------------------------ drain levels
vtail tail 0 0.3
vsink sink 0 0.5
eload load 0 vdd 0 0.61

* ------------------------------------------------------------------ probes
vprobe_tail tail_probe 0 0.3
vprobe_load vddload load_probe_source 0
xprobe_tail tail_probe vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ one 20 uA tail unit
xprobe_load load vbp load_probe_source vddload sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ one vbp reference unit, 20 uA
vprobe_sink sink_probe 0 0.5
xprobe_sink sink_probe vbs 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ one 50 uA buffer sink unit

* ------------------------------------------------------------------ filter loads
* Transconductor tails, 16 groups of 7 fingers on vbn for half A and 16 on vbn_b for half B
xtaila01 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila02 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila03 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila04 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila05 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila06 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila07 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila08 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila09 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila10 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila11 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila12 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila13 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila14 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila15 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtaila16 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half A
xtailb01 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb02 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb03 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb04 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb05 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb06 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb07 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb08 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb09 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb10 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb11 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb12 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb13 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb14 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb15 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B
xtailb16 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ seven 10 um tail fingers, one side of half B

* Common-mode feedback tails, 3 groups of 8 fingers on vbn and 3 on vbn_b
xcmfba1 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ the eight 5 um vbn tail fingers of one cmfb
xcmfba2 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ the eight 5 um vbn tail fingers of one cmfb
xcmfba3 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ the eight 5 um vbn tail fingers of one cmfb
xcmfbb1 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ the eight 5 um vbn_b tail fingers of one cmfb
xcmfbb2 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ the eight 5 um vbn_b tail fingers of one cmfb
xcmfbb3 tail vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ the eight 5 um vbn_b tail fingers of one cmfb

* Transconductor loads, 16 groups on vbp for half A and 16 on vbp_b for half B
xloada01 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada02 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada03 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada04 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada05 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada06 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada07 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada08 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada09 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada10 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada11 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada12 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada13 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada14 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada15 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloada16 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half A
xloadb01 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb02 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb03 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb04 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb05 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb06 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb07 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb08 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb09 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb10 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb11 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb12 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb13 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb14 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb15 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B
xloadb16 load vbp_b vddload vddload sky130_fd_pr__pfet_01v8 w=66 l=2 nf=6 ad=19.14 as=19.14 pd=135.48 ps=135.48   $ six 11 um load fingers, one side of half B

* Buffer sinks, 2 groups of 12 vbs units
xsink1 sink vbs 0 0 sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92   $ the twelve sinks of one buffer side
xsink2 sink vbs 0 0 sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92   $ the twelve sinks of one buffer side

.control
set num_threads=1

* ------------------------------------------------------------------ forced start
tran 5n 20u uic
let itail = -i(vprobe_tail)
let iload = i(vprobe_load)
let isink = -i(vprobe_sink)
let ibias = -i(vsup) - i(vload)
meas tran iforce     avg itail     from=15u to=20u
meas tran iload_end  avg iload     from=15u to=20u
meas tran isink_end  avg isink     from=15u to=20u
meas tran ibias_end  avg ibias     from=15u to=20u
meas tran vcm_end    avg v(vcm)    from=15u to=20u
meas tran vdd_end    avg v(vdd)    from=15u to=20u
let itail_ua  = iforce*1e6
let iload_ua  = iload_end*1e6
let isink_ua  = isink_end*1e6
let ibias_ua  = ibias_end*1e6
let vcm_ratio = vcm_end/vdd_end
print itail_ua iload_ua isink_ua ibias_ua vcm_ratio
set iforce_value = $&iforce

* ------------------------------------------------------------------ supply ramp
* The run lasts the ramp plus 19 us, with 4000 output steps, so a 1 us ramp
* keeps the sign-off row's 5 ns step and 20 us stop.
let ramp_stop = ramp + 19e-6
let ramp_step = ramp_stop/4000
let ramp_tail = ramp_stop - 5e-6
set ramp_stop = $&ramp_stop
set ramp_step = $&ramp_step
set ramp_tail = $&ramp_tail
alterparam tramp = $&ramp
alterparam kick  = 0
reset
tran $ramp_step $ramp_stop uic
let itail  = -i(vprobe_tail)
let target = 0.9*$iforce_value
let tsettle = -1
meas tran iramp_end avg itail from=$ramp_tail to=$ramp_stop
meas tran tsettle when itail=target rise=last

* A failed measurement can leave a stale value, so settle_us is printed only
* when the forced run started and the ramp run ends above the target.
let ramp_ua = iramp_end*1e6
print ramp_ua
if ($iforce_value > 5e-6) & (iramp_end >= target) & (tsettle > 0)
  let settle_us = tsettle*1e6
  print settle_us
else
  echo "bias did not reach 90 % of the forced-start current"
end
.endc
.end
