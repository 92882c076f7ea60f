.subckt flats_quantizer ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda vssa gs=0.121

* REFERENCE LADDER
xladder vrefp vrefn tap_m3 tap_m2 tap_m1 tap_0 tap_p1 tap_p2 tap_p3 nbias vssa flats_ladder gs={gs}

* COMPARATORS
* comparator k takes tap k-3 against tap 3-k, so its threshold is (2k-6)/7 of 0.6 V times gs
xcmp0 ysp ysn tap_m3 tap_p3 strb nbias vrefp t0 tb0 vdda vssa flats_strongarm
xcmp1 ysp ysn tap_m2 tap_p2 strb nbias vrefp t1 tb1 vdda vssa flats_strongarm
xcmp2 ysp ysn tap_m1 tap_p1 strb nbias vrefp t2 tb2 vdda vssa flats_strongarm
xcmp3 ysp ysn tap_0 tap_0 strb nbias vrefp t3 tb3 vdda vssa flats_strongarm
xcmp4 ysp ysn tap_p1 tap_m1 strb nbias vrefp t4 tb4 vdda vssa flats_strongarm
xcmp5 ysp ysn tap_p2 tap_m2 strb nbias vrefp t5 tb5 vdda vssa flats_strongarm
xcmp6 ysp ysn tap_p3 tap_m3 strb nbias vrefp t6 tb6 vdda vssa flats_strongarm

* WIRE ESTIMATE
cw_strb strb vssa 15f

.ends flats_quantizer
