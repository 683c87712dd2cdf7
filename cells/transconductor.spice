* ------------------------------------------------------------------ *
* transconductor.spice: degenerated NMOS pair in two halves         *
* ------------------------------------------------------------------ *

* Junction rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf), in um.
* Matched devices are written one finger a device, as they are drawn and extracted.
* lseg sets the degeneration: 2.5 for the unit cell, 2.0 for the input cells, whose extra Gm centres the passband gain.
* wtail sets the tail finger width: 10 for the unit cell, 10.25 for the input cells, whose tails sit 0.2 V lower
* on the 0.9 V input common mode and would otherwise lose 2.5 % of their current and lift node 1.
* Half B is turned off in the 25 MHz mode by vbn_b at vss and vbp_b at vdd. Its pair stays on the
* signal and its drains on the node, so the node keeps most of its capacitance.

.subckt transconductor inp inn outp outn cmc vbn vbp vbn_b vbp_b vdd vss lseg=2.5 wtail=10

* ------------------------------------------------------------------ half A, upper row of the cross-quad

xinp0       outn   inp    spa    vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32   $ lvt for headroom at 0.9 V input; L 1 um for Early voltage and offset
xinn0       outp   inn    sna    vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32   $ lvt for headroom at 0.9 V input; L 1 um for Early voltage and offset

xdegp0   spa    mid0  vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two segments a string, two strings a half; same res_high_po as the bias
xdegn0   mid0   sna   vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two segments a string, two strings a half; same res_high_po as the bias
xdegp1   spa    mid1  vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two segments a string, two strings a half; same res_high_po as the bias
xdegn1   mid1   sna   vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two segments a string, two strings a half; same res_high_po as the bias

xtailpa0    spa    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpa1    spa    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpa2    spa    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpa3    spa    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpa4    spa    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpa5    spa    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpa6    spa    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailna0    sna    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailna1    sna    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailna2    sna    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailna3    sna    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailna4    sna    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailna5    sna    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailna6    sna    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xdummypa    spa    vss    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad=0     as={0.29*wtail} pd=0      ps={2*wtail+0.58}   $ end dummy of the tail row, off; its drain is the end finger's own
xdummyna    sna    vss    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad=0     as={0.29*wtail} pd=0      ps={2*wtail+0.58}   $ end dummy of the tail row, off; its drain is the end finger's own

xloadpa0    outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpa1    outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpa2    outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpa3    outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpa4    outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpa5    outp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadna0    outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadna1    outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadna2    outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadna3    outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadna4    outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadna5    outn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low

* ------------------------------------------------------------------ half B, lower row of the cross-quad

xinp1       outn   inp    spb    vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32   $ lvt for headroom at 0.9 V input; L 1 um for Early voltage and offset
xinn1       outp   inn    snb    vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=1    nf=4 ad=5.8   as=5.8   pd=42.32  ps=42.32   $ lvt for headroom at 0.9 V input; L 1 um for Early voltage and offset

xdegp2   spb    mid2  vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two segments a string, two strings a half; same res_high_po as the bias
xdegn2   mid2   snb   vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two segments a string, two strings a half; same res_high_po as the bias
xdegp3   spb    mid3  vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two segments a string, two strings a half; same res_high_po as the bias
xdegn3   mid3   snb   vss sky130_fd_pr__res_high_po_0p35 l={lseg}   $ two segments a string, two strings a half; same res_high_po as the bias

xtailpb0    spb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpb1    spb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpb2    spb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpb3    spb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpb4    spb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpb5    spb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailpb6    spb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailnb0    snb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailnb1    snb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailnb2    snb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailnb3    snb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailnb4    snb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailnb5    snb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xtailnb6    snb    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}   $ 10 uA finger, as wide as the bias reference's; 70 uA a half side, 140 uA a side keeps tail current over Gm >= 330 mV at ss_cold
xdummypb    spb    vss    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad=0     as={0.29*wtail} pd=0      ps={2*wtail+0.58}   $ end dummy of the tail row, off; its drain is the end finger's own
xdummynb    snb    vss    vss    vss  sky130_fd_pr__nfet_01v8      w={wtail} l=1    nf=1 ad=0     as={0.29*wtail} pd=0      ps={2*wtail+0.58}   $ end dummy of the tail row, off; its drain is the end finger's own

xloadpb0    outp   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpb1    outp   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpb2    outp   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpb3    outp   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpb4    outp   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadpb5    outp   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadnb0    outn   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadnb1    outn   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadnb2    outn   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadnb3    outn   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadnb4    outn   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low
xloadnb5    outn   vbp_b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=11    l=2    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58   $ 9.2 uA finger, the tail reference's own; 55 uA a half side, L 2 um keeps node capacitance low

* ------------------------------------------------------------------ loads on cmc, whole in both modes

xcmcp0      outp   cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=6.25  l=1    nf=1 ad=1.81  as=1.81  pd=13.08  ps=13.08   $ the fifth of the load on cmc, 15 uA a finger
xcmcp1      outp   cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=6.25  l=1    nf=1 ad=1.81  as=1.81  pd=13.08  ps=13.08   $ the fifth of the load on cmc, 15 uA a finger
xcmcn0      outn   cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=6.25  l=1    nf=1 ad=1.81  as=1.81  pd=13.08  ps=13.08   $ the fifth of the load on cmc, 15 uA a finger
xcmcn1      outn   cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=6.25  l=1    nf=1 ad=1.81  as=1.81  pd=13.08  ps=13.08   $ the fifth of the load on cmc, 15 uA a finger
.ends transconductor
