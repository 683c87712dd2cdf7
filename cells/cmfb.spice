* ------------------------------------------------------------------ *
* cmfb.spice: common-mode sense pairs and cmc diode                  *
* ------------------------------------------------------------------ *

* Junction rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf), in um.

.subckt cmfb outp outn vcm cmc vbn vdd vss

* ------------------------------------------------------------------ sense pairs

* Only the vcm devices feed the diode. A rise of the node common mode lowers the diode current and lifts cmc.
* The degeneration is kept short for loop gain, which sets the static error of the node common mode.
xsensep     vdd    outp   spo    vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ L 0.5 um for sense gm and little load on the node
xrefp       cmc    vcm    spr    vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ L 0.5 um for sense gm and little load on the node
xdegp     spo    spr   vss sky130_fd_pr__res_high_po_0p35 l=8   $ 8 um keeps loop gain for a small static error, linear to 250 mV a side
xsensen     vdd    outn   sno    vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ L 0.5 um for sense gm and little load on the node
xrefn       cmc    vcm    snr    vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ L 0.5 um for sense gm and little load on the node
xdegn     sno    snr   vss sky130_fd_pr__res_high_po_0p35 l=8   $ 8 um keeps loop gain for a small static error, linear to 250 mV a side

* ------------------------------------------------------------------ tails, 3 x 5 uA each

xtailpo0    spo    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailpo1    spo    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailpo2    spo    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailpr0    spr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailpr1    spr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailpr2    spr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailno0    sno    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailno1    sno    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailno2    sno    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailnr0    snr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailnr1    snr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb
xtailnr2    snr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 15 uA a branch, 60 uA for the cmfb

* ------------------------------------------------------------------ output diode

xdiode      cmc    cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=11.6  l=1    nf=2 ad=3.36  as=3.36  pd=24.36  ps=24.36   $ mirrors onto the 12.5 um cmc loads of every cell on the node; 11.6 um centres the node common mode
.ends cmfb
