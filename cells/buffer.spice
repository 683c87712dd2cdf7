* ----------------------------------------------------------------------
* buffer.spice  source-follower output buffer
* ----------------------------------------------------------------------

.subckt buffer inp inn outp outn vbs vdd vss

* Junctions of every device: ad = as = 0.29*W, pd = ps = 2*(W + 0.29*nf).

* ======================================================================
* Followers
* ======================================================================
* Body is tied to source because each follower sits in its own p-well in a
* deep n-well. The well junction to vdd is carried by buffer_wires.
xfollowerp  vdd   inp   outp  outp  sky130_fd_pr__nfet_01v8_lvt  w=384  l=0.25  nf=32  ad=111.36  as=111.36  pd=786.56  ps=786.56
xfollowern  vdd   inn   outn  outn  sky130_fd_pr__nfet_01v8_lvt  w=384  l=0.25  nf=32  ad=111.36  as=111.36  pd=786.56  ps=786.56

* ======================================================================
* Sinks, 12 vbs units a side
* ======================================================================
xsinkp1   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp2   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp3   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp4   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp5   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp6   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp7   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp8   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp9   outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp10  outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp11  outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkp12  outp  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16

xsinkn1   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn2   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn3   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn4   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn5   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn6   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn7   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn8   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn9   outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn10  outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn11  outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16
xsinkn12  outn  vbs   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16

.ends buffer
