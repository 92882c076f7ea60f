.subckt flats_int1 inp inn g_inp g_inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 outp outn vrefp vrefn vcm vcmi vbp vbc
+ p1 p1b p1e p1eb p2 p2b p2d p2db rst rstb vdda vssa vddd vssd

* SAMPLING CAPACITORS AND DAC
* the DAC units are Cs1, 7 x 50 fF a side; their joined top plates are topp and topn
xdac inp inn topp topn g_inp g_inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 vrefp vrefn p2d p2db vdda vssa vddd vssd flats_dac

* TOP PLATES TO VCMI
* LVT in deep n-well, body on vcmi
xtvp topp p1e vcmi vcmi sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn topn p1e vcmi vcmi sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOP PLATES TO THE SUMMING NODES
xtsp topp p2 sump vcmi sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtsn topn p2 sumn vcmi sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half-size dummies take back the channel charge that p2 leaves on the summing nodes
xdsp sump p2b sump vcmi sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdsn sumn p2b sumn vcmi sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INTEGRATING CAPACITORS
* 7 units a side, top plate (c0) on the summing node
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* RESET
* each summing node to vcmi, so the OTA leaves the reset at its input common mode and not in a
* common-mode transient; outputs together, so their common mode stays where the CMFB holds it
xrsp sump rst vcmi vcmi sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn sumn rst vcmi vcmi sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron outp rst outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrop outp rstb outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AMPLIFIER
xota sump sumn outp outn vcmfb vbp vdda vssa ota_dp ota_dn flats_ota_core

* COMMON-MODE FEEDBACK
xcmfb outp outn vcmfb vcm vbc p1 p1b p2 p2b vdda vssa flats_cmfb_core

.ends flats_int1
