* ------------------------------------------------------------------ *
* bias.spice: constant-gm bias, start-up and vcm divider             *
* ------------------------------------------------------------------ *
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf), W in um.

.subckt bias vbn vbp vbn_b vbp_b vbs vcm mode vdd vss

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

* Drawn in one row as A B8 A A B8 A, where A is a diode unit and B a unit of
* the 16-unit side. An off dummy separates each change of source, with both
* its strips owned by the units beside it.
xdcore0 source vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=0 as=0 pd=0 ps=0   $ off dummy between a diode unit and a 16-unit side unit
xdcore1 source vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=0 as=0 pd=0 ps=0   $ off dummy between a diode unit and a 16-unit side unit
xdcore2 source vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=0 as=0 pd=0 ps=0   $ off dummy between a diode unit and a 16-unit side unit
xdcore3 source vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=0 as=0 pd=0 ps=0   $ off dummy between a diode unit and a 16-unit side unit

* ------------------------------------------------------------------ tail reference
* Many fingers on each side of this mirror, because a mismatch between the
* vbn diode and the vbp feed moves the tails against the loads of every
* transconductor at once, and so every node's common mode. The feed is made
* of the fixed loads' finger and the diode of the tails' finger, written one
* finger a device as they are drawn, so that the tail-to-load ratio holds at
* every process corner. 24 feed fingers into 22 diode fingers give every
* tail finger 12/11 of a load finger's current, the ratio that the cells'
* tails and loads are sized for, at 220 uA of supply current.
xp10_0  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_1  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_2  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_3  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_4  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_5  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_6  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_7  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_8  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_9  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_10 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_11 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_12 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_13 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_14 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_15 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_16 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_17 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_18 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_19 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_20 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_21 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_22 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xp10_23 vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ the fixed loads' own 11 um finger; 24 give 220 uA, 12 to every 11 diode fingers
xn11_0  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_1  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_2  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_3  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_4  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_5  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_6  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_7  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_8  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_9  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_10 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_11 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_12 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_13 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_14 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_15 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_16 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_17 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_18 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_19 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_20 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA
xn11_21 vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vbn reference, the tails' own 10 um finger; 22 carry 220 uA

* ------------------------------------------------------------------ buffer sink reference
xp5a vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xp5b vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xp5c vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xp5d vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xp5e vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ five load units, 50 uA into the vbs diode
xdvbs vbs vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=0 as=3.48 pd=0 ps=24.58   $ off end dummy of the vbp mirror row, beyond the odd vbs finger
xn6  vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ vbs reference, the same unit as a 50 uA buffer sink

* ------------------------------------------------------------------ start-up
* Two long pfets hold kick high until the core turns on the sense device, which
* leaves an estimated 0.3 uA in the pull-up once the core runs. The kick device pulls
* vbp hard towards vss, because the filter hangs tens of pF on vbp and vbn.
xp7a kick  vss  pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ longest pfet of the model; two in series halve the idle current
xp7b pull  vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ longest pfet of the model; two in series halve the idle current
xn8  kick  core vss  vss sky130_fd_pr__nfet_01v8 w=4    l=1  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ senses the core and releases the kick once the core runs
xn9  vbp   kick vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ kick; pulls vbp hard against tens of pF of load gates

* ------------------------------------------------------------------ mode switches
* vbn_b and vbp_b follow vbn and vbp in the 50 MHz mode and are held at the
* rails in the 25 MHz mode, which turns off half B of every transconductor and cmfb.
xinvn   modeb mode  vss   vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mode complement for the gates below
xinvp   modeb mode  vdd   vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mode complement for the gates below
xpassnn vbn_b modeb vbn   vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ carries no DC current; a few hundred ohm against 10 pF of tail gates
xpassnp vbn_b mode  vbn   vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ carries no DC current; a few hundred ohm against 10 pF of tail gates
xholdn  vbn_b mode  vss   vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds the half-B tails off
xpasspn vbp_b modeb vbp   vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ carries no DC current; 18 pF of load gates on vbp_b
xpasspp vbp_b mode  vbp   vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ carries no DC current; 18 pF of load gates on vbp_b
xholdp  vbp_b modeb vdd   vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ holds the half-B loads off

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
