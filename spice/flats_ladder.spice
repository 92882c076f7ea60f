.subckt flats_ladder vrefp vrefn strb ref_m3 ref_m2 ref_m1 tap_0 ref_p1 ref_p2 ref_p3 nbias vdda vssa
+ cu=280f c1=2.1098 c2=1.0753

* STRING
* 14 equal units, so tap j sits j/14 of the reference span from the middle whatever the sheet
* resistance. The dividers draw their plate charge from the taps and so load the span like a
* resistor of about 100 kOhm, which asks for a low string. The string's current also flows through
* the reference pins' source impedance and shortens the DAC's span: 90 uA gave 0.73% of FS of DC
* error at x = -0.5 (tt), and 45 uA gave one wrong decision at ss_cold. 670 Ohm a unit, 64 uA at tt.
xru1 vrefp tap_a3 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru2 tap_a3 tap_a2 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru3 tap_a2 tap_a1 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru4 tap_a1 tap_p3 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru5 tap_p3 tap_p2 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru6 tap_p2 tap_p1 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru7 tap_p1 tap_0 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru8 tap_0 tap_m1 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru9 tap_m1 tap_m2 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru10 tap_m2 tap_m3 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru11 tap_m3 tap_b1 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru12 tap_b1 tap_b2 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru13 tap_b2 tap_b3 vssa sky130_fd_pr__res_high_po w=5.73 l=10
xru14 tap_b3 vrefn vssa sky130_fd_pr__res_high_po w=5.73 l=10

* TAP DECOUPLING
* 1 pF holds a tap while the divider plates are switched onto it
xcp3 tap_p3 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp2 tap_p2 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp1 tap_p1 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc0 tap_0 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcm1 tap_m1 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcm2 tap_m2 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcm3 tap_m3 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* REFERENCE DIVIDERS
* The taps reach the comparators through a copy of the summer's capacitor division, scaled by 2/7
* because a reference node carries two preamplifier gates where the summing node carries seven.
* The gain from taps to comparators is then gs at every MIM and oxide corner. cu, c1 and c2 must
* equal the summer's. The bottom plate sits on tap -j while ref_pj is reset to tap_0, then moves
* to tap +j, so ref_pj - ref_mj = 4 gs (tap_pj - tap_0).
* Each divider is built of the summer's unit square: two units from the bottom plate, and 2/7 of C1
* and C2 to ground (six units and a remainder). The two bottom units are 2% larger (trim) to take
* up the other comparators' kickback onto y, which moves every threshold inwards by about 2%.
* The bottom plate switches are LVT PMOS with the well on their tap, as the fixed-node rule asks
* at ss_cold. The wire is 2/7 of the summing node's. The reset switch is 4.57 um, because 2/7 of
* the summer's 6 um switch gave one wrong decision at ss_cold in quantizer_step.
.param trim = 1.02
.param side0 = {sqrt(cu / 7 / 2e-15) - 0.15}
.param sidea = {sqrt(trim * cu / 7 / 2e-15) - 0.15}
.param sider = {sqrt((2 * (c1 + c2) - 6 - 2 * (trim - 1)) * cu / 7 / 2e-15) - 0.15}

* ref_p1
xca1_p1 bot_p1 ref_p1 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xca2_p1 bot_p1 ref_p1 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xcb1_p1 vssa ref_p1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb2_p1 vssa ref_p1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb3_p1 vssa ref_p1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb4_p1 vssa ref_p1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb5_p1 vssa ref_p1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb6_p1 vssa ref_p1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcbr_p1 vssa ref_p1 sky130_fd_pr__cap_mim_m3_1 w={sider} l={sider}
xst_p1 bot_p1 sel tap_p1 tap_p1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xss_p1 bot_p1 selb tap_m1 tap_m1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt_p1 ref_p1 rstb tap_0 tap_0 sky130_fd_pr__pfet_01v8_lvt w=4.57 l=0.35 ad=1.33 as=1.33 pd=9.72 ps=9.72
cw_ref_p1 ref_p1 vssa 2.9f
cw_bot_p1 bot_p1 vssa 2f

* ref_p2
xca1_p2 bot_p2 ref_p2 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xca2_p2 bot_p2 ref_p2 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xcb1_p2 vssa ref_p2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb2_p2 vssa ref_p2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb3_p2 vssa ref_p2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb4_p2 vssa ref_p2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb5_p2 vssa ref_p2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb6_p2 vssa ref_p2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcbr_p2 vssa ref_p2 sky130_fd_pr__cap_mim_m3_1 w={sider} l={sider}
xst_p2 bot_p2 sel tap_p2 tap_p2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xss_p2 bot_p2 selb tap_m2 tap_m2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt_p2 ref_p2 rstb tap_0 tap_0 sky130_fd_pr__pfet_01v8_lvt w=4.57 l=0.35 ad=1.33 as=1.33 pd=9.72 ps=9.72
cw_ref_p2 ref_p2 vssa 2.9f
cw_bot_p2 bot_p2 vssa 2f

* ref_p3
xca1_p3 bot_p3 ref_p3 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xca2_p3 bot_p3 ref_p3 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xcb1_p3 vssa ref_p3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb2_p3 vssa ref_p3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb3_p3 vssa ref_p3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb4_p3 vssa ref_p3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb5_p3 vssa ref_p3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb6_p3 vssa ref_p3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcbr_p3 vssa ref_p3 sky130_fd_pr__cap_mim_m3_1 w={sider} l={sider}
xst_p3 bot_p3 sel tap_p3 tap_p3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xss_p3 bot_p3 selb tap_m3 tap_m3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt_p3 ref_p3 rstb tap_0 tap_0 sky130_fd_pr__pfet_01v8_lvt w=4.57 l=0.35 ad=1.33 as=1.33 pd=9.72 ps=9.72
cw_ref_p3 ref_p3 vssa 2.9f
cw_bot_p3 bot_p3 vssa 2f

* ref_m1
xca1_m1 bot_m1 ref_m1 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xca2_m1 bot_m1 ref_m1 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xcb1_m1 vssa ref_m1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb2_m1 vssa ref_m1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb3_m1 vssa ref_m1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb4_m1 vssa ref_m1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb5_m1 vssa ref_m1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb6_m1 vssa ref_m1 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcbr_m1 vssa ref_m1 sky130_fd_pr__cap_mim_m3_1 w={sider} l={sider}
xst_m1 bot_m1 sel tap_m1 tap_m1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xss_m1 bot_m1 selb tap_p1 tap_p1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt_m1 ref_m1 rstb tap_0 tap_0 sky130_fd_pr__pfet_01v8_lvt w=4.57 l=0.35 ad=1.33 as=1.33 pd=9.72 ps=9.72
cw_ref_m1 ref_m1 vssa 2.9f
cw_bot_m1 bot_m1 vssa 2f

* ref_m2
xca1_m2 bot_m2 ref_m2 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xca2_m2 bot_m2 ref_m2 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xcb1_m2 vssa ref_m2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb2_m2 vssa ref_m2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb3_m2 vssa ref_m2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb4_m2 vssa ref_m2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb5_m2 vssa ref_m2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb6_m2 vssa ref_m2 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcbr_m2 vssa ref_m2 sky130_fd_pr__cap_mim_m3_1 w={sider} l={sider}
xst_m2 bot_m2 sel tap_m2 tap_m2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xss_m2 bot_m2 selb tap_p2 tap_p2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt_m2 ref_m2 rstb tap_0 tap_0 sky130_fd_pr__pfet_01v8_lvt w=4.57 l=0.35 ad=1.33 as=1.33 pd=9.72 ps=9.72
cw_ref_m2 ref_m2 vssa 2.9f
cw_bot_m2 bot_m2 vssa 2f

* ref_m3
xca1_m3 bot_m3 ref_m3 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xca2_m3 bot_m3 ref_m3 sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
xcb1_m3 vssa ref_m3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb2_m3 vssa ref_m3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb3_m3 vssa ref_m3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb4_m3 vssa ref_m3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb5_m3 vssa ref_m3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcb6_m3 vssa ref_m3 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xcbr_m3 vssa ref_m3 sky130_fd_pr__cap_mim_m3_1 w={sider} l={sider}
xst_m3 bot_m3 sel tap_m3 tap_m3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xss_m3 bot_m3 selb tap_p3 tap_p3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt_m3 ref_m3 rstb tap_0 tap_0 sky130_fd_pr__pfet_01v8_lvt w=4.57 l=0.35 ad=1.33 as=1.33 pd=9.72 ps=9.72
cw_ref_m3 ref_m3 vssa 2.9f
cw_bot_m3 bot_m3 vssa 2f

* RESET PHASE
* The reference nodes are reset from about 2.5 ns after the strobe rises until it falls, well after
* the decision. The bottom plate switches break before they make, and only after the reference
* nodes float, because an overlap shorts tap +j to tap -j.
xrd strb rcd vssa sky130_fd_pr__res_high_po w=0.35 l=20
xcd rcd vssa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xd1p d1b rcd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n d1b rcd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p d2 d1b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n d2 d1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* rx = nand(strb, d2), low during the reset
xa1p rx strb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p rx d2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n rx strb a_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n a_n d2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p rxb rx vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n rxb rx vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* rstb drives the six reset gates, about 60 fF
xb2p rstb rxb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2n rstb rxb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* selb = rstb through two long-channel inverters, low while the bottom plates sit on tap -j
xe1p e1b rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.42 ps=2.42
xe1n e1b rstb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2p selb e1b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2n selb e1b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* s1 = nand(rstb, selb), so sel falls once the reset has ended and selb has risen
xf1p s1 rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2p s1 selb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1n s1 rstb f_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2n f_n selb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p s1b s1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n s1b s1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg2p sel s1b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2n sel s1b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PREAMP BIAS
* about 11 uA set by vrefp and a poly resistor, so the preamp tails do not move with the supply
xrb vrefp nbias vssa sky130_fd_pr__res_high_po w=0.35 l=47
xnb nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends flats_ladder
