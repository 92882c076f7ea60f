.subckt flats_quantizer ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda vssa gs=0.14

* REFERENCE LADDER
xladder vrefp vrefn tap_m3 tap_m2 tap_m1 tap_0 tap_p1 tap_p2 tap_p3 vssa flats_ladder gs={gs}

* PREAMP BIAS
* set by vrefp and a poly resistor, so it does not move with the supply
xrb vrefp nbias vssa sky130_fd_pr__res_high_po w=0.35 l=94
xnb nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* COMPARATORS
* comparator k takes tap k-3 against tap 3-k, so its threshold is (2k-6)/7 of 0.6 V times gs
xcmp0 ysp ysn tap_m3 tap_p3 strb nbias t0 tb0 vdda vssa flats_strongarm
xcmp1 ysp ysn tap_m2 tap_p2 strb nbias t1 tb1 vdda vssa flats_strongarm
xcmp2 ysp ysn tap_m1 tap_p1 strb nbias t2 tb2 vdda vssa flats_strongarm
xcmp3 ysp ysn tap_0 tap_0 strb nbias t3 tb3 vdda vssa flats_strongarm
xcmp4 ysp ysn tap_p1 tap_m1 strb nbias t4 tb4 vdda vssa flats_strongarm
xcmp5 ysp ysn tap_p2 tap_m2 strb nbias t5 tb5 vdda vssa flats_strongarm
xcmp6 ysp ysn tap_p3 tap_m3 strb nbias t6 tb6 vdda vssa flats_strongarm

* WIRE ESTIMATE
cw_strb strb vssa 15f

.ends flats_quantizer
