bias start-up from a supply ramp
* ------------------------------------------------------------------ *
* startup.sp: bias start-up against a supply ramp                    *
* ------------------------------------------------------------------ *
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf), W in um.

.param tramp = 1n
.param kick  = 20u
.param ramp  = 1u
.csparam ramp = {ramp}

* ------------------------------------------------------------------ supply
* Source resistance of pad, bond wire and supply grid
vsup  supply 0   pwl(0 0 {tramp} {vdd})
rsup  supply vdd 10
vload vdd    vddload 0

* ------------------------------------------------------------------ bias and wires
.include cells/wires/bias.spice

xbias vbn vbp vbs vcm vdd 0 bias
xwire vbn vbp vbs vcm 0 bias_wires

* A bench current pulse starts the core in the forced run only, so a start-up
* circuit that does nothing cannot set its own reference.
ikick 0 vbn pulse(0 {kick} 0 1n 1n 1u 100u)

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
* Transconductor tails, 16 groups of 7 vbn units
xtail01 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail02 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail03 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail04 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail05 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail06 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail07 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail08 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail09 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail10 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail11 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail12 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail13 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail14 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail15 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor
xtail16 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12   $ seven tail units, one side of a transconductor

* Common-mode feedback tails, 3 groups of 3 vbn units
xcmfb1 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48   $ the twelve tail units of one cmfb
xcmfb2 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48   $ the twelve tail units of one cmfb
xcmfb3 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48   $ the twelve tail units of one cmfb

* Transconductor loads, 16 groups of 6 vbp units
xload01 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload02 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload03 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload04 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload05 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload06 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload07 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload08 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload09 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload10 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload11 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload12 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload13 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload14 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload15 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp
xload16 load vbp vddload vddload sky130_fd_pr__pfet_01v8 w=144 l=2 nf=12 ad=41.76 as=41.76 pd=294.96 ps=294.96   $ gate area of one transconductor side's loads on vbp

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
