* ------------------------------------------------------------------ *
* bias.spice: constant-gm bias, start-up and vcm divider             *
* ------------------------------------------------------------------ *
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf), W in um.

.subckt bias vbn vbp vbs vcm vdd vss

* ------------------------------------------------------------------ core
* The pfet diode on vbp is the load reference of the filter. The core's own
* nfet diode sits on core and feeds nothing outside the bias.

xn1a  core core vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ core diode, the same unit as a 20 uA tail
xn1b  core core vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ core diode, the same unit as a 20 uA tail
xn1c  core core vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ core diode, the same unit as a 20 uA tail
xn1d  core core vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ core diode, the same unit as a 20 uA tail
xn2a  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2b  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2c  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2d  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2e  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2f  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2g  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2h  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2i  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2j  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2k  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2l  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2m  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2n  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2o  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xn2p  vbp core source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 16 units against 4, the beta-multiplier ratio
xp3a  core vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit, so vbp mirrors the core
xp3b  core vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit, so vbp mirrors the core
xp3c  core vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit, so vbp mirrors the core
xp3d  core vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit, so vbp mirrors the core
xp4a  vbp vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit, so vbp mirrors the core
xp4b  vbp vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit, so vbp mirrors the core
xp4c  vbp vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit, so vbp mirrors the core
xp4d  vbp vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit, so vbp mirrors the core
xr1a  source vss vss sky130_fd_pr__res_high_po_0p35 l=1.78   $ 20 uA a unit pair; same res_high_po as the degeneration
xr1b  source vss vss sky130_fd_pr__res_high_po_0p35 l=1.78   $ 20 uA a unit pair; same res_high_po as the degeneration
xr1c  source vss vss sky130_fd_pr__res_high_po_0p35 l=1.78   $ 20 uA a unit pair; same res_high_po as the degeneration
xr1d  source vss vss sky130_fd_pr__res_high_po_0p35 l=1.78   $ 20 uA a unit pair; same res_high_po as the degeneration

* ------------------------------------------------------------------ tail reference
* Sixteen units on each side of this mirror, because a mismatch between the
* vbn diode and the vbp feed moves the tails against the loads of every
* transconductor at once, and so every node's common mode.
xp10a vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10b vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10c vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10d vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10e vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10f vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10g vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10h vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10i vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10j vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10k vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10l vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10m vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10n vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10o vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xp10p vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ twice a 10 uA load unit; 16 units halve the ratio error of four
xn11a vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11b vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11c vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11d vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11e vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11f vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11g vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11h vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11i vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11j vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11k vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11l vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11m vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11n vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11o vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail
xn11p vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbn reference, the same unit as a 20 uA tail

* ------------------------------------------------------------------ buffer sink reference
xp5a vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xp5b vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xp5c vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xp5d vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xp5e vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xn6  vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbs reference, the same unit as a 50 uA buffer sink

* ------------------------------------------------------------------ start-up
* Two long pfets hold kick high until the core turns on the sense device, which
* leaves an estimated 0.3 uA in the pull-up once the core runs. The kick device pulls
* vbp hard towards vss, because the filter hangs tens of pF on vbp and vbn.
xp7a kick  vss  pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ longest pfet of the model; two in series halve the idle current
xp7b pull  vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ longest pfet of the model; two in series halve the idle current
xn8  kick  core vss  vss sky130_fd_pr__nfet_01v8 w=4    l=1  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ senses the core and releases the kick once the core runs
xn9  vbp   kick vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ kick; pulls vbp hard against tens of pF of load gates

* ------------------------------------------------------------------ vcm divider
* 11 of 18 equal segments below vcm, 0.611 of vdd.
xd01 vdd   top1  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd02 top1  top2  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd03 top2  top3  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd04 top3  top4  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd05 top4  top5  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd06 top5  top6  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd07 top6  vcm   vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd08 vcm   bot1  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd09 bot1  bot2  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd10 bot2  bot3  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd11 bot3  bot4  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd12 bot4  bot5  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd13 bot5  bot6  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd14 bot6  bot7  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd15 bot7  bot8  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd16 bot8  bot9  vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd17 bot9  bot10 vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm
xd18 bot10 vss   vss sky130_fd_pr__res_high_po_0p35 l=9   $ 18 equal 9 um segments, about 12 uA, 11 below vcm

.ends bias
