.subckt flats_dac_unit sel p2d p2db topp topn inp inn g_inp g_inn vrefp vrefn vdda vssa vddd vssd

* UNIT CAPACITORS
* 4.85 um square gives 50 fF with the kit's 0.15 um edge; top plate (c0) on the virtual ground side
xcp topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcn topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* INPUT SWITCHES
* bootstrapped gate, 0.5 V overdrive over the input range at ss_cold
xinp botp g_inp inp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn botn g_inn inn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE SWITCHES
* bodies on the analog supplies, so digital ground bounce does not move their thresholds
* LVT PMOS at vrefp keeps 0.5 V overdrive at ss_cold, minimum L of the LVT device
xrpp botp gpp vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnp botp gnp vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpn botn gpn vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnn botn gnn vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SELECTION INVERTER
xsi_p selb sel vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsi_n selb sel vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* P SIDE TO VREFP: gpp = nand(sel, p2d)
xa1p gpp sel vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p gpp p2d vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n gpp sel a_p vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n a_p p2d vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P SIDE TO VREFN: gnp = nor(sel, p2db)
xb1p b_p sel vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p gnp p2db b_p vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n gnp sel vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb2n gnp p2db vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* N SIDE TO VREFP: gpn = nand(selb, p2d)
xc1p gpn selb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2p gpn p2d vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1n gpn selb c_n vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n c_n p2d vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N SIDE TO VREFN: gnn = nor(selb, p2db)
xd1p d_p selb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p gnn p2db d_p vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n gnn selb vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd2n gnn p2db vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends flats_dac_unit
