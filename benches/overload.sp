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
* A -2 dBFS tone of 41 cycles a period (975.6 kHz) until cycle 51, xov for 50 cycles, then 0 for the
* 32 cycles that the recovery is judged over. Each change lands in p2, 8 ns after the clock rises, with
* 1 ns edges.
vtone_on tone_on 0 pwl(0 1 1282.5n 1 1283.5n 0)
vover_on over_on 0 pwl(0 0 1282.5n 0 1283.5n 1 2532.5n 1 2533.5n 0)
vlevel_xov level_xov 0 {xov}
binp inp_s 0 v = 0.9 + 0.3*(0.794328*sin(2*pi*40e6/41*time)*v(tone_on) + v(level_xov)*v(over_on))
binn inn_s 0 v = 0.9 - 0.3*(0.794328*sin(2*pi*40e6/41*time)*v(tone_on) + v(level_xov)*v(over_on))

* RESET
vrst_n rst_n_s 0 pwl(0 0 10n 0 10.1n {vddd})

* KLU for the transient only, because it breaks .noise
.options klu

.control
set num_threads=1
save v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(d0) v(d1) v(d2) v(level_vdd) v(level_vddd) v(xmod.p2d)
+ v(xmod.sel0) v(xmod.sel1) v(xmod.sel2) v(xmod.sel3) v(xmod.sel4) v(xmod.sel5) v(xmod.sel6)
* a latch must never change state inside one time step, so the step is capped
tran 1n 3340n 0 0.2n

* D AGAINST THE DAC
let first_cycle = 4
let last_cycle = 131
let skip_first = 0
let skip_last = 0
source benches/d_against_dac.sp

* WAVES FOR THE BENCH SCRIPT
* the windows and the recovery are counted from the states once a cycle by benches/overload.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xmod.p2d) v(xmod.sel0) v(xmod.sel1) v(xmod.sel2) v(xmod.sel3) v(xmod.sel4) v(xmod.sel5)
+ v(xmod.sel6) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(d0) v(d1) v(d2) v(level_vdd) v(level_vddd)
.endc
.end
