.subckt flats_bootstrap vin gate ph phb vdda vssa

* BOOST CAPACITOR
* 500 fF against about 80 fF of switch gates keeps Vgs near 0.85 VDD
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* PRECHARGE WHILE PH IS LOW
* body on the boosted node, which is never below vdda
xpch top gate vdda top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbot bot phb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRANSFER TO THE GATE
xpsw gate ngate top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ngate follows the bottom plate, so the PMOS sees VDD and not vin + VDD
xnon ngate ph bot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pull-up: ph stops it fighting the turn-on, gate stops it in the on phase
xpoff1 mid ph top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoff2 ngate gate mid top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOTTOM PLATE TO THE INPUT
* LVT for 0.5 V overdrive at vin = 1.35 V, ss_cold
xnin bot gate vin vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE DISCHARGE
* cascode limits the drain of the phb device while the gate sits near vin + VDD
xncas gate vdda dis vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndis dis phb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATE
cw_gate gate vssa 4f
cw_top top vssa 2f

.ends flats_bootstrap
