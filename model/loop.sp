* LOOP BENCH OF BOTH INTEGRATORS
.include ../spice/flats_int2.spice
.include ../spice/flats_dac.spice
.include ../spice/flats_quantizer.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
vrefp_s vrefp_s 0 1.2
rrefp vrefp_s vrefp 20
vrefn_s vrefn_s 0 0.6
rrefn vrefn_s vrefn 20
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 50
vcmi_s vcmi_s 0 0.3
rcmi vcmi_s vcmi 50
ibias vdda ibias 20u

* CLOCK AND RESET
* the operating points take the DC value of vclk, which the control block sets for each phase
vclk clk_s 0 dc {vdd} pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_s clk 50
vrstn rstn_s 0 {vdd}
rrstn rstn_s rst_n 50

* INPUT AND DAC SELECTION
* The first integrating phase takes 0 V in with all units high, which moves x1 down by 0.6 V and x2
* up by about 0.3 V. At 18 ns the input steps to -0.3 V with no unit high, so the second brings both
* back near zero, where the amplifiers are measured.
vinp inp_s 0 dc 0.75 pwl(0 0.9 18n 0.9 18.2n 0.75)
vinn inn_s 0 dc 1.05 pwl(0 0.9 18n 0.9 18.2n 1.05)
rinp inp_s inp 100
rinn inn_s inn 100
vsel sel_s 0 dc 0 pwl(0 {vddd} 18n {vddd} 18.1n 0)
rsel0 sel_s sel0 100
rsel1 sel_s sel1 100
rsel2 sel_s sel2 100
rsel3 sel_s sel3 100
rsel4 sel_s sel4 100
rsel5 sel_s sel5 100
rsel6 sel_s sel6 100

* FIRST INTEGRATOR
xck clk rst_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda vssa flats_clockgen
xbias ibias vbp1 vbp2 vbc vdda vssa flats_bias
xbsip inp g_inp p1 p1b vdda vssa flats_bootstrap
xbsin inn g_inn p1 p1b vdda vssa flats_bootstrap
xint1 inp inn g_inp g_inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n vrefp vrefn vcm vcmi vbp1 vbc
+ p1 p1b p1e p1eb p2 p2b p2d p2db rst rstb vdda vssa vddd vssd flats_int1

* SECOND INTEGRATOR, SUMMER AND QUANTIZER
xbsx1p x1p g_x1p p1 p1b vdda vssa flats_bootstrap
xbsx1n x1n g_x1n p1 p1b vdda vssa flats_bootstrap
xbsx2p x2p g_x2p p1 p1b vdda vssa flats_bootstrap
xbsx2n x2n g_x2n p1 p1b vdda vssa flats_bootstrap
xint2 x1p x1n g_x1p g_x1n x2p x2n vcm vcmi vbp2 vbc p1 p1b p1e p1eb p2 p2b rst rstb vdda vssa flats_int2
xsum inp inn x1p x1n x2p x2n ysp ysn g_inp g_inn g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda vssa flats_summer
xq ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda vssa flats_quantizer

* NAMES OF THE FIRST INTEGRATOR'S INNER NODES
* The extracted block names them xdac_xu0_botp, the schematic xdac.xu0.botp. The decks use the
* extracted names, and these resistors join each to the other spelling, which is a node of its own
* that nothing else touches in either netlist.
ra_p0 xint1.xdac.xu0.botp xint1.xdac_xu0_botp 1m noisy=0
ra_p1 xint1.xdac.xu1.botp xint1.xdac_xu1_botp 1m noisy=0
ra_p2 xint1.xdac.xu2.botp xint1.xdac_xu2_botp 1m noisy=0
ra_p3 xint1.xdac.xu3.botp xint1.xdac_xu3_botp 1m noisy=0
ra_p4 xint1.xdac.xu4.botp xint1.xdac_xu4_botp 1m noisy=0
ra_p5 xint1.xdac.xu5.botp xint1.xdac_xu5_botp 1m noisy=0
ra_p6 xint1.xdac.xu6.botp xint1.xdac_xu6_botp 1m noisy=0
ra_n0 xint1.xdac.xu0.botn xint1.xdac_xu0_botn 1m noisy=0
ra_n1 xint1.xdac.xu1.botn xint1.xdac_xu1_botn 1m noisy=0
ra_n2 xint1.xdac.xu2.botn xint1.xdac_xu2_botn 1m noisy=0
ra_n3 xint1.xdac.xu3.botn xint1.xdac_xu3_botn 1m noisy=0
ra_n4 xint1.xdac.xu4.botn xint1.xdac_xu4_botn 1m noisy=0
ra_n5 xint1.xdac.xu5.botn xint1.xdac_xu5_botn 1m noisy=0
ra_n6 xint1.xdac.xu6.botn xint1.xdac_xu6_botn 1m noisy=0
ra_oap xint1.xcmfb.oap xint1.xcmfb_oap 1m noisy=0
ra_oan xint1.xcmfb.oan xint1.xcmfb_oan 1m noisy=0
ra_obp xint1.xcmfb.obp xint1.xcmfb_obp 1m noisy=0
ra_obn xint1.xcmfb.obn xint1.xcmfb_obn 1m noisy=0
ra_tail xint1.xota.tail xint1.xota_tail 1m noisy=0

* PINS
* A pin holds its node at a target through 1 MH, so it fixes the operating point and leaves the node
* free above 100 kHz. hold sets the conductance of h to ground (0 in the transient), and ih is the
* target's current into it. short bridges the inductor, which makes every pinned node an AC ground
* for the capacitances, and the current that leaves the node is then 1000 v(h) less what ih drives.
* The pins on join are on the far side of the switches that join an output in one phase (the next
* stage's sampling plates, the summer's plates, the CMFB's switched capacitors and the bootstrapped
* gates); they stay open while the output capacitances are taken.
.subckt pin node hold short
lp node h 1e6
bs node h i = v(short)*(v(node) - v(h))
* keeps h defined while the pin is idle
rh node h 1e12 noisy=0
bh h 0 i = v(hold)*v(h)
ih 0 h dc 0 ac 0
.ends pin

vhold hold 0 dc 0
vshort short 0 dc 0
vjoin join 0 dc 0

xq_x1p x1p hold short pin
xq_x1n x1n hold short pin
xq_x2p x2p hold short pin
xq_x2n x2n hold short pin
xq_ysp ysp hold short pin
xq_ysn ysn hold short pin
xq_g_inp g_inp hold short pin
xq_g_inn g_inn hold short pin
xq_g_x1p g_x1p hold join pin
xq_g_x1n g_x1n hold join pin
xq_g_x2p g_x2p hold join pin
xq_g_x2n g_x2n hold join pin
xq_inp inp hold short pin
xq_inn inn hold short pin
xq_vrefp vrefp hold short pin
xq_vrefn vrefn hold short pin
xq_vcm vcm hold short pin
xq_vcmi vcmi hold short pin
xq_vbp1 vbp1 hold short pin
xq_vbp2 vbp2 hold short pin
xq_vbc vbc hold short pin
xq_p1 p1 hold short pin
xq_p1b p1b hold short pin
xq_p1e p1e hold short pin
xq_p1eb p1eb hold short pin
xq_p2 p2 hold short pin
xq_p2b p2b hold short pin
xq_p2d p2d hold short pin
xq_p2db p2db hold short pin
xq_strb strb hold short pin
xq_rst rst hold short pin
xq_rstb rstb hold short pin
xq_sump1 xint1.sump hold short pin
xq_sumn1 xint1.sumn hold short pin
xq_topp1 xint1.topp hold short pin
xq_topn1 xint1.topn hold short pin
xq_cmfb1 xint1.vcmfb hold short pin
xq_dp1 xint1.ota_dp hold short pin
xq_dn1 xint1.ota_dn hold short pin
xq_tail1 xint1.xota_tail hold short pin
xq_oap1 xint1.xcmfb_oap hold join pin
xq_oan1 xint1.xcmfb_oan hold join pin
xq_obp1 xint1.xcmfb_obp hold join pin
xq_obn1 xint1.xcmfb_obn hold join pin
xq_bp0 xint1.xdac_xu0_botp hold short pin
xq_bp1 xint1.xdac_xu1_botp hold short pin
xq_bp2 xint1.xdac_xu2_botp hold short pin
xq_bp3 xint1.xdac_xu3_botp hold short pin
xq_bp4 xint1.xdac_xu4_botp hold short pin
xq_bp5 xint1.xdac_xu5_botp hold short pin
xq_bp6 xint1.xdac_xu6_botp hold short pin
xq_bn0 xint1.xdac_xu0_botn hold short pin
xq_bn1 xint1.xdac_xu1_botn hold short pin
xq_bn2 xint1.xdac_xu2_botn hold short pin
xq_bn3 xint1.xdac_xu3_botn hold short pin
xq_bn4 xint1.xdac_xu4_botn hold short pin
xq_bn5 xint1.xdac_xu5_botn hold short pin
xq_bn6 xint1.xdac_xu6_botn hold short pin
xq_sump2 xint2.sump hold short pin
xq_sumn2 xint2.sumn hold short pin
xq_topp2 xint2.topp hold short pin
xq_topn2 xint2.topn hold short pin
xq_botp2 xint2.botp hold join pin
xq_botn2 xint2.botn hold join pin
xq_cmfb2 xint2.vcmfb hold short pin
xq_dp2 xint2.xota.dp hold short pin
xq_dn2 xint2.xota.dn hold short pin
xq_tail2 xint2.xota.xcore.tail hold short pin
xq_oap2 xint2.xcmfb.xcore.oap hold join pin
xq_oan2 xint2.xcmfb.xcore.oan hold join pin
xq_obp2 xint2.xcmfb.xcore.obp hold join pin
xq_obn2 xint2.xcmfb.xcore.obn hold join pin
xq_b1p xsum.b1p hold join pin
xq_b1n xsum.b1n hold join pin
xq_b2p xsum.b2p hold join pin
xq_b2n xsum.b2n hold join pin

* INJECTION
* differential currents into the summing nodes and into the outputs, with the loops closed
ii1p 0 xint1.sump dc 0 ac 0
ii1n 0 xint1.sumn dc 0 ac 0 180
ii2p 0 xint2.sump dc 0 ac 0
ii2n 0 xint2.sumn dc 0 ac 0 180
io1p 0 x1p dc 0 ac 0
io1n 0 x1n dc 0 ac 0 180
io2p 0 x2p dc 0 ac 0
io2n 0 x2n dc 0 ac 0 180

* NOISE OUTPUTS
* trk is the charge that int1's top plates keep when p1e opens, over Cs: mean bottom plate less
* (1 + Cps/Cs) times the top plate, p less n. qint is the charge that int1 keeps at the end of p2,
* over Ci: (vsum - vout) + Cpi/Ci vsum, p less n. vcps and vcpi carry the ratios once they are known.
btrk trk 0 v = (v(xint1.xdac_xu0_botp) + v(xint1.xdac_xu1_botp) + v(xint1.xdac_xu2_botp)
+ + v(xint1.xdac_xu3_botp) + v(xint1.xdac_xu4_botp) + v(xint1.xdac_xu5_botp) + v(xint1.xdac_xu6_botp))/7
+ - (1 + v(cps))*v(xint1.topp)
+ - (v(xint1.xdac_xu0_botn) + v(xint1.xdac_xu1_botn) + v(xint1.xdac_xu2_botn) + v(xint1.xdac_xu3_botn)
+ + v(xint1.xdac_xu4_botn) + v(xint1.xdac_xu5_botn) + v(xint1.xdac_xu6_botn))/7
+ + (1 + v(cps))*v(xint1.topn)
bqint qint 0 v = (v(xint1.sump) - v(x1p)) - (v(xint1.sumn) - v(x1n)) + v(cpi)*(v(xint1.sump) - v(xint1.sumn))
vcps cps 0 dc 0
vcpi cpi 0 dc 0
* the noise analysis names an input source, which drives nothing of the circuit
vnoise nz 0 dc 0 ac 1
rnz nz 0 1k

* INITIAL STATE
* The operating point is in p1 with x1 at +0.3 V. The summer's summing nodes and the bootstrapped
* gates float there, so they start at VCM and about VIN + 0.86 VDD, where gmin alone left them
* anywhere and the operating point often failed. Each vcmfb is tied to vbc, where a settled vcmfb
* sits, through 1 MH, which is open within the transient and carries no current, since vcmfb has
* no DC path. The control block cuts the ties before any other analysis.
.ic v(x1p)=1.05 v(x1n)=0.75 v(x2p)=0.9 v(x2n)=0.9 v(xint1.sump)=0.3 v(xint1.sumn)=0.3
+ v(xint2.sump)=0.3 v(xint2.sumn)=0.3 v(ysp)=0.9 v(ysn)=0.9
+ v(g_inp)=2.3 v(g_inn)=2.6 v(g_x1p)=2.6 v(g_x1n)=2.3 v(g_x2p)=2.45 v(g_x2n)=2.45
rtie1 xint1.vcmfb tie1 1m noisy=0
ltie1 tie1 vbc 1e6
rtie2 xint2.vcmfb tie2 1m noisy=0
ltie2 tie2 vbc 1e6

* Fixed gmin steps fail on the pinned operating points, and ngspice then falls back to a transient
* operating point, in which the pins' 1 MH takes far too long to act. Dynamic steps converge.
.options klu
