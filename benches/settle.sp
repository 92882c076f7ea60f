first integrator settling: 0.6 V differential step from p2d, with int2, the summer and the quantizer attached
.include ../spice/flats_ota.spice
.include ../spice/flats_cmfb.spice
.include ../spice/flats_bias.spice
.include ../spice/flats_dac.spice
.include ../spice/flats_bootstrap.spice
.include ../spice/flats_clockgen.spice
.include ../spice/flats_int1.spice
.include ../spice/flats_int2.spice
.include ../spice/flats_summer.spice
.include ../spice/flats_quantizer.spice
.include ../spice/flats_ladder.spice
.include ../spice/flats_strongarm.spice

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
* clk rises at every 25 ns, so p1 falls about 0.7 ns later; the reset ends in the p1 before step a
* clk stays high 60 ns longer in step b's cycle, so p2 holds and x1 reaches its settled value
vclk clk_s 0 pwl(
+ 0n 0 0.1n {vdd} 12.5n {vdd} 12.6n 0
+ 25n 0 25.1n {vdd} 37.5n {vdd} 37.6n 0
+ 50n 0 50.1n {vdd} 62.5n {vdd} 62.6n 0
+ 75n 0 75.1n {vdd} 87.5n {vdd} 87.6n 0
+ 100n 0 100.1n {vdd} 112.5n {vdd} 112.6n 0
+ 125n 0 125.1n {vdd} 137.5n {vdd} 137.6n 0
+ 150n 0 150.1n {vdd} 162.5n {vdd} 162.6n 0
+ 175n 0 175.1n {vdd} 187.5n {vdd} 187.6n 0
+ 200n 0 200.1n {vdd} 272.5n {vdd} 272.6n 0)
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 162n 0 162.1n {vdd})
rrstn rstn_s rst_n 50

* INPUT
* step a (sel all high, input +0.3 V) takes x1 to -0.3 V, step b (sel all low, input 0) to +0.3 V
vinp inp_s 0 pwl(0 1.05 193n 1.05 193.2n 0.9)
vinn inn_s 0 pwl(0 0.75 193n 0.75 193.2n 0.9)
rinp inp_s inp 100
rinn inn_s inn 100
vsel sel_s 0 pwl(0 {vddd} 193n {vddd} 193.1n 0)
rsel0 sel_s sel0 100
rsel1 sel_s sel1 100
rsel2 sel_s sel2 100
rsel3 sel_s sel3 100
rsel4 sel_s sel4 100
rsel5 sel_s sel5 100
rsel6 sel_s sel6 100

* BLOCKS
xck clk rst_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda vssa flats_clockgen
xbias ibias vbp1 vbp2 vbc vdda vssa flats_bias
xbsip inp g_inp p1 p1b vdda vssa flats_bootstrap
xbsin inn g_inn p1 p1b vdda vssa flats_bootstrap
xbsx1p x1p g_x1p p1 p1b vdda vssa flats_bootstrap
xbsx1n x1n g_x1n p1 p1b vdda vssa flats_bootstrap
xbsx2p x2p g_x2p p1 p1b vdda vssa flats_bootstrap
xbsx2n x2n g_x2n p1 p1b vdda vssa flats_bootstrap
xint1 inp inn g_inp g_inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n vrefp vrefn vcm vcmi vbp1 vbc
+ p1 p1b p1e p1eb p2 p2b p2d p2db rst rstb vdda vssa vddd vssd flats_int1
xint2 x1p x1n g_x1p g_x1n x2p x2n vcm vcmi vbp2 vbc p1 p1b p1e p1eb p2 p2b rst rstb vdda vssa flats_int2
xsum inp inn x1p x1n x2p x2n ysp ysn g_inp g_inn g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda vssa flats_summer
xq ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda vssa flats_quantizer

* KLU for the transient only, because it breaks .noise
.options klu

.control
save v(x1p) v(x1n) v(p2d) v(p2) v(x2p) v(x2n) v(vdda)
* the settling time reads 0.01 ns longer with 30 ps steps than with 20 ps at tt, and 0.04 ns longer
* with 0.1 ns steps, so the step stays capped at 30 ps
tran 20p 262n 0 30p
let half = v(vdda)[0]/2
meas tran tp2d when v(p2d)=$&half rise=1 from=196n
let tfin = tp2d + 50n
let vd = v(x1p) - v(x1n)
meas tran vstart find vd at=$&tp2d
meas tran vfin find vd at=$&tfin
let band = 0.002*abs(vfin - vstart)
let err = abs(vd - vfin)
meas tran tin when err=$&band fall=last from=$&tp2d to=$&tfin
let t_settle_ns = (tin - tp2d)*1e9
let step_v = vfin - vstart
echo "step_v = $&step_v"
echo "t_settle_ns = $&t_settle_ns"
wrdata settle_wave vd v(p2d)
.endc
.end
