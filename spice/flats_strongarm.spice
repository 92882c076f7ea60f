.subckt flats_strongarm inp inn refp refn strb nbias cascode outp outn vdda vssa

* PREAMP
* The summing node floats while the latch fires, so it sees only this continuous pair, whose gate load does
* not change at the strobe. Each pair has its own tail so that a common-mode step between y and the references
* leaves both transconductances equal.
xtails ts nbias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailr tr nbias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 24 um2 a device sets most of the offset. Its gate is half of the summing node load, which the
* ladder's reference dividers copy, so the thresholds still follow gs. A 2 um channel doubles the
* area at the old width, so the gate-drain overlap, which carries the other comparators' kickback
* onto y, does not grow.
xinp cl inp ts vssa sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
xinn cr inn ts vssa sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
* reference pair crossed and equal to the signal pair, so both have the same gm at any inversion level
xrefn cl refn tr vssa sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
xrefp cr refp tr vssa sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
* The cascode keeps the Miller capacitance of the gain off the summing node. Its gate sits on vrefp, which
* draws no current here.
xcasl pl cascode cl vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
xcasr pr cascode cr vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
* 70 um loads give a gain of about 5, which keeps the latch's offset small at the input while the
* output still settles within p1
xrlp vdda pl vssa sky130_fd_pr__res_high_po w=0.35 l=70
xrlr vdda pr vssa sky130_fd_pr__res_high_po w=0.35 l=70

* LATCH INPUT
* crossed, because the preamp inverts
xtail tail strb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlip dl pr tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlin dr pl tail vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCH
* LVT devices, because regular ones sat in weak inversion at the metastable point at ss, 1.62 V and
* -40 C (their thresholds add up to about 1.8 V) and regenerated with a time constant near 1.3 ns.
* The NMOS area keeps the Vt sigma of the regular 3/0.3 pair. A 6 um PMOS pair held the nodes higher
* while they regenerated and slowed the decision at ff_hot by 0.13 ns for about the same offset.
xln ol or dl vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn or ol dr vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp ol or vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp or ol vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RESET
xrsol ol strb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsor or strb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsdl dl strb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsdr dr strb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING INVERTERS
* a latch input loads ol and or by its state, which gave several mV of offset, so an equal inverter
* sits on each node
xil_p sl ol vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xil_n sl ol vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xir_p sr or vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xir_n sr or vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* NOR pair, set by sl high (inputs above the reference), held while both are low in reset
* sized for the 1.0 ns decision at ss_cold, where the stacked PMOS rise is the slow edge
xsp1 sp1 sl vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp2 qb q sp1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn1 qb sl vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 rp1 sr vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp2 q qb rp1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn1 q sr vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn2 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
xbp outp qb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn outp qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpb outn q vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnb outn q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATE
cw_pl pl vssa 2f
cw_pr pr vssa 2f
cw_ol ol vssa 1f
cw_or or vssa 1f
cw_q q vssa 1f
cw_sl sl vssa 0.5f
cw_sr sr vssa 0.5f
cw_qb qb vssa 1f

.ends flats_strongarm
