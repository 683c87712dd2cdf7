* ------------------------------------------------------------------ *
* buffer.spice: source-follower output buffer                        *
* ------------------------------------------------------------------ *

.subckt buffer inp inn outp outn vbs vdd vss

* Junctions of every device: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf).

* ------------------------------------------------------------------ followers
* Body is tied to source because each follower sits in its own p-well in a
* deep n-well tied to vdd. The extraction carries that junction only as a
* linear p-well to deep n-well capacitance of 0.12 fF/um2.
xfollowerp  vdd   inp   outp  outp  sky130_fd_pr__nfet_01v8_lvt  w=384  l=0.25  nf=32  ad=111.36  as=111.36  pd=786.56  ps=786.56   $ lvt, body on source; L 0.25 um and 384 um give gm >= 7 mS at ss_cold
xfollowern  vdd   inn   outn  outn  sky130_fd_pr__nfet_01v8_lvt  w=384  l=0.25  nf=32  ad=111.36  as=111.36  pd=786.56  ps=786.56   $ lvt, body on source; L 0.25 um and 384 um give gm >= 7 mS at ss_cold

* ------------------------------------------------------------------ sinks, 12 vbs units a side
* The dummy finger at each end of both drawn rows is shorted to vss, so it
* is left out here.
xsinkp1   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp2   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp3   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp4   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp5   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp6   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp7   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp8   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp9   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp10  outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp11  outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkp12  outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance

xsinkn1   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn2   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn3   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn4   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn5   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn6   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn7   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn8   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn9   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn10  outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn11  outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance
xsinkn12  outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16   $ 50 uA unit, 600 uA a side; L 2 um for output resistance

.ends buffer
