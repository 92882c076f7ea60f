* QUANTIZER THRESHOLDS
.include ../spice/flats_quantizer.spice

* SUPPLY, REFERENCES AND CLOCK
* the clock starts in p2, so the first comparator decides at the fall of p1 near 13.5 ns
vdda vdda 0 {vdd}
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 50
vvrefp vrefp_s 0 1.2
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.6
rvrefn vrefn_s vrefn 10
vclk clk_s 0 dc {vdd} pulse({vdd} 0 0.1n 100p 100p 12.4n 25n)
rclk clk_s clk 50
vrstn rst_n 0 {vdd}
xclock clk rst_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda 0 flats_clockgen

* INPUT
* Each round of the search takes seven cycles, 175 ns. Comparator k decides at the fall of p1 near
* 13.5 + 25 k ns into the round, and its level u is switched in by a window that opens in the middle
* of the p2 before its sample. u is held by a DC source for each comparator, which the control block
* sets between rounds.
vm0 m0 0 dc 0
vw0 w0 0 dc 1 pulse(1 0 21n 0.2n 0.2n 149.8n 175n)
vm1 m1 0 dc 0
vw1 w1 0 pulse(0 1 21n 0.2n 0.2n 24.8n 175n)
vm2 m2 0 dc 0
vw2 w2 0 pulse(0 1 46n 0.2n 0.2n 24.8n 175n)
vm3 m3 0 dc 0
vw3 w3 0 pulse(0 1 71n 0.2n 0.2n 24.8n 175n)
vm4 m4 0 dc 0
vw4 w4 0 pulse(0 1 96n 0.2n 0.2n 24.8n 175n)
vm5 m5 0 dc 0
vw5 w5 0 pulse(0 1 121n 0.2n 0.2n 24.8n 175n)
vm6 m6 0 dc 0
vw6 w6 0 pulse(0 1 146n 0.2n 0.2n 24.8n 175n)
binp inp_s 0 v = 0.9 + (v(m0)*v(w0) + v(m1)*v(w1) + v(m2)*v(w2) + v(m3)*v(w3) + v(m4)*v(w4)
+ + v(m5)*v(w5) + v(m6)*v(w6))/2
binn inn_s 0 v = 0.9 - (v(m0)*v(w0) + v(m1)*v(w1) + v(m2)*v(w2) + v(m3)*v(w3) + v(m4)*v(w4)
+ + v(m5)*v(w5) + v(m6)*v(w6))/2
rinp inp_s inp 300
rinn inn_s inn 300

* INTEGRATOR OUTPUTS AT ZERO
vx1 x1_s 0 0.9
rx1p x1_s x1p 1000
rx1n x1_s x1n 1000
vx2 x2_s 0 0.9
rx2p x2_s x2p 1000
rx2n x2_s x2n 1000

* BOOTSTRAPS
xboot_inp inp g_inp p1 p1b vdda 0 flats_bootstrap
xboot_inn inn g_inn p1 p1b vdda 0 flats_bootstrap
xboot_x1p x1p g_x1p p1 p1b vdda 0 flats_bootstrap
xboot_x1n x1n g_x1n p1 p1b vdda 0 flats_bootstrap
xboot_x2p x2p g_x2p p1 p1b vdda 0 flats_bootstrap
xboot_x2n x2n g_x2n p1 p1b vdda 0 flats_bootstrap

* gates of the DAC units and of the second integrator's sampling switches
cw_dac_inp g_inp 0 40f
cw_dac_inn g_inn 0 40f
cw_int2_x1p g_x1p 0 10f
cw_int2_x1n g_x1n 0 10f

* SUMMER AND QUANTIZER
xsummer inp inn x1p x1n x2p x2n ysp ysn g_inp g_inn g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda 0 flats_summer
xquant ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda 0 flats_quantizer
cl0 t0 0 8f
cl1 t1 0 8f
cl2 t2 0 8f
cl3 t3 0 8f
cl4 t4 0 8f
cl5 t5 0 8f
cl6 t6 0 8f

.save v(vdda) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.options klu

.control
set num_threads=1
* SEARCH
* Every search starts 0.5 LSB either side of the ideal threshold, (2k - 6)/7 of 0.6 V, and halves
* seven times, which leaves the midpoint within 0.67 mV of u of the threshold. The transient stops
* after each round to set the next u and resumes, so it keeps its state and needs no new operating
* point. 0.2 ns is the step of the loop benches.
let lo = (2*vector(7) - 6)/7*0.6 - 0.6/7
let hi = lo + 2*0.6/7
foreach round 0 1 2 3 4 5 6
  let mid = (lo + hi)/2
  foreach level 0 1 2 3 4 5 6
    alter vm$level dc = mid[$level]
  end
  if $round < 6
    let pause = $round*175n + 6*25n + 13.5n + 4.5n
    stop when time = $&pause
  end
  if $round = 0
    tran 1n 1218n 0 0.2n
    let half = v(vdda)[0]/2
  else
    resume
  end
  foreach level 0 1 2 3 4 5 6
    let read = $round*175n + $level*25n + 13.5n + 4n
    meas tran decision_$round$level find v(t$level) at=$&read
    if decision_$round$level > half
      let hi[$level] = mid[$level]
    else
      let lo[$level] = mid[$level]
    end
  end
  delete all
end

foreach level 0 1 2 3 4 5 6
  let level_$level = (lo[$level] + hi[$level])/2
  print level_$level
end
.endc
