.subckt flats_bootstrap vin gate ph phb vdda vssa

* BOOST CAPACITOR
* 500 fF against about 80 fF of switch gates keeps Vgs near 0.85 VDD
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* PRECHARGE WHILE PH IS LOW
* body on the boosted node, which is never below vdda
xpch top gate vdda top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The bottom plate goes to vssa only on bph, after the gate has fallen and xnin is off. Closed on
* phb, it met the input through xnin and drew up to 150 fC from it at every turn-off.
xnbot bot bph vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRANSFER TO THE GATE
xpsw gate ngate top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ngate follows the bottom plate, so the PMOS sees VDD and not vin + VDD
xnon ngate ph bot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TOP PMOS TURN-OFF
* koff is pulled to vssa on phb, so xpoff2 lifts ngate to top as the discharge begins. Gated by the
* switch gate itself, the pull-up waited for the discharge, and the boost capacitor was dragged down
* with the gate while its bottom plate still sat on the input.
xpoff1 mid ph top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoff2 ngate koff mid top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak, so the pull-down wins at once and the pair regenerates
xkp koff ngate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cascode: koff sits at vin + VDD in the on phase
xkcas koff vdda kdis vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkdis kdis phb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOTTOM PLATE TO THE INPUT
* LVT for 0.5 V overdrive at vin = 1.35 V, ss_cold
xnin bot gate vin vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE DISCHARGE
* on phb undelayed: p2 rises only 0.23 ns after p1 falls at ff_hot
* cascode limits the drain of the phb device while the gate sits near vin + VDD
xncas gate vdda dis vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndis dis phb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOTTOM-PLATE PHASE
* bph = nor(ph, ph delayed): rises 0.8 to 1.7 ns after the gate is below vin + 0.1 V and falls with ph
* long channels set the delay
xd1p d1 phb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n d1 phb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p d2 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n d2 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p d3 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n d3 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1p bm ph vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p bph d3 bm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n bph ph vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n bph d3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATE
cw_gate gate vssa 4f
cw_top top vssa 2f

.ends flats_bootstrap
