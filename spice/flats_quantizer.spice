.subckt flats_quantizer ysp ysn vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdda vssa

* REFERENCE LADDER
xladder vrefp vrefn strb ref_m3 ref_m2 ref_m1 tap_0 ref_p1 ref_p2 ref_p3 nbias vdda vssa flats_ladder

* COMPARATORS
* comparator k takes ref k-3 against ref 3-k, so its threshold is (2k-6)/7 of 0.6 V times gs
xcmp0 ysp ysn ref_m3 ref_p3 strb nbias vrefp t0 tb0 vdda vssa flats_strongarm
xcmp1 ysp ysn ref_m2 ref_p2 strb nbias vrefp t1 tb1 vdda vssa flats_strongarm
xcmp2 ysp ysn ref_m1 ref_p1 strb nbias vrefp t2 tb2 vdda vssa flats_strongarm
xcmp3 ysp ysn tap_0 tap_0 strb nbias vrefp t3 tb3 vdda vssa flats_strongarm
xcmp4 ysp ysn ref_p1 ref_m1 strb nbias vrefp t4 tb4 vdda vssa flats_strongarm
xcmp5 ysp ysn ref_p2 ref_m2 strb nbias vrefp t5 tb5 vdda vssa flats_strongarm
xcmp6 ysp ysn ref_p3 ref_m3 strb nbias vrefp t6 tb6 vdda vssa flats_strongarm

* WIRE ESTIMATE
cw_strb strb vssa 15f

.ends flats_quantizer
