* FLATS overload recovery, whole modulator
.include spice/flats_dac.spice
.include spice/flats_int1.spice
.include spice/flats_int2.spice
.include spice/flats_quantizer.spice
.include spice/flats_modulator.spice
.include benches/modulator_fixture.spice

* SUPPLIES
vvdda vdda_s 0 {vdd}
vvddd vddd_s 0 {vddd}

* INPUT
* xov for 50 cycles, then 0; the step lands in p2, 1 ns edges
vinp inp_s 0 pwl(0 {0.9 + 0.3*xov} 1256n {0.9 + 0.3*xov} 1257n 0.9)
vinn inn_s 0 pwl(0 {0.9 - 0.3*xov} 1256n {0.9 - 0.3*xov} 1257n 0.9)

* RESET
vrst_n rst_n_s 0 pwl(0 0 10n 0 10.1n {vddd})

.control
set num_threads=1
save v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
tran 1n 2405n

* INTEGRATOR STATES ONCE A CYCLE
* sampled 0.3 ns after the clock rises, while both integrators hold their last p2 result
let limit = 0.477
let x1v = v(xmod.x1p) - v(xmod.x1n)
let x2v = v(xmod.x2p) - v(xmod.x2n)
let last_out = 0
let cycle = 1
while cycle <= 46
  let t_sample = 1.3n + (50 + cycle)*25n
  meas tran x1d find x1v at=$&t_sample
  meas tran x2d find x2v at=$&t_sample
  if abs(x1d) > limit
    let last_out = cycle
  end
  if abs(x2d) > limit
    let last_out = cycle
  end
  let cycle = cycle + 1
end
let recovery_cycles = last_out
print recovery_cycles
.endc
.end
