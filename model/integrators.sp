* AMPLIFIERS, CAPACITANCES, SWITCHES, REFERENCE AND NOISE OF BOTH INTEGRATORS
.include loop.sp

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

* TRANSIENT
* From the operating point in p1, the integrating phases start near 0.7 and 25.7 ns. The tracking
* phase is taken at 23 ns, between them, and the integrating phase at 37 ns, late in the second.
tran 1n 37.5n 0 0.1n

* SLOPES
let vd1 = v(x1p) - v(x1n)
let sd1 = deriv(vd1)
let vd2 = v(x2p) - v(x2n)
let sd2 = deriv(vd2)
meas tran int1_fall min sd1 from=3n to=15n
meas tran int1_rise max sd1 from=28n to=40n
print int1_fall int1_rise

* int2 settles within 2 ns of the rise of p2, whose edge moves both outputs, so its windows open
* 0.3 ns after p2 reaches 90%
let edge = 0.9*v(vdda)[0]
meas tran p2_b when v(p2)=$&edge rise=1
meas tran p2_c when v(p2)=$&edge rise=1 td=25n
let low = p2_b + 0.3n
let high = p2_b + 13n
meas tran int2_rise_b max sd2 from=$&low to=$&high
meas tran int2_fall_b min sd2 from=$&low to=$&high
let low = p2_c + 0.3n
let high = p2_c + 13n
meas tran int2_rise_c max sd2 from=$&low to=$&high
meas tran int2_fall_c min sd2 from=$&low to=$&high
print int2_rise_b int2_fall_b int2_rise_c int2_fall_c

* SETTLED STATES
let vdd = v(vdda)[0]
set vdd = "$&vdd"
linearize
set states = $curplot
let grid_hold = time[23]
let grid_integrate = time[37]
print grid_hold grid_integrate

* REFERENCE AT THE PLATES
* at 37 ns no unit is high, so the n plates sit on vrefp and the p plates on vrefn
let plates_on_vrefp = (v(xint1.xdac_xu0_botn)[37] + v(xint1.xdac_xu1_botn)[37] + v(xint1.xdac_xu2_botn)[37]
+ + v(xint1.xdac_xu3_botn)[37] + v(xint1.xdac_xu4_botn)[37] + v(xint1.xdac_xu5_botn)[37]
+ + v(xint1.xdac_xu6_botn)[37])/7
let plates_on_vrefn = (v(xint1.xdac_xu0_botp)[37] + v(xint1.xdac_xu1_botp)[37] + v(xint1.xdac_xu2_botp)[37]
+ + v(xint1.xdac_xu3_botp)[37] + v(xint1.xdac_xu4_botp)[37] + v(xint1.xdac_xu5_botp)[37]
+ + v(xint1.xdac_xu6_botp)[37])/7
print plates_on_vrefp plates_on_vrefn

* TRACKING PHASE
alter rtie1 = 1e15
alter rtie2 = 1e15
alter vclk dc = 0
set at = 23
.include pin_targets.sp
alter vhold dc = 1000

* CAPACITANCES
* Every pinned node is an AC ground, and 1 kA into a pin sets 1 V on its node. A pair is driven
* differentially, and a capacitance is read as -imag(i)/w from the current i that leaves each node,
* 1000 v(h) less the drive, which is real.
alter vshort dc = 1000
alter vjoin dc = 1000
alter @i.xq_sump1.ih[acmag] = 1000
alter @i.xq_sumn1.ih[acmag] = 1000
alter @i.xq_sumn1.ih[acphase] = 180
alter @i.xq_sump2.ih[acmag] = 1000
alter @i.xq_sumn2.ih[acmag] = 1000
alter @i.xq_sumn2.ih[acphase] = 180
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cap_int1_sum_sum = -imag(1000*v(xq_sump1.h))/w
let cap_int1_sum_top = -imag(1000*v(xq_topp1.h))/w
let cap_int1_sum_out = -imag(1000*v(xq_x1p.h))/w
let cap_int2_sum_sum = -imag(1000*v(xq_sump2.h))/w
let cap_int2_sum_top = -imag(1000*v(xq_topp2.h))/w
let cap_int2_sum_out = -imag(1000*v(xq_x2p.h))/w
print cap_int1_sum_sum cap_int1_sum_top cap_int1_sum_out cap_int2_sum_sum cap_int2_sum_top cap_int2_sum_out
set sum_sum = "$&cap_int1_sum_sum"
set sum_top = "$&cap_int1_sum_top"
set sum_out = "$&cap_int1_sum_out"
alter @i.xq_sump1.ih[acmag] = 0
alter @i.xq_sumn1.ih[acmag] = 0
alter @i.xq_sumn1.ih[acphase] = 0
alter @i.xq_sump2.ih[acmag] = 0
alter @i.xq_sumn2.ih[acmag] = 0
alter @i.xq_sumn2.ih[acphase] = 0

* the top plates' drive also gives each sampling capacitor, from the current into its bottom plate
alter @i.xq_topp1.ih[acmag] = 1000
alter @i.xq_topn1.ih[acmag] = 1000
alter @i.xq_topn1.ih[acphase] = 180
alter @i.xq_topp2.ih[acmag] = 1000
alter @i.xq_topn2.ih[acmag] = 1000
alter @i.xq_topn2.ih[acphase] = 180
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cap_int1_top_top = -imag(1000*v(xq_topp1.h))/w
let cap_int1_top_out = -imag(1000*v(xq_x1p.h))/w
let cap_int2_top_top = -imag(1000*v(xq_topp2.h))/w
let cap_int2_top_out = -imag(1000*v(xq_x2p.h))/w
print cap_int1_top_top cap_int1_top_out cap_int2_top_top cap_int2_top_out
let unit_int1_p0 = imag(1000*v(xq_bp0.h))/w
let unit_int1_p1 = imag(1000*v(xq_bp1.h))/w
let unit_int1_p2 = imag(1000*v(xq_bp2.h))/w
let unit_int1_p3 = imag(1000*v(xq_bp3.h))/w
let unit_int1_p4 = imag(1000*v(xq_bp4.h))/w
let unit_int1_p5 = imag(1000*v(xq_bp5.h))/w
let unit_int1_p6 = imag(1000*v(xq_bp6.h))/w
let unit_int1_n0 = -imag(1000*v(xq_bn0.h))/w
let unit_int1_n1 = -imag(1000*v(xq_bn1.h))/w
let unit_int1_n2 = -imag(1000*v(xq_bn2.h))/w
let unit_int1_n3 = -imag(1000*v(xq_bn3.h))/w
let unit_int1_n4 = -imag(1000*v(xq_bn4.h))/w
let unit_int1_n5 = -imag(1000*v(xq_bn5.h))/w
let unit_int1_n6 = -imag(1000*v(xq_bn6.h))/w
let units_int2_p = imag(1000*v(xq_botp2.h))/w
let units_int2_n = -imag(1000*v(xq_botn2.h))/w
print unit_int1_p0 unit_int1_p1 unit_int1_p2 unit_int1_p3 unit_int1_p4 unit_int1_p5 unit_int1_p6
print unit_int1_n0 unit_int1_n1 unit_int1_n2 unit_int1_n3 unit_int1_n4 unit_int1_n5 unit_int1_n6
print units_int2_p units_int2_n
let cs = (unit_int1_p0 + unit_int1_p1 + unit_int1_p2 + unit_int1_p3 + unit_int1_p4 + unit_int1_p5 + unit_int1_p6
+ + unit_int1_n0 + unit_int1_n1 + unit_int1_n2 + unit_int1_n3 + unit_int1_n4 + unit_int1_n5 + unit_int1_n6)/2
let ci = -($sum_out + cap_int1_top_out)
let cpi_over_ci = ($sum_sum + $sum_top - ci)/ci
let cps_over_cs = (cap_int1_top_top + $sum_top - cs)/cs
print cpi_over_ci cps_over_cs
alter vcpi dc = $&cpi_over_ci
alter vcps dc = $&cps_over_cs
alter @i.xq_topp1.ih[acmag] = 0
alter @i.xq_topn1.ih[acmag] = 0
alter @i.xq_topn1.ih[acphase] = 0
alter @i.xq_topp2.ih[acmag] = 0
alter @i.xq_topn2.ih[acmag] = 0
alter @i.xq_topn2.ih[acphase] = 0

* unit 0's bottom plate alone, which also gives the conductance of its input switch
alter @i.xq_bp0.ih[acmag] = 1000
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let volts = v(xint1.xdac_xu0_botp)
let current = 1000*v(xq_bp0.h) - 1000
let cap_track = -imag(current/volts)/w
let gds_track_in_p0 = -real(current/volts)
print cap_track gds_track_in_p0
alter @i.xq_bp0.ih[acmag] = 0

* both outputs of both integrators, with what joins them through closed switches
alter vjoin dc = 0
alter @i.xq_x1p.ih[acmag] = 1000
alter @i.xq_x1n.ih[acmag] = 1000
alter @i.xq_x1n.ih[acphase] = 180
alter @i.xq_x2p.ih[acmag] = 1000
alter @i.xq_x2n.ih[acmag] = 1000
alter @i.xq_x2n.ih[acphase] = 180
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cap_int1_out_hold = -imag(1000*v(xq_x1p.h))/w
let cap_int2_out_hold = -imag(1000*v(xq_x2p.h))/w
print cap_int1_out_hold cap_int2_out_hold
alter @i.xq_x1p.ih[acmag] = 0
alter @i.xq_x1n.ih[acmag] = 0
alter @i.xq_x1n.ih[acphase] = 0
alter @i.xq_x2p.ih[acmag] = 0
alter @i.xq_x2n.ih[acmag] = 0
alter @i.xq_x2n.ih[acphase] = 0
alter vshort dc = 0

* AMPLIFIERS IN THE TRACKING PHASE
* one integrator at a time, since x1 reaches the second through its sampling capacitors
set int1_sum = int1_hold_sum.dat
set int1_out = int1_hold_out.dat
set int2_sum = int2_hold_sum.dat
set int2_out = int2_hold_out.dat
.include gains.sp

* NOISE IN THE TRACKING PHASE
* KLU breaks .noise. Small pivots are accepted, because at the default thresholds the sparse solver
* found the pinned circuit singular in one mismatch sample and ngspice hung in a transient operating point.
option sparse pivtol=1e-20 pivrel=1e-5
noise v(trk) vnoise dec 5 1meg 1t 1
write noise_track.raw

* INTEGRATING PHASE
setplot $states
alter vclk dc = $vdd
set at = 37
.include pin_targets.sp
option klu

* SWITCHES
* Every bottom and top plate is driven at once. No switch joins two of them, so the real part of the
* current that leaves each one is the conductance of the switches that are on.
alter vshort dc = 1000
alter vjoin dc = 1000
alter @i.xq_bp0.ih[acmag] = 1000
alter @i.xq_bp1.ih[acmag] = 1000
alter @i.xq_bp2.ih[acmag] = 1000
alter @i.xq_bp3.ih[acmag] = 1000
alter @i.xq_bp4.ih[acmag] = 1000
alter @i.xq_bp5.ih[acmag] = 1000
alter @i.xq_bp6.ih[acmag] = 1000
alter @i.xq_bn0.ih[acmag] = 1000
alter @i.xq_bn1.ih[acmag] = 1000
alter @i.xq_bn2.ih[acmag] = 1000
alter @i.xq_bn3.ih[acmag] = 1000
alter @i.xq_bn4.ih[acmag] = 1000
alter @i.xq_bn5.ih[acmag] = 1000
alter @i.xq_bn6.ih[acmag] = 1000
alter @i.xq_topp1.ih[acmag] = 1000
alter @i.xq_topn1.ih[acmag] = 1000
alter @i.xq_topp2.ih[acmag] = 1000
alter @i.xq_topn2.ih[acmag] = 1000
alter @i.xq_botp2.ih[acmag] = 1000
alter @i.xq_botn2.ih[acmag] = 1000
ac lin 1 1meg 1meg
let gds_int1_ref_p0 = -real((1000*v(xq_bp0.h) - 1000)/v(xint1.xdac_xu0_botp))
let gds_int1_ref_p1 = -real((1000*v(xq_bp1.h) - 1000)/v(xint1.xdac_xu1_botp))
let gds_int1_ref_p2 = -real((1000*v(xq_bp2.h) - 1000)/v(xint1.xdac_xu2_botp))
let gds_int1_ref_p3 = -real((1000*v(xq_bp3.h) - 1000)/v(xint1.xdac_xu3_botp))
let gds_int1_ref_p4 = -real((1000*v(xq_bp4.h) - 1000)/v(xint1.xdac_xu4_botp))
let gds_int1_ref_p5 = -real((1000*v(xq_bp5.h) - 1000)/v(xint1.xdac_xu5_botp))
let gds_int1_ref_p6 = -real((1000*v(xq_bp6.h) - 1000)/v(xint1.xdac_xu6_botp))
let gds_int1_ref_n0 = -real((1000*v(xq_bn0.h) - 1000)/v(xint1.xdac_xu0_botn))
let gds_int1_ref_n1 = -real((1000*v(xq_bn1.h) - 1000)/v(xint1.xdac_xu1_botn))
let gds_int1_ref_n2 = -real((1000*v(xq_bn2.h) - 1000)/v(xint1.xdac_xu2_botn))
let gds_int1_ref_n3 = -real((1000*v(xq_bn3.h) - 1000)/v(xint1.xdac_xu3_botn))
let gds_int1_ref_n4 = -real((1000*v(xq_bn4.h) - 1000)/v(xint1.xdac_xu4_botn))
let gds_int1_ref_n5 = -real((1000*v(xq_bn5.h) - 1000)/v(xint1.xdac_xu5_botn))
let gds_int1_ref_n6 = -real((1000*v(xq_bn6.h) - 1000)/v(xint1.xdac_xu6_botn))
let gds_int1_top_p = -real((1000*v(xq_topp1.h) - 1000)/v(xint1.topp))
let gds_int1_top_n = -real((1000*v(xq_topn1.h) - 1000)/v(xint1.topn))
let gds_int2_top_p = -real((1000*v(xq_topp2.h) - 1000)/v(xint2.topp))
let gds_int2_top_n = -real((1000*v(xq_topn2.h) - 1000)/v(xint2.topn))
let gds_int2_bot_p = -real((1000*v(xq_botp2.h) - 1000)/v(xint2.botp))
let gds_int2_bot_n = -real((1000*v(xq_botn2.h) - 1000)/v(xint2.botn))
print gds_int1_ref_p0 gds_int1_ref_p1 gds_int1_ref_p2 gds_int1_ref_p3 gds_int1_ref_p4 gds_int1_ref_p5 gds_int1_ref_p6
print gds_int1_ref_n0 gds_int1_ref_n1 gds_int1_ref_n2 gds_int1_ref_n3 gds_int1_ref_n4 gds_int1_ref_n5 gds_int1_ref_n6
print gds_int1_top_p gds_int1_top_n gds_int2_top_p gds_int2_top_n gds_int2_bot_p gds_int2_bot_n
alter @i.xq_bp0.ih[acmag] = 0
alter @i.xq_bp1.ih[acmag] = 0
alter @i.xq_bp2.ih[acmag] = 0
alter @i.xq_bp3.ih[acmag] = 0
alter @i.xq_bp4.ih[acmag] = 0
alter @i.xq_bp5.ih[acmag] = 0
alter @i.xq_bp6.ih[acmag] = 0
alter @i.xq_bn0.ih[acmag] = 0
alter @i.xq_bn1.ih[acmag] = 0
alter @i.xq_bn2.ih[acmag] = 0
alter @i.xq_bn3.ih[acmag] = 0
alter @i.xq_bn4.ih[acmag] = 0
alter @i.xq_bn5.ih[acmag] = 0
alter @i.xq_bn6.ih[acmag] = 0
alter @i.xq_topp1.ih[acmag] = 0
alter @i.xq_topn1.ih[acmag] = 0
alter @i.xq_topn1.ih[acphase] = 0
alter @i.xq_topp2.ih[acmag] = 0
alter @i.xq_topn2.ih[acmag] = 0
alter @i.xq_topn2.ih[acphase] = 0
alter @i.xq_botp2.ih[acmag] = 0
alter @i.xq_botn2.ih[acmag] = 0

* OUTPUT CAPACITANCES
alter vjoin dc = 0
alter @i.xq_x1p.ih[acmag] = 1000
alter @i.xq_x1n.ih[acmag] = 1000
alter @i.xq_x1n.ih[acphase] = 180
alter @i.xq_x2p.ih[acmag] = 1000
alter @i.xq_x2n.ih[acmag] = 1000
alter @i.xq_x2n.ih[acphase] = 180
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cap_int1_out_integrate = -imag(1000*v(xq_x1p.h))/w
let cap_int2_out_integrate = -imag(1000*v(xq_x2p.h))/w
print cap_int1_out_integrate cap_int2_out_integrate
alter @i.xq_x1p.ih[acmag] = 0
alter @i.xq_x1n.ih[acmag] = 0
alter @i.xq_x1n.ih[acphase] = 0
alter @i.xq_x2p.ih[acmag] = 0
alter @i.xq_x2n.ih[acmag] = 0
alter @i.xq_x2n.ih[acphase] = 0
alter vshort dc = 0

* AMPLIFIERS IN THE INTEGRATING PHASE
set int1_sum = int1_integrate_sum.dat
set int1_out = int1_integrate_out.dat
set int2_sum = int2_integrate_sum.dat
set int2_out = int2_integrate_out.dat
.include gains.sp

* NOISE IN THE INTEGRATING PHASE
option sparse pivtol=1e-20 pivrel=1e-5
noise v(qint) vnoise dec 5 1meg 1t 1
write noise_integrate.raw
.endc
