* ------------------------------------------------------------------ *
* capacitor_bank.spice: fixed MIM plate and 5-bit switched MIM array *
* ------------------------------------------------------------------ *

* Junction rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf), in um.
* MIM pins: c0 is the top plate (capm) on the node, c1 the bottom plate (met3).
* Each unit has its own switch and bottom net, so every unit is drawn as the same
* tile wherever its bit sits in the common-centroid matrix. Switch drains carry
* 2.1 um2 more area than drawn, which stands for the 2.1 fF that the drawn
* tile's bottom plate has to vss, the trim buses and its neighbours, because
* that node is internal and cannot be loaded from the wires subcircuit.

.subckt capacitor_bank outp outn trim4 trim3 trim2 trim1 trim0 mode vss

* ------------------------------------------------------------------ fixed plates

xplatep outp vss sky130_fd_pr__cap_mim_m3_1 w=19.94 l=19.94   $ one large plate, so the MIM edge term barely moves the fixed part
xplaten outn vss sky130_fd_pr__cap_mim_m3_1 w=19.94 l=19.94   $ one large plate, so the MIM edge term barely moves the fixed part

* ------------------------------------------------------------------ bit 4, 16 units a side

xcapp4_0  outp bottomp4_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_1  outp bottomp4_1 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_2  outp bottomp4_2 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_3  outp bottomp4_3 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_4  outp bottomp4_4 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_5  outp bottomp4_5 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_6  outp bottomp4_6 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_7  outp bottomp4_7 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_8  outp bottomp4_8 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_9  outp bottomp4_9 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_10 outp bottomp4_10 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_11 outp bottomp4_11 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_12 outp bottomp4_12 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_13 outp bottomp4_13 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_14 outp bottomp4_14 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp4_15 outp bottomp4_15 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswp4_0     bottomp4_0 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_1     bottomp4_1 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_2     bottomp4_2 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_3     bottomp4_3 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_4     bottomp4_4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_5     bottomp4_5 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_6     bottomp4_6 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_7     bottomp4_7 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_8     bottomp4_8 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_9     bottomp4_9 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_10    bottomp4_10 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_11    bottomp4_11 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_12    bottomp4_12 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_13    bottomp4_13 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_14    bottomp4_14 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp4_15    bottomp4_15 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xcapn4_0  outn bottomn4_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_1  outn bottomn4_1 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_2  outn bottomn4_2 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_3  outn bottomn4_3 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_4  outn bottomn4_4 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_5  outn bottomn4_5 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_6  outn bottomn4_6 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_7  outn bottomn4_7 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_8  outn bottomn4_8 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_9  outn bottomn4_9 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_10 outn bottomn4_10 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_11 outn bottomn4_11 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_12 outn bottomn4_12 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_13 outn bottomn4_13 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_14 outn bottomn4_14 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn4_15 outn bottomn4_15 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswn4_0     bottomn4_0 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_1     bottomn4_1 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_2     bottomn4_2 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_3     bottomn4_3 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_4     bottomn4_4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_5     bottomn4_5 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_6     bottomn4_6 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_7     bottomn4_7 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_8     bottomn4_8 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_9     bottomn4_9 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_10    bottomn4_10 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_11    bottomn4_11 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_12    bottomn4_12 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_13    bottomn4_13 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_14    bottomn4_14 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn4_15    bottomn4_15 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps

* ------------------------------------------------------------------ bit 3, 8 units a side

xcapp3_0  outp bottomp3_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp3_1  outp bottomp3_1 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp3_2  outp bottomp3_2 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp3_3  outp bottomp3_3 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp3_4  outp bottomp3_4 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp3_5  outp bottomp3_5 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp3_6  outp bottomp3_6 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp3_7  outp bottomp3_7 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswp3_0     bottomp3_0 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp3_1     bottomp3_1 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp3_2     bottomp3_2 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp3_3     bottomp3_3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp3_4     bottomp3_4 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp3_5     bottomp3_5 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp3_6     bottomp3_6 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp3_7     bottomp3_7 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xcapn3_0  outn bottomn3_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn3_1  outn bottomn3_1 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn3_2  outn bottomn3_2 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn3_3  outn bottomn3_3 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn3_4  outn bottomn3_4 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn3_5  outn bottomn3_5 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn3_6  outn bottomn3_6 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn3_7  outn bottomn3_7 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswn3_0     bottomn3_0 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn3_1     bottomn3_1 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn3_2     bottomn3_2 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn3_3     bottomn3_3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn3_4     bottomn3_4 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn3_5     bottomn3_5 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn3_6     bottomn3_6 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn3_7     bottomn3_7 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps

* ------------------------------------------------------------------ bit 2, 4 units a side

xcapp2_0  outp bottomp2_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp2_1  outp bottomp2_1 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp2_2  outp bottomp2_2 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp2_3  outp bottomp2_3 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswp2_0     bottomp2_0 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp2_1     bottomp2_1 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp2_2     bottomp2_2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp2_3     bottomp2_3 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xcapn2_0  outn bottomn2_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn2_1  outn bottomn2_1 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn2_2  outn bottomn2_2 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn2_3  outn bottomn2_3 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswn2_0     bottomn2_0 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn2_1     bottomn2_1 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn2_2     bottomn2_2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn2_3     bottomn2_3 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps

* ------------------------------------------------------------------ bit 1, 2 units a side

xcapp1_0  outp bottomp1_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapp1_1  outp bottomp1_1 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswp1_0     bottomp1_0 trim1  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswp1_1     bottomp1_1 trim1  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xcapn1_0  outn bottomn1_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xcapn1_1  outn bottomn1_1 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswn1_0     bottomn1_0 trim1  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xswn1_1     bottomn1_1 trim1  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps

* ------------------------------------------------------------------ bit 0, 1 unit a side

xcapp0_0  outp bottomp0_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswp0_0     bottomp0_0 trim0  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps
xcapn0_0  outn bottomn0_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ with the plate, holds all four range rows 1 % inside at tt
xswn0_0     bottomn0_0 trim0  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ one switch a unit; minimum L, Ron.C of a unit well under 50 ps

* ------------------------------------------------------------------ mode unit, 1 unit a side, on in the 25 MHz mode

xcappm_0  outp bottompm_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ restores the input capacitance that half B loses when it is off
xswpm_0     bottompm_0 mode   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ the trim units' own tile and switch
xcapnm_0  outn bottomnm_0 sky130_fd_pr__cap_mim_m3_1 w=4.19 l=4.19   $ restores the input capacitance that half B loses when it is off
xswnm_0     bottomnm_0 mode   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=2.68  as=0.58  pd=4.58   ps=4.58   $ the trim units' own tile and switch
.ends capacitor_bank
