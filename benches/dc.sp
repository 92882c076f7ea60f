* FLATS DC transfer and analog power, whole modulator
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
* differential 0.6 V * xin about 0.9 V
vinp inp_s 0 {0.9 + 0.3*xin}
vinn inn_s 0 {0.9 - 0.3*xin}
vlevel_xin level_xin 0 {xin}

* RESET
* released in the first cycle; the 16 start-up cycles follow
vrst_n rst_n_s 0 pwl(0 0 10n 0 10.1n {vddd})

* KLU for the transient only, because it breaks .noise
.options klu

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(vddd) v(level_vdd) v(level_vddd)
+ v(xmod.sel0) v(xmod.sel1) v(xmod.sel2) v(xmod.sel3) v(xmod.sel4) v(xmod.sel5) v(xmod.sel6) v(level_xin) v(vdda) v(vrefp) v(vrefn) v(vcm) v(vcmi) v(ibias)
+ i(vvdda) i(vvrefp) i(vvrefn) i(vvcm) i(vvcmi) i(ibias)
+ v(xmod.p2d) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.xint2.sump) v(xmod.xint2.sumn)
* a latch must never change state inside one time step, so the step is capped
tran 1n 3.607u 0 0.2n

* MEAN CODE OVER CYCLES 16 TO 144
* D is registered once a cycle, so the time average over whole cycles is the mean code
let dcode = (v(d0) + 2*v(d1) + 4*v(d2)) / v(vddd)
meas tran mean_code avg dcode from=407n to=3607n
let x_out = (2*mean_code - 7)/7
let xin = v(level_xin)[0]
let err_pct = abs(x_out - xin)*100

* POWER FROM VDDA, THE REFERENCES AND IBIAS
let p_vdda = -v(vdda)*i(vvdda)
let p_refs = -v(vrefp)*i(vvrefp) - v(vrefn)*i(vvrefn) - v(vcm)*i(vvcm) - v(vcmi)*i(vvcmi)
let p_bias = v(ibias)*(20u + (v(level_vdd) - v(ibias))/1meg)
let p_pins = p_vdda + p_refs + p_bias
meas tran power_w avg p_pins from=407n to=3607n
meas tran vdda_w avg p_vdda from=407n to=3607n
let power_mw = power_w*1000
let vdda_mw = vdda_w*1000
print mean_code x_out err_pct power_mw vdda_mw

* D AGAINST THE DAC
* from the fourth cycle, once the DWA logic is out of its synchronised reset
let first_cycle = 4
let last_cycle = 143
let skip_first = 0
let skip_last = 0
source benches/d_against_dac.sp

* WAVES FOR THE BENCH SCRIPT
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xmod.p2d) v(xmod.sel0) v(xmod.sel1) v(xmod.sel2) v(xmod.sel3) v(xmod.sel4) v(xmod.sel5)
+ v(xmod.sel6) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(d0) v(d1) v(d2) v(level_vdd) v(level_vddd)
+ v(xmod.xint2.sump) v(xmod.xint2.sumn) v(vcmi)
.endc
.end
