* ----------------------------------------------------------------------
* transconductor.spice  degenerated NMOS pair, split tails and loads
* ----------------------------------------------------------------------

* Junction rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf), in um.
* lseg sets the degeneration: 2.5 for the unit cell, 2.0 for the input cells, whose extra Gm centres the passband gain.

.subckt transconductor inp inn outp outn cmc vbn vbp vdd vss lseg=2.5

* ========== input pair, drain of the inp device is outn

xinp0       outn   inp    sp     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32
xinn0       outp   inn    sn     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32
xinp1       outn   inp    sp     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32
xinn1       outp   inn    sn     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32

* ========== degeneration, four strings of two segments

xdegp0   sp     mid0  vss sky130_fd_pr__res_high_po_0p35 l={lseg}
xdegn0   mid0   sn    vss sky130_fd_pr__res_high_po_0p35 l={lseg}
xdegp1   sp     mid1  vss sky130_fd_pr__res_high_po_0p35 l={lseg}
xdegn1   mid1   sn    vss sky130_fd_pr__res_high_po_0p35 l={lseg}
xdegp2   sp     mid2  vss sky130_fd_pr__res_high_po_0p35 l={lseg}
xdegn2   mid2   sn    vss sky130_fd_pr__res_high_po_0p35 l={lseg}
xdegp3   sp     mid3  vss sky130_fd_pr__res_high_po_0p35 l={lseg}
xdegn3   mid3   sn    vss sky130_fd_pr__res_high_po_0p35 l={lseg}

* ========== tails, 7 x 20 uA each

xtailp0     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailn0     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailp1     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailn1     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailp2     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailn2     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailp3     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailn3     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailp4     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailn4     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailp5     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailn5     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailp6     sp     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16
xtailn6     sn     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=20    l=1    nf=2 ad=5.8   as=5.8   pd=41.16  ps=41.16

* ========== fixed loads on vbp, 11 x 10 uA each

xloadp0     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn0     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp1     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn1     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp2     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn2     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp3     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn3     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp4     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn4     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp5     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn5     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp6     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn6     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp7     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn7     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp8     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn8     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp9     outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn9     outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadp10    outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
xloadn10    outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=2    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58

* ========== loads on cmc

xcmcp       outp   cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12.5  l=1    nf=2 ad=3.63  as=3.63  pd=26.16  ps=26.16
xcmcn       outn   cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12.5  l=1    nf=2 ad=3.63  as=3.63  pd=26.16  ps=26.16
.ends transconductor
