.subckt flats_int2 inp inn g_inp g_inn outp outn vcm vcmi vbp vbc p1 p1b p1e p1eb p2 p2b rst rstb vdda vssa

* SAMPLING CAPACITORS
* 3 x 50 fF a side, top plate (c0) switched to the virtual ground
xcsp0 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn0 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* BOTTOM PLATES TRACK X1 IN P1
* gates come from the bootstrap circuits of x1
xbip botp g_inp inp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbin botn g_inn inn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOTTOM PLATES TO VCM IN P2
* the LVT PMOS alone meets the switch rule at vcm (0.19 V over its threshold at ss_cold); the NMOS helps
* at the fast corners
xbvpn botp p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbvpp botp p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbvnn botn p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbvnp botn p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TOP PLATES TO VCMI
* LVT in deep n-well, body on vcmi
xtvp topp p1e vcmi vcmi sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn topn p1e vcmi vcmi sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOP PLATES TO THE SUMMING NODES
xtsp topp p2 sump vcmi sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsn topn p2 sumn vcmi sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummies take back the channel charge that p2 leaves on the summing nodes
xdsp sump p2b sump vcmi sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsn sumn p2b sumn vcmi sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATING CAPACITORS
* 3 units a side, top plate (c0) on the summing node
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* RESET
* differential: summing nodes together, outputs together, so the common mode stays where the CMFB holds it
xrs sump rst sumn vcmi sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron outp rst outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrop outp rstb outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AMPLIFIER
xota sump sumn outp outn vcmfb vbp vdda vssa flats_ota
+ wi=16 nfi=4 wt=80 nft=8 wd=15 wm=22.5 nfd=2 nfm=3 wp=24 nfp=3 cw=5f

* COMMON-MODE FEEDBACK
xcmfb outp outn vcmfb vcm vbc p1 p1b p2 p2b vdda vssa flats_cmfb

* WIRE ESTIMATE
cw_topp topp vssa 2f
cw_topn topn vssa 2f
cw_botp botp vssa 3f
cw_botn botn vssa 3f
cw_sump sump vssa 3f
cw_sumn sumn vssa 3f
cw_outp outp vssa 8f
cw_outn outn vssa 8f

.ends flats_int2
