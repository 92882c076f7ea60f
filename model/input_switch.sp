* INPUT SWITCH AND KT/C PROBES
.include ../spice/flats_dac.spice

* SUPPLIES AND PHASES
* ph is high for 10 ns of every 16 ns slot from 1 ns, and the input moves to its next level at
* 12 ns into the slot, while ph is low. Slots of 20 ns gave the same Ron within 0.05 Ohm.
vdd vdda 0 {vdd}
vdd2 vddd 0 {vddd}
vin vin0 0 dc 0.45 pwl(0 0.45 12n 0.45 12.5n 0.5625 28n 0.5625 28.5n 0.675 44n 0.675 44.5n 0.7875
+ 60n 0.7875 60.5n 0.9 76n 0.9 76.5n 1.0125 92n 1.0125 92.5n 1.125 108n 1.125 108.5n 1.2375
+ 124n 1.2375 124.5n 1.35)
rin vin0 inp 50
vph ph0 0 pulse(0 {vdd} 1n 100p 100p 10n 16n)
vphb phb0 0 dc {vdd} pulse({vdd} 0 1n 100p 100p 10n 16n)
rph ph0 ph 100
rphb phb0 phb 100
vp2d p2d 0 0
vp2db p2db 0 {vdd}
vrp vrefp 0 1.2
vrn vrefn 0 0.6

* DAC WITH ONE BOOTSTRAP
xbs inp g_inp ph phb vdda 0 flats_bootstrap
xdac inp inn topp topn g_inp g_inn 0 0 0 0 0 0 0 vrefp vrefn p2d p2db vdda 0 vddd 0 flats_dac
vin2 inn 0 0.9
vg2 g_inn 0 0
vtp topp 0 0.3
vtn topn 0 0.3

* TEST CURRENT
* 20 uA into unit 0's p plate from 7 to 10.5 ns of every slot
itest xdac.xu0.botp 0 pulse(0 20u 7n 0.1n 0.1n 3.4n 16n)

* NOISE PROBES
* a poly resistor and an LVT switch, each onto a MIM capacitor, must each give kT/C; the switch's
* gate sits at VDD above VCMI, as int1's top-plate switch does in the tracking phase
vpr pr0 0 dc 0.9 ac 1
xpr pr0 prc 0 sky130_fd_pr__res_high_po w=5.73 l=10
xcpr prc 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vsw sw0 0 dc 0.9 ac 1
vswg swg sw0 {vdd - 0.3}
xsw swc swg sw0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsw swc 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.options klu

.control
set num_threads=1
* RON AT NINE INPUT LEVELS
* the drop across the switch with the test current on, less the drop of the 50 Ohm source, over the
* test current; a 0.1 ns step moves Ron by up to 3%
tran 0.1n 144n 0 0.05n
foreach k 0 1 2 3 4 5 6 7 8
  let before = $k*16n + 6.9n
  let during = $k*16n + 10.4n
  meas tran plate_before_$k find v(xdac.xu0.botp) at=$&before
  meas tran plate_during_$k find v(xdac.xu0.botp) at=$&during
  meas tran input_before_$k find v(inp) at=$&before
  meas tran input_during_$k find v(inp) at=$&during
  let track_r_$k = ((plate_before_$k - plate_during_$k) - (input_before_$k - input_during_$k))/20u
  let track_v_$k = input_before_$k
  print track_r_$k track_v_$k
end

* KT/C PROBES
* KLU breaks .noise
option sparse
noise v(prc) vpr dec 5 1meg 1t
let probe_poly_v = onoise_total
let probe_poly_c = @c.xcpr.c1[capacitance]
print probe_poly_v probe_poly_c
noise v(swc) vsw dec 5 1meg 1t
let probe_switch_v = onoise_total
let probe_switch_c = @c.xcsw.c1[capacitance]
print probe_switch_v probe_switch_c
.endc
