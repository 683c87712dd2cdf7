* ------------------------------------------------------------------ *
* cmfb.spice: common-mode sense pairs and cmc diode                  *
* ------------------------------------------------------------------ *

* Junction rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf), in um.

.subckt cmfb outp outn vcm cmc vbn vbn_b vdd vss

* ------------------------------------------------------------------ sense pairs

* Only the vcm devices feed the diode. A rise of the node common mode lowers the diode current and lifts cmc.
* The degeneration is kept short for loop gain, which sets the static error of the node common mode.
xsensep     vdd    outp   spo    vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ L 0.5 um for sense gm and little load on the node
xrefp       cmc    vcm    spr    vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ L 0.5 um for sense gm and little load on the node
xdegp     spo    spr   vss sky130_fd_pr__res_high_po_0p35 l=8   $ 8 um keeps loop gain for a small static error, linear to 250 mV a side
xsensen     vdd    outn   sno    vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ L 0.5 um for sense gm and little load on the node
xrefn       cmc    vcm    snr    vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ L 0.5 um for sense gm and little load on the node
xdegn     sno    snr   vss sky130_fd_pr__res_high_po_0p35 l=8   $ 8 um keeps loop gain for a small static error, linear to 250 mV a side

* ------------------------------------------------------------------ tails, 4 x 5 uA each, half on vbn_b

* Half of every branch turns off with half B of the transconductors, so the
* diode current halves with the cells' own and the node stays centred in the 25 MHz mode.

xtailpo0    spo    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailpo1    spo    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailpo2    spo    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailpo3    spo    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailpr0    spr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailpr1    spr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailpr2    spr    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailpr3    spr    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailno0    sno    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailno1    sno    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailno2    sno    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailno3    sno    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailnr0    snr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailnr1    snr    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailnr2    snr    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners
xtailnr3    snr    vbn_b  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=1    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 5 uA unit, 20 uA a branch; 5 um fingers keep the tail ratio of the first cut over corners

* ------------------------------------------------------------------ output diode

xdiode0     cmc    cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=8.15  l=1    nf=1 ad=2.36  as=2.36  pd=16.88  ps=16.88   $ mirrors onto the cmc loads of every cell on the node; its width centres the node common mode with the bias's 24 to 22 tail reference
xdiode1     cmc    cmc    vdd    vdd  sky130_fd_pr__pfet_01v8      w=8.15  l=1    nf=1 ad=2.36  as=2.36  pd=16.88  ps=16.88   $ mirrors onto the cmc loads of every cell on the node; its width centres the node common mode with the bias's 24 to 22 tail reference
.ends cmfb
