DWA logic co-simulated through d_cosim, driven by thermometer codes and a 40 MHz clock

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vddd=1.8
.csparam vddd_level={vddd}

* ROUTED DELAYS AT TT_025C_1V80
.include "$ROOT/spice/flats_dwa_bridges.spice"
.param dwa_logic_delay = {dwa_logic_delay_tt_025C_1v80}
.param dwa_bridge_clock_delay = {dwa_bridge_clock_delay_tt_025C_1v80}
.param dwa_bridge_select_rise = {dwa_bridge_select_rise_tt_025C_1v80}
.param dwa_bridge_select_fall = {dwa_bridge_select_fall_tt_025C_1v80}
.param dwa_bridge_register_rise = {dwa_bridge_register_rise_tt_025C_1v80}
.param dwa_bridge_register_fall = {dwa_bridge_register_fall_tt_025C_1v80}
.param dwa_bridge_reset_rise = {dwa_bridge_reset_rise_tt_025C_1v80}
.param dwa_bridge_reset_fall = {dwa_bridge_reset_fall_tt_025C_1v80}

* SUPPLY AND CLOCK
vvddd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} 12.5n 100p 100p 12.4n 25n)
* RST_N falls after the start so that the model sees an asserting edge
vrst rst_n 0 pwl(0 {vddd} 2n {vddd} 2.1n 0 30n 0 30.1n {vddd})
ven dwa_en 0 {vddd}

* THERMOMETER CODES
* Comparator decisions 1 ns into each cycle, codes 2 2 2 2 2 5 3 7 0 6 2, bubbles 0000101 and
* 0011011, then 4 1 3
vt0 t0 0 pwl(0 {vddd} 201n {vddd} 201.1n 0 226n 0 226.1n {vddd})
vt1 t1 0 pwl(0 {vddd} 201n {vddd} 201.1n 0 226n 0 226.1n {vddd} 276n {vddd} 276.1n 0 301n 0 301.1n {vddd}
+ 351n {vddd} 351.1n 0 376n 0 376.1n {vddd})
vt2 t2 0 pwl(0 0 126n 0 126.1n {vddd} 201n {vddd} 201.1n 0 226n 0 226.1n {vddd} 251n {vddd} 251.1n 0
+ 276n 0 276.1n {vddd} 301n {vddd} 301.1n 0 326n 0 326.1n {vddd} 351n {vddd} 351.1n 0 376n 0 376.1n {vddd})
vt3 t3 0 pwl(0 0 126n 0 126.1n {vddd} 151n {vddd} 151.1n 0 176n 0 176.1n {vddd} 201n {vddd} 201.1n 0
+ 226n 0 226.1n {vddd} 251n {vddd} 251.1n 0 301n 0 301.1n {vddd} 351n {vddd} 351.1n 0)
vt4 t4 0 pwl(0 0 126n 0 126.1n {vddd} 151n {vddd} 151.1n 0 176n 0 176.1n {vddd} 201n {vddd} 201.1n 0
+ 226n 0 226.1n {vddd} 251n {vddd} 251.1n 0 301n 0 301.1n {vddd} 326n {vddd} 326.1n 0)
vt5 t5 0 pwl(0 0 176n 0 176.1n {vddd} 201n {vddd} 201.1n 0 226n 0 226.1n {vddd} 251n {vddd} 251.1n 0)
vt6 t6 0 pwl(0 0 176n 0 176.1n {vddd} 201n {vddd} 201.1n 0)

* BRIDGES INTO THE LOGIC
* Comparator codes enter with no bridge delay, because the latch delay belongs to the transistors
* upstream. CLK carries what the routed clk to sel needs beyond t to sel, which d_cosim adds to
* every output. RST_N and DWA_EN pass through synchronisers in the logic, so their bridges add none
* (1 ps).
abridge_t [t6 t5 t4 t3 t2 t1 t0] [t6_d t5_d t4_d t3_d t2_d t1_d t0_d] bridge_code
abridge_clk [clk] [clk_d] bridge_clock
abridge_async [dwa_en rst_n] [dwa_en_d rst_n_d] bridge_code
.model bridge_code adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
.model bridge_clock adc_bridge(in_low={vddd/2} in_high={vddd/2}
+ rise_delay={dwa_bridge_clock_delay} fall_delay={dwa_bridge_clock_delay})

* DWA LOGIC
* din = {dwa_en, rst_n, clk, t[6:0]} and dout = {rst_sync_n, d[2:0], sel[6:0]}, first node the MSB.
adwa [dwa_en_d rst_n_d clk_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [rst_sync_n_d d2_d d1_d d0_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] dwa_logic
.model dwa_logic d_cosim simulation="$ROOT/build/dwa/flats_dwa_cosim.so" delay={dwa_logic_delay}

* BRIDGES BACK TO ANALOG
asel_out [sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] [sel6 sel5 sel4 sel3 sel2 sel1 sel0] bridge_select
ad_out [d2_d d1_d d0_d] [d2 d1 d0] bridge_register
arst_out [rst_sync_n_d] [rst_sync_n] bridge_reset
.model bridge_select dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise={dwa_bridge_select_rise} t_fall={dwa_bridge_select_fall})
.model bridge_register dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise={dwa_bridge_register_rise} t_fall={dwa_bridge_register_fall})
.model bridge_reset dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise={dwa_bridge_reset_rise} t_fall={dwa_bridge_reset_fall})

* LOAD
* Each output drives a minimum inverter of the kit's devices.
.subckt load_inverter in vddd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp out in vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xl0 sel0 vddd load_inverter
xl1 sel1 vddd load_inverter
xl2 sel2 vddd load_inverter
xl3 sel3 vddd load_inverter
xl4 sel4 vddd load_inverter
xl5 sel5 vddd load_inverter
xl6 sel6 vddd load_inverter
xl7 d0 vddd load_inverter
xl8 d1 vddd load_inverter
xl9 d2 vddd load_inverter
xl10 rst_sync_n vddd load_inverter

.control
set num_threads=1
save sel0 sel1 sel2 sel3 sel4 sel5 sel6 d0 d1 d2 rst_sync_n clk t2
tran 20p 400n
linearize

* CHECKS
* sel, d and rst_sync_n at 8 ns into each cycle, worked from the DWA rules: RST_N released at
* 30 ns, rst_sync_n high from the edge at 62.5 ns, first pointer move at the edge at 137.5 ns. Verilator starts every flop at 0, so before the first edge
* the pointer is all-zero and sel is 0 in cycle 0 until the repair loads position 0. The control
* language reads > as a redirection, hence gt.
compose expected_sel values 0 3 3 3 3 31 97 127 0 126 3 20 51 30 32 67
compose expected_d values 0 0 0 0 2 2 5 3 7 0 6 2 2 4 4 1
compose expected_release values 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1
let half = vddd_level / 2
let mismatches = 0
let cycle = 0
while cycle < 16
  let sample = (cycle * 25n + 8n) / 20p
  let sel_word = 0
  let bit = 0
  while bit < 7
    let level = v(sel$&bit)[$&sample]
    if level gt half
      let sel_word = sel_word + 2^bit
    end
    let bit = bit + 1
  end
  let d_word = (d0[$&sample] gt half) + 2 * (d1[$&sample] gt half) + 4 * (d2[$&sample] gt half)
  let release = rst_sync_n[$&sample] gt half
  if sel_word ne expected_sel[cycle] or d_word ne expected_d[cycle] or release ne expected_release[cycle]
    let mismatches = mismatches + 1
  end
  echo cycle $&cycle sel $&sel_word d $&d_word rst_sync_n $&release
  let cycle = cycle + 1
end
echo "cosim_mismatches = $&mismatches"

* DELAYS SEEN AT THE OUTPUTS
* t2 rises at 126 ns (sel2 follows), CLK rises at 137.5 ns (d0 follows) and at 62.5 ns (rst_sync_n
* follows), all to half supply
meas tran sel_delay trig v(t2) val=$&half rise=1 targ v(sel2) val=$&half rise=1
meas tran d_delay trig v(clk) val=$&half td=130n rise=1 targ v(d0) val=$&half td=130n rise=1
meas tran rst_sync_delay trig v(clk) val=$&half td=60n rise=1 targ v(rst_sync_n) val=$&half td=60n rise=1
let sel_delay_ns = sel_delay * 1e9
let d_delay_ns = d_delay * 1e9
let rst_sync_delay_ns = rst_sync_delay * 1e9
echo "sel_delay_ns = $&sel_delay_ns"
echo "d_delay_ns = $&d_delay_ns"
echo "rst_sync_delay_ns = $&rst_sync_delay_ns"
.endc

.end
