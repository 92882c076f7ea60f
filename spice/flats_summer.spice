.subckt flats_summer inp inn x1p x1n x2p x2n ysp ysn g_inp g_inn g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda vssa
+ a1=0.9857 a2=0.9812 b1=0.9648 b2=0.9599 cu=105f

* COEFFICIENTS
* c1 and c2 place both NTF zeros at the integrator leaks, a1 and a2
* defaults are the tt leaks and gains of the ota_char bench through tools/leak.py (doc/leak_figures.toml)
.param c1 = {(a1 + a2) / b1}
.param c2 = {a2 * a2 / (b1 * b2)}
.param side0 = {sqrt(cu / 2e-15) - 0.15}
.param side1 = {sqrt(c1 * cu / 2e-15) - 0.15}
.param side2 = {sqrt(c2 * cu / 2e-15) - 0.15}

* CAPACITORS
* top plates on the summing nodes, the met3 plates switched
xc0p bup ysp sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1p b1p ysp sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}
xc2p b2p ysp sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}
xc0n bun ysn sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xc1n b1n ysn sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}
xc2n b2n ysn sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}

* TRACKING SWITCHES
* bootstrapped gates, so the switches open at the fall of p1 and y is held
xsup bup g_inp inp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p b1p g_x1p x1p vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p b2p g_x2p x2p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsun bun g_inn inn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n b1n g_x1n x1n vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n b2n g_x2n x2n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET TO VCM ON P2D
* LVT PMOS in a well tied to vcm: Vsg = vcm with no body effect passes vcm at ss_cold
* sized to settle the plates to 0.1% of the last y in the 11.5 ns of p2d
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
