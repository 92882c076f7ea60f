.subckt flats_summer inp inn x1p x1n x2p x2n ysp ysn g_inp g_inn g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda vssa
+ a1=0.98654 a2=0.98112 b1=0.93265 b2=0.95983 cu=280f

* COEFFICIENTS
* c1 and c2 place both NTF zeros at the integrator leaks, a1 and a2
* defaults are the tt leaks and gains of the ota_char bench through tools/leak.py (doc/leak_figures.toml)
.param c1 = {(a1 + a2) / b1}
.param c2 = {a2 * a2 / (b1 * b2)}
.param side0 = {sqrt(cu / 7 / 2e-15) - 0.15}
.param side1 = {sqrt((7 * c1 - 14) * cu / 7 / 2e-15) - 0.15}
.param side2 = {sqrt((7 * c2 - 7) * cu / 7 / 2e-15) - 0.15}

* CAPACITORS
* top plates on the summing nodes, the met3 plates switched
* Every capacitor is built of the same unit square, cu/7, with one smaller square for the remainder
* of C1 (14 units) and C2 (7 units), so the ratio 1 : c1 : c2 holds when the MIM edge moves at the
* capacitor corners. Two units make each reference divider of the ladder. C0 = 280 fF keeps the MIM
* at about half of the summing node against the preamplifier gates, which sets the offset in LSB.
xc0p1 bup ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0p2 bup ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0p3 bup ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0p4 bup ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0p5 bup ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0p6 bup ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0p7 bup ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p1 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p2 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p3 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p4 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p5 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p6 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p7 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p8 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p9 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p10 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p11 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p12 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p13 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p14 b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1pr b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}
xc2p1 b2p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2p2 b2p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2p3 b2p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2p4 b2p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2p5 b2p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2p6 b2p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2p7 b2p ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2pr b2p ysp sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}
xc0n1 bun ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0n2 bun ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0n3 bun ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0n4 bun ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0n5 bun ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0n6 bun ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc0n7 bun ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n1 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n2 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n3 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n4 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n5 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n6 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n7 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n8 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n9 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n10 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n11 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n12 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n13 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n14 b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1nr b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}
xc2n1 b2n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2n2 b2n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2n3 b2n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2n4 b2n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2n5 b2n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2n6 b2n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2n7 b2n ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc2nr b2n ysn sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}

* TRACKING SWITCHES
* bootstrapped gates, so the switches open at the fall of p1 and y is held
* Bodies sit on the input in their own deep n-well, so the threshold, and with it the charge that
* a switch releases at turn-off, does not move with the input. The dividers in the ladder see no
* such step, and with the body on vssa C0's plates stepped by 7.5 mV at the strobe at ss_cold.
xsup bup g_inp inp inp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p b1p g_x1p x1p x1p sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p b2p g_x2p x2p x2p sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsun bun g_inn inn inn sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n b1n g_x1n x1n x1n sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n b2n g_x2n x2n x2n sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET TO VCM ON P2D
* LVT PMOS in a well tied to vcm: Vsg = vcm with no body effect passes vcm at ss_cold
* sized to settle the plates to 0.1% of the last y in the 11.5 ns of p2d. Wider ones load p2db,
* which also switches the DAC to VREFN, and slowed int1's settling at ss_cold from 4.3 to 9.0 ns.
* The ladder's dividers copy 2/7 of the top-plate switch.
xrup bup p2db vcm vcm sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr1p b1p p2db vcm vcm sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2p b2p p2db vcm vcm sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrtp ysp p2db vcm vcm sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrun bun p2db vcm vcm sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr1n b1n p2db vcm vcm sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2n b2n p2db vcm vcm sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrtn ysn p2db vcm vcm sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* WIRE ESTIMATE
* met3 plates to substrate at about 5% of each capacitor, summing nodes routed past seven comparators
cw_bup bup vssa {0.05 * cu}
cw_b1p b1p vssa {0.05 * c1 * cu}
cw_b2p b2p vssa {0.05 * c2 * cu}
cw_bun bun vssa {0.05 * cu}
cw_b1n b1n vssa {0.05 * c1 * cu}
cw_b2n b2n vssa {0.05 * c2 * cu}
cw_ysp ysp vssa 10f
cw_ysn ysn vssa 10f

.ends flats_summer
