* quantizer step: y at each threshold +-2 mV at the summing node, real summer, clock and bootstraps
.include spice/flats_quantizer.spice

.param gs=0.125 c1=1.9 c2=0.9025

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 50
vvrefp vrefp_s 0 1.2
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.6
rvrefn vrefn_s vrefn 10

* CLOCK
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_s clk 50
vrstn rst_n 0 {vdd}
xclock clk rst_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda 0 flats_clockgen

* STIMULUS
* differential values, changed in the middle of p2 while the summer is off its inputs
vu ud 0 pwl(0 0.085714 33.8n 0.085714 34.0n -0.750000 58.8n -0.750000 59.0n -0.855486 83.8n -0.855486 84.0n 0.750000 108.8n 0.750000 109.0n -0.173086 133.8n -0.173086 134.0n -0.750000 158.8n -0.750000 159.0n -0.539657 183.8n -0.539657 184.0n 0.750000 208.8n 0.750000 209.0n -0.146057 233.8n -0.146057 234.0n -0.750000 258.8n -0.750000 259.0n -0.512629 283.8n -0.512629 284.0n 0.750000 308.8n 0.750000 309.0n 0.169771 333.8n 0.169771 334.0n -0.750000 358.8n -0.750000 359.0n -0.196800 383.8n -0.196800 384.0n 0.750000 408.8n 0.750000 409.0n 0.196800 433.8n 0.196800 434.0n -0.750000 458.8n -0.750000 459.0n -0.169771 483.8n -0.169771 484.0n 0.750000 508.8n 0.750000 509.0n 0.512629 533.8n 0.512629 534.0n -0.750000 558.8n -0.750000 559.0n 0.146057 583.8n 0.146057 584.0n 0.750000 608.8n 0.750000 609.0n 0.539657 633.8n 0.539657 634.0n -0.750000 658.8n -0.750000 659.0n 0.173086 683.8n 0.173086 684.0n 0.750000 708.8n 0.750000 709.0n 0.855486)
vx1 x1d 0 pwl(0 0.000000 33.8n 0.000000 34.0n 0.000000 58.8n 0.000000 59.0n 0.150000 83.8n 0.150000 84.0n 0.000000 108.8n 0.000000 109.0n -0.150000 133.8n -0.150000 134.0n 0.000000 158.8n 0.000000 159.0n 0.150000 183.8n 0.150000 184.0n 0.000000 208.8n 0.000000 209.0n -0.150000 233.8n -0.150000 234.0n 0.000000 258.8n 0.000000 259.0n 0.150000 283.8n 0.150000 284.0n 0.000000 308.8n 0.000000 309.0n -0.150000 333.8n -0.150000 334.0n 0.000000 358.8n 0.000000 359.0n 0.150000 383.8n 0.150000 384.0n 0.000000 408.8n 0.000000 409.0n -0.150000 433.8n -0.150000 434.0n 0.000000 458.8n 0.000000 459.0n 0.150000 483.8n 0.150000 484.0n 0.000000 508.8n 0.000000 509.0n -0.150000 533.8n -0.150000 534.0n 0.000000 558.8n 0.000000 559.0n 0.150000 583.8n 0.150000 584.0n 0.000000 608.8n 0.000000 609.0n -0.150000 633.8n -0.150000 634.0n 0.000000 658.8n 0.000000 659.0n 0.150000 683.8n 0.150000 684.0n 0.000000 708.8n 0.000000 709.0n -0.150000)
vx2 x2d 0 pwl(0 0.000000 33.8n 0.000000 34.0n 0.000000 58.8n 0.000000 59.0n 0.080000 83.8n 0.080000 84.0n 0.000000 108.8n 0.000000 109.0n -0.080000 133.8n -0.080000 134.0n 0.000000 158.8n 0.000000 159.0n -0.080000 183.8n -0.080000 184.0n 0.000000 208.8n 0.000000 209.0n 0.080000 233.8n 0.080000 234.0n 0.000000 258.8n 0.000000 259.0n 0.080000 283.8n 0.080000 284.0n 0.000000 308.8n 0.000000 309.0n -0.080000 333.8n -0.080000 334.0n 0.000000 358.8n 0.000000 359.0n -0.080000 383.8n -0.080000 384.0n 0.000000 408.8n 0.000000 409.0n 0.080000 433.8n 0.080000 434.0n 0.000000 458.8n 0.000000 459.0n 0.080000 483.8n 0.080000 484.0n 0.000000 508.8n 0.000000 509.0n -0.080000 533.8n -0.080000 534.0n 0.000000 558.8n 0.000000 559.0n -0.080000 583.8n -0.080000 584.0n 0.000000 608.8n 0.000000 609.0n 0.080000 633.8n 0.080000 634.0n 0.000000 658.8n 0.000000 659.0n 0.080000 683.8n 0.080000 684.0n 0.000000 708.8n 0.000000 709.0n -0.080000)
einp inp_s 0 vol='0.9 + v(ud)/2'
einn inn_s 0 vol='0.9 - v(ud)/2'
rinp inp_s inp 300
rinn inn_s inn 300
ex1p x1p_s 0 vol='0.9 + v(x1d)/2'
ex1n x1n_s 0 vol='0.9 - v(x1d)/2'
rx1p x1p_s x1p 1000
rx1n x1n_s x1n 1000
ex2p x2p_s 0 vol='0.9 + v(x2d)/2'
ex2n x2n_s 0 vol='0.9 - v(x2d)/2'
rx2p x2p_s x2p 1000
rx2n x2n_s x2n 1000

* BOOTSTRAPPED GATES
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

* DEVICE UNDER TEST
xsummer inp inn x1p x1n x2p x2n ysp ysn g_inp g_inn g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda 0 flats_summer
xquant ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda 0 flats_quantizer gs={gs}
* logic inputs behind the ADC bridges and wire
cl0 t0 0 8f
cl1 t1 0 8f
cl2 t2 0 8f
cl3 t3 0 8f
cl4 t4 0 8f
cl5 t5 0 8f
cl6 t6 0 8f

.tran 50p 765n
.save v(vdda) v(p1) v(strb) v(ysp) v(ysn) v(xquant.tap_p3) v(xquant.tap_m3) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)

.control
set num_threads=1
run
let half = v(vdda)[0] / 2
let ydiffv = v(ysp) - v(ysn)
let tapd = v(xquant.tap_p3) - v(xquant.tap_m3)
let kick = 0
let droop = 0
compose ytarget values (0.085714) (-0.750000) (-0.498286) (0.750000) (-0.530286) (-0.750000) (-0.326857) (0.750000) (-0.358857) (-0.750000) (-0.155429) (0.750000) (-0.187429) (-0.750000) (0.016000) (0.750000) (-0.016000) (-0.750000) (0.187429) (0.750000) (0.155429) (-0.750000) (0.358857) (0.750000) (0.326857) (-0.750000) (0.530286) (0.750000) (0.498286)
compose kunder values (-1) (-1) (0) (-1) (0) (-1) (1) (-1) (1) (-1) (2) (-1) (2) (-1) (3) (-1) (3) (-1) (4) (-1) (4) (-1) (5) (-1) (5) (-1) (6) (-1) (6)
compose thr values (-0.514286) (-0.342857) (-0.171429) (0.000000) (0.171429) (0.342857) (0.514286)
let wrong = 0
let dmax = 0
let gsum = 0
let gcount = 0
let n = 0
repeat 29
  let nfall = n + 2
  meas tran tfall when v(p1)=$&half fall=$&nfall
  let tsample = tfall + 12n
  let ybefore = tfall - 0.05n
  meas tran ydiff find ydiffv at=$&ybefore
  if abs(ytarget[n]) > 0.7
    let gsum = gsum + ydiff / ytarget[n]
    let gcount = gcount + 1
  end
  let yv = ytarget[n]
  echo cycle $&n y $&yv ysum $&ydiff
  let tend = tfall + 1n
  meas tran ydmax max ydiffv from=$&tfall to=$&tend
  meas tran ydmin min ydiffv from=$&tfall to=$&tend
  if abs(ydmax - ydiff) > droop
    let droop = abs(ydmax - ydiff)
  end
  if abs(ydmin - ydiff) > droop
    let droop = abs(ydmin - ydiff)
  end
  meas tran tapbefore find tapd at=$&ybefore
  meas tran tapmax max tapd from=$&tfall to=$&tend
  meas tran tapmin min tapd from=$&tfall to=$&tend
  if abs(tapmax - tapbefore) > kick
    let kick = abs(tapmax - tapbefore)
  end
  if abs(tapmin - tapbefore) > kick
    let kick = abs(tapmin - tapbefore)
  end
  let k = 0
  repeat 7
    let expect = 0
    if ytarget[n] > thr[k]
      let expect = 1
    end
    let col = k
    foreach name t0 t1 t2 t3 t4 t5 t6
      if col = 0
        meas tran level find v($name) at=$&tsample
      end
      let col = col - 1
    end
    let got = 0
    if level > half
      let got = 1
    end
    if got ne expect
      let wrong = wrong + 1
      echo wrong decision: cycle $&n comparator $&k
    end
    if kunder[n] = k
      let tdecide = 1
      let tstart = tfall - 1n
      let col = k
      foreach name t0 t1 t2 t3 t4 t5 t6
        if col = 0
          meas tran tdecide trig v(strb) val=$&half rise=1 td=$&tstart targ v($name) val=$&half cross=1 td=$&tstart
        end
        let col = col - 1
      end
      if tdecide > dmax
        let dmax = tdecide
      end
    end
    let k = k + 1
  end
  let n = n + 1
end
let wrong_decisions = wrong
let decision_ns_max = dmax * 1e9
let gs_static = gsum / gcount
let tap_kick_mv = kick * 1e3
let y_droop_mv = droop * 1e3
print wrong_decisions decision_ns_max gs_static tap_kick_mv y_droop_mv
.endc
.end
