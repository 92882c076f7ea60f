.include "$ROOT/spice/flats_dwa_bridges.spice"

.subckt flats_modulator inp inn vrefp vrefn vcm vcmi ibias clk rst_n dwa_en d0 d1 d2 vdda vssa vddd vssd

* BIAS
xbias ibias vbp1 vbp2 vbc vdda vssa flats_bias

* CLOCKS
xclk clk rst_sync_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda vssa flats_clockgen

* BOOTSTRAPPED GATES
* one circuit for each source node, all tracking in p1
xbsip inp g_inp p1 p1b vdda vssa flats_bootstrap
xbsin inn g_inn p1 p1b vdda vssa flats_bootstrap
xbs1p x1p g_x1p p1 p1b vdda vssa flats_bootstrap
xbs1n x1n g_x1n p1 p1b vdda vssa flats_bootstrap
xbs2p x2p g_x2p p1 p1b vdda vssa flats_bootstrap
xbs2n x2n g_x2n p1 p1b vdda vssa flats_bootstrap

* INTEGRATORS
xint1 inp inn g_inp g_inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n vrefp vrefn vcm vcmi vbp1 vbc
+ p1 p1b p1e p1eb p2 p2b p2d p2db rst rstb vdda vssa vddd vssd flats_int1
xint2 x1p x1n g_x1p g_x1n x2p x2n vcm vcmi vbp2 vbc p1 p1b p1e p1eb p2 p2b rst rstb vdda vssa flats_int2

* FEEDFORWARD SUMMER
xsum inp inn x1p x1n x2p x2n ysp ysn g_inp g_inn g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda vssa flats_summer

* QUANTIZER
xq ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda vssa flats_quantizer

* DWA LOGIC
* Co-simulated through d_cosim: din = {dwa_en, rst_n, clk, t[6:0]}, dout = {rst_sync_n, d[2:0], sel[6:0]},
* MSB first. The delays are the routed flow's at the Liberty corner of the analog corner, which the
* bench sets as the plain parameter names. d_cosim gives every output the worst t to sel, and the clock
* bridge adds the rest of the routed clk to sel, so d and rst_sync_n leave with sel, later than their
* own clk to q. That is harmless, because d is read and the integrators must be released only by the
* fall of p1.
abr_t [t6 t5 t4 t3 t2 t1 t0] [t6_d t5_d t4_d t3_d t2_d t1_d t0_d] dwa_bridge_code
abr_clk [p1] [p1_d] dwa_bridge_clock
abr_async [dwa_en rst_n] [dwa_en_d rst_n_d] dwa_bridge_code
adwa [dwa_en_d rst_n_d p1_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [rst_sync_n_d d2_d d1_d d0_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] dwa_logic
abr_sel [sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] [sel6 sel5 sel4 sel3 sel2 sel1 sel0] dwa_bridge_select
abr_d [d2_d d1_d d0_d] [d2 d1 d0] dwa_bridge_register
abr_rst [rst_sync_n_d] [rst_sync_n] dwa_bridge_reset
.model dwa_bridge_code adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
.model dwa_bridge_clock adc_bridge(in_low={vddd/2} in_high={vddd/2}
+ rise_delay={dwa_bridge_clock_delay} fall_delay={dwa_bridge_clock_delay})
.model dwa_logic d_cosim simulation="$ROOT/build/dwa/flats_dwa_cosim.so" delay={dwa_logic_delay}
.model dwa_bridge_select dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise={dwa_bridge_select_rise} t_fall={dwa_bridge_select_fall})
.model dwa_bridge_register dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise={dwa_bridge_register_rise} t_fall={dwa_bridge_register_fall})
.model dwa_bridge_reset dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise={dwa_bridge_reset_rise} t_fall={dwa_bridge_reset_fall})

* WIRE ESTIMATE
* x1 and x2 reach the summer and the next stage across the core
cw_x1p x1p vssa 10f
cw_x1n x1n vssa 10f
cw_x2p x2p vssa 10f
cw_x2n x2n vssa 10f
cw_inp inp vssa 15f
cw_inn inn vssa 15f

.ends flats_modulator
