* FLATS start-up from a supply ramp and from a reset mid-run
.include spice/flats_dac.spice
.include spice/flats_int1.spice
.include spice/flats_int2.spice
.include spice/flats_quantizer.spice
.include spice/flats_modulator.spice
.include benches/modulator_fixture.spice

* SUPPLIES
* both ramp from 0 over 100 ns with the clock already running
vvdda vdda_s 0 pwl(0 0 100n {vdd})
vvddd vddd_s 0 pwl(0 0 100n {vddd})

* INPUT
vinp inp_s 0 0.75
vinn inn_s 0 1.05

* RESET
* held low through the ramp, then a 3-cycle reset from cycle 30 to 33
vrst_n rst_n_s 0 pwl(0 0 100n 0 100.1n {vddd} 756n {vddd} 756.1n 0 831n 0 831.1n {vddd})

* KLU for the transient only, because it breaks .noise
.options klu

.control
set num_threads=1
save v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(vcm) v(d0) v(d1) v(d2) v(level_vdd) v(level_vddd) v(xmod.p2d)
+ v(xmod.sel0) v(xmod.sel1) v(xmod.sel2) v(xmod.sel3) v(xmod.sel4) v(xmod.sel5) v(xmod.sel6)
* a latch must never change state inside one time step, so the step is capped
tran 1n 1432n 0 0.2n

* OUTPUT COMMON MODES ONCE A CYCLE
let cm1v = (v(xmod.x1p) + v(xmod.x1n))/2 - v(vcm)
let cm2v = (v(xmod.x2p) + v(xmod.x2n))/2 - v(vcm)
* cycles counted from the start of the ramp, and from the release of the mid-run reset
let window = 0.05
let last_ramp = 0
let cycle = 1
while cycle <= 29
  let t_sample = 1.3n + cycle*25n
  meas tran cm1 find cm1v at=$&t_sample
  meas tran cm2 find cm2v at=$&t_sample
  if abs(cm1) > window
    let last_ramp = cycle
  end
  if abs(cm2) > window
    let last_ramp = cycle
  end
  let cycle = cycle + 1
end
let last_reset = 0
let cycle = 1
while cycle <= 23
  let t_sample = 1.3n + (33 + cycle)*25n
  meas tran cm1 find cm1v at=$&t_sample
  meas tran cm2 find cm2v at=$&t_sample
  if abs(cm1) > window
    let last_reset = cycle
  end
  if abs(cm2) > window
    let last_reset = cycle
  end
  let cycle = cycle + 1
end
let ramp_cycles = last_ramp
let reset_cycles = last_reset
let cycles = ramp_cycles
if reset_cycles > ramp_cycles
  let cycles = reset_cycles
end
print ramp_cycles reset_cycles cycles

* D AGAINST THE DAC
* from the release of the first reset, less the mid-run reset and the synchroniser's cycles after it
let first_cycle = 8
let last_cycle = 55
let skip_first = 30
let skip_last = 36
source benches/d_against_dac.sp

* WAVES FOR THE BENCH SCRIPT
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xmod.p2d) v(xmod.sel0) v(xmod.sel1) v(xmod.sel2) v(xmod.sel3) v(xmod.sel4) v(xmod.sel5)
+ v(xmod.sel6) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(d0) v(d1) v(d2) v(level_vdd) v(level_vddd)
.endc
.end
