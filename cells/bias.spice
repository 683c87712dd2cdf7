* ============================================================================
* bias.spice  constant-gm bias, start-up and vcm divider
* ============================================================================
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf), W in um.

.subckt bias vbn vbp vbs vcm vdd vss

* ---------------------------------------------------------------- core
* The nfet diode on vbn and the pfet diode on vbp are the reference devices
* of the interface, so the filter mirrors them directly.
xn1  vbn vbn vss    vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xn2a vbp vbn source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xn2b vbp vbn source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xn2c vbp vbn source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xn2d vbp vbn source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xp3  vbn vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xp4  vbp vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xr1  source vss vss sky130_fd_pr__res_high_po_0p35 l=1.78

* ---------------------------------------------------------------- buffer sink reference
xp5a vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp5b vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp5c vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp5d vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp5e vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn6  vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* ---------------------------------------------------------------- start-up
* Two long pfets hold kick high until vbn turns on the sense device, which
* leaves an estimated 0.3 uA in the pull-up once the core runs. The kick device pulls
* vbp hard towards vss, because the filter hangs tens of pF on vbp and vbn.
xp7a kick  vss  pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp7b pull  vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn8  kick  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4    l=1  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn9  vbp   kick vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- vcm divider
* 11 of 18 equal segments below vcm, 0.611 of vdd.
xd01 vdd   top1  vss sky130_fd_pr__res_high_po_0p35 l=9
xd02 top1  top2  vss sky130_fd_pr__res_high_po_0p35 l=9
xd03 top2  top3  vss sky130_fd_pr__res_high_po_0p35 l=9
xd04 top3  top4  vss sky130_fd_pr__res_high_po_0p35 l=9
xd05 top4  top5  vss sky130_fd_pr__res_high_po_0p35 l=9
xd06 top5  top6  vss sky130_fd_pr__res_high_po_0p35 l=9
xd07 top6  vcm   vss sky130_fd_pr__res_high_po_0p35 l=9
xd08 vcm   bot1  vss sky130_fd_pr__res_high_po_0p35 l=9
xd09 bot1  bot2  vss sky130_fd_pr__res_high_po_0p35 l=9
xd10 bot2  bot3  vss sky130_fd_pr__res_high_po_0p35 l=9
xd11 bot3  bot4  vss sky130_fd_pr__res_high_po_0p35 l=9
xd12 bot4  bot5  vss sky130_fd_pr__res_high_po_0p35 l=9
xd13 bot5  bot6  vss sky130_fd_pr__res_high_po_0p35 l=9
xd14 bot6  bot7  vss sky130_fd_pr__res_high_po_0p35 l=9
xd15 bot7  bot8  vss sky130_fd_pr__res_high_po_0p35 l=9
xd16 bot8  bot9  vss sky130_fd_pr__res_high_po_0p35 l=9
xd17 bot9  bot10 vss sky130_fd_pr__res_high_po_0p35 l=9
xd18 bot10 vss   vss sky130_fd_pr__res_high_po_0p35 l=9

.ends bias
