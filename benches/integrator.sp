maalowpass node-1 integrator swept-drive compression
* ------------------------------------------------------------------ *
* integrator.sp: one integrator loaded as node 1, swept drive        *
* ------------------------------------------------------------------ *
* Node 1 carries its integrator, the two input cells and the -V2 cell.
* The -V2 cell reads the node itself, crossed, which stands in for V2 = V1
* in the passband. The node-2 integrator reads the node as its load. The
* neighbouring cells are extracted where the configuration lists them
* drawn, and schematic, without wiring, where it lists the integrator alone.
.include cells/integrator.spice
.include cells/transconductor_input.spice
.include cells/bias.spice
.include benches/bias_lines.spice

.param points = 11
.param drive_step = 90m
.param drive = 90m
.csparam points = {points}
.csparam drive_step = {drive_step}

vsupply vdd 0 {vdd}
xbias        vbn vbp vbn_b vbp_b vbs vcm mode vdd 0  bias
xbias_lines  vbn vbp vbn_b vbp_b vbs vcm 0      bias_lines

* drive, peak differential, 100 ohm a leg
vsp sp 0 dc 0.9 sin(0.9 {drive/2} 10Meg)
vsn sn 0 dc 0.9 sin(0.9 {-drive/2} 10Meg)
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

* node 1 and its input cells
xnode1   n1n n1p n1p n1n cmc1 cmc1 vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd 0  integrator
xinput1  inp inn n1p n1n cmc1 vbn vbp vbn_b vbp_b vdd 0  transconductor_input
xinput2  inp inn n1p n1n cmc1 vbn vbp vbn_b vbp_b vdd 0  transconductor_input
xfeed    n1n n1p n1p n1n cmc1 vbn vbp vbn_b vbp_b vdd 0  transconductor

* node-2 integrator as the load, terminated on itself
xnode2   n1p n1n n2p n2n cmc2 cmc2 vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd 0  integrator
xclose   n2n n2p n2p n2n cmc2 vbn vbp vbn_b vbp_b vdd 0  transconductor

* load of the buffer sinks on vbs
xsink vbs_load vbs 0 0 sky130_fd_pr__nfet_01v8 w=480 l=2 nf=48 ad=139.2 as=139.2 pd=987.84 ps=987.84 $ the 24 buffer sinks on vbs
vsink vbs_load 0 0.5

* KLU takes this transient of the extracted filter in less CPU time than
* Sparse 1.3, with the same figures at tt
.options klu

.control
set num_threads=1
save v(inp) v(inn) v(n1p) v(n1n)
let index = 1
while index <= points
  let amplitude = index*drive_step
  alterparam drive = $&amplitude
  reset
  tran 2n 300n 0 2n
  linearize v(inp) v(inn) v(n1p) v(n1n)
  let vin = v(inp)-v(inn)
  let vout = v(n1p)-v(n1n)
  wrdata sweep_point_$&index vin vout
  destroy all
  let index = index + 1
end
.endc
.end
