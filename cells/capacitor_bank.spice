* ----------------------------------------------------------------------
* capacitor_bank.spice  fixed MIM plate and 5-bit switched MIM array
* ----------------------------------------------------------------------

* Junction rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf), in um.
* MIM pins: c0 is the top plate (capm) on the node, c1 the bottom plate (met3).
* Switch drains carry 1 um2 more area per unit for the estimated bottom-plate capacitance,
* because that node is internal and cannot be loaded from the wires subcircuit.

.subckt capacitor_bank outp outn trim4 trim3 trim2 trim1 trim0 vss

* ========== fixed plates

xplatep outp vss sky130_fd_pr__cap_mim_m3_1 w=22.85 l=22.85
xplaten outn vss sky130_fd_pr__cap_mim_m3_1 w=22.85 l=22.85

* ========== bit 4, 16 units a side

xcapp4_0  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_1  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_2  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_3  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_4  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_5  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_6  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_7  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_8  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_9  outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_10 outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_11 outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_12 outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_13 outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_14 outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp4_15 outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswp4_0     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_1     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_2     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_3     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_4     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_5     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_6     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_7     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_8     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_9     bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_10    bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_11    bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_12    bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_13    bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_14    bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp4_15    bottomp4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xcapn4_0  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_1  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_2  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_3  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_4  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_5  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_6  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_7  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_8  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_9  outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_10 outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_11 outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_12 outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_13 outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_14 outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn4_15 outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswn4_0     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_1     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_2     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_3     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_4     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_5     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_6     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_7     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_8     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_9     bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_10    bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_11    bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_12    bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_13    bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_14    bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn4_15    bottomn4 trim4  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58

* ========== bit 3, 8 units a side

xcapp3_0  outp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp3_1  outp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp3_2  outp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp3_3  outp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp3_4  outp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp3_5  outp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp3_6  outp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp3_7  outp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswp3_0     bottomp3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp3_1     bottomp3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp3_2     bottomp3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp3_3     bottomp3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp3_4     bottomp3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp3_5     bottomp3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp3_6     bottomp3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp3_7     bottomp3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xcapn3_0  outn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn3_1  outn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn3_2  outn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn3_3  outn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn3_4  outn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn3_5  outn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn3_6  outn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn3_7  outn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswn3_0     bottomn3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn3_1     bottomn3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn3_2     bottomn3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn3_3     bottomn3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn3_4     bottomn3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn3_5     bottomn3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn3_6     bottomn3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn3_7     bottomn3 trim3  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58

* ========== bit 2, 4 units a side

xcapp2_0  outp bottomp2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp2_1  outp bottomp2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp2_2  outp bottomp2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp2_3  outp bottomp2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswp2_0     bottomp2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp2_1     bottomp2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp2_2     bottomp2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp2_3     bottomp2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xcapn2_0  outn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn2_1  outn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn2_2  outn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn2_3  outn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswn2_0     bottomn2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn2_1     bottomn2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn2_2     bottomn2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn2_3     bottomn2 trim2  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58

* ========== bit 1, 2 units a side

xcapp1_0  outp bottomp1 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapp1_1  outp bottomp1 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswp1_0     bottomp1 trim1  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswp1_1     bottomp1 trim1  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xcapn1_0  outn bottomn1 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcapn1_1  outn bottomn1 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswn1_0     bottomn1 trim1  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xswn1_1     bottomn1 trim1  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58

* ========== bit 0, 1 unit a side

xcapp0_0  outp bottomp0 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswp0_0     bottomp0 trim0  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
xcapn0_0  outn bottomn0 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xswn0_0     bottomn0 trim0  vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1 ad=1.58  as=0.58  pd=4.58   ps=4.58
.ends capacitor_bank
