.subckt flats_ladder vrefp vrefn tap_m3 tap_m2 tap_m1 tap_0 tap_p1 tap_p2 tap_p3 nbias vssa gs=0.121

* SEGMENT LENGTHS
* The tapped span is 6/7 of gs times the 0.6 V reference span, so each end segment is 3.5/gs - 3
* tap segments. The head resistance is taken out of the end length to keep that ratio at typical.
.param width = 5.73
.param head = {345.8 / (width + 0.156)}
.param sheet = {325 / width}
.param ltap = 2.2
.param rtap = {head + sheet * (ltap + 0.247)}
.param lend = {((3.5 / gs - 3) * rtap - head) / sheet - 0.247}

* STRING
* about 11 kOhm in all at gs near 0.12, 54 uA at typical
xrtop vrefp tap_p3 vssa sky130_fd_pr__res_high_po w={width} l={lend}
xr32 tap_p3 tap_p2 vssa sky130_fd_pr__res_high_po w={width} l={ltap}
xr21 tap_p2 tap_p1 vssa sky130_fd_pr__res_high_po w={width} l={ltap}
xr10 tap_p1 tap_0 vssa sky130_fd_pr__res_high_po w={width} l={ltap}
xr01 tap_0 tap_m1 vssa sky130_fd_pr__res_high_po w={width} l={ltap}
xr12 tap_m1 tap_m2 vssa sky130_fd_pr__res_high_po w={width} l={ltap}
xr23 tap_m2 tap_m3 vssa sky130_fd_pr__res_high_po w={width} l={ltap}
xrbot tap_m3 vrefn vssa sky130_fd_pr__res_high_po w={width} l={lend}

* TAP DECOUPLING
* 1 pF holds a tap within a fraction of a mV while the comparators kick back
xcp3 tap_p3 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp2 tap_p2 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp1 tap_p1 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc0 tap_0 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcm1 tap_m1 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcm2 tap_m2 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcm3 tap_m3 vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* PREAMP BIAS
* about 11 uA set by vrefp and a poly resistor, so the preamp tails do not move with the supply
xrb vrefp nbias vssa sky130_fd_pr__res_high_po w=0.35 l=47
xnb nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends flats_ladder
