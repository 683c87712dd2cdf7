* ------------------------------------------------------------------ *
* transconductor.spice: degenerated NMOS pair, split tails and loads *
* ------------------------------------------------------------------ *

* Junction rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf), in um.
* lseg sets the degeneration: 2.5 for the unit cell, 2.0 for the input cells, whose extra Gm centres the passband gain.
* wtail sets the tail unit width: 20 for the unit cell, 20.5 for the input cells, whose tails sit 0.2 V lower
* on the 0.9 V input common mode and would otherwise lose 2.5 % of their current and lift node 1.

.subckt transconductor inp inn outp outn cmc vbn vbp vdd vss lseg=2.5 wtail=20

* ------------------------------------------------------------------ input pair, drain of the inp device is outn

xinp0       outn   inp    sp     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32   $ lvt for headroom at 0.9 V input; L 1 um for Early voltage and offset
xinn0       outp   inn    sn     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32   $ lvt for headroom at 0.9 V input; L 1 um for Early voltage and offset
xinp1       outn   inp    sp     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32   $ lvt for headroom at 0.9 V input; L 1 um for Early voltage and offset
xinn1       outp   inn    sn     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32   $ lvt for headroom at 0.9 V input; L 1 um for Early voltage and offset

* ------------------------------------------------------------------ degeneration, four strings of two segments

xdegp0   sp     mid0  vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two 2.5 um segments a string set Gm 314 uS; same res_high_po as the bias
xdegn0   mid0   sn    vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two 2.5 um segments a string set Gm 314 uS; same res_high_po as the bias
xdegp1   sp     mid1  vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two 2.5 um segments a string set Gm 314 uS; same res_high_po as the bias
xdegn1   mid1   sn    vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two 2.5 um segments a string set Gm 314 uS; same res_high_po as the bias
xdegp2   sp     mid2  vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two 2.5 um segments a string set Gm 314 uS; same res_high_po as the bias
xdegn2   mid2   sn    vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two 2.5 um segments a string set Gm 314 uS; same res_high_po as the bias
xdegp3   sp     mid3  vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two 2.5 um segments a string set Gm 314 uS; same res_high_po as the bias
xdegn3   mid3   sn    vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two 2.5 um segments a string set Gm 314 uS; same res_high_po as the bias

* ------------------------------------------------------------------ tails, 7 x 20 uA each

xtailp0     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailn0     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailp1     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailn1     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailp2     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailn2     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailp3     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailn3     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailp4     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailn4     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailp5     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailn5     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailp6     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailn6     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 20 uA unit; 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold

* ------------------------------------------------------------------ fixed loads on vbp, 11 x 10 uA each

xloadp0     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn0     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp1     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn1     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp2     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn2     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp3     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn3     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp4     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn4     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp5     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn5     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp6     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn6     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp7     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn7     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp8     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn8     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp9     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn9     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadp10    outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low
xloadn10    outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 10 uA unit; 110 of 140 uA on vbp, L 2 um keeps node capacitance low

* ------------------------------------------------------------------ loads on cmc

xcmcp       outp   cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12.5  l=1    nf=2 ad=3.63  as=3.63  pd=26.16  ps=26.16   $ the fifth of the load on cmc; 12.5 um against the cmfb diode's 11.6 um centres the node
xcmcn       outn   cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12.5  l=1    nf=2 ad=3.63  as=3.63  pd=26.16  ps=26.16   $ the fifth of the load on cmc; 12.5 um against the cmfb diode's 11.6 um centres the node
.ends transconductor
