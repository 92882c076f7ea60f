.subckt flats_dac inp inn topp topn g_inp g_inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 vrefp vrefn p2d p2db
+ vdda vssa vddd vssd

* SEVEN UNITS
xu0 sel0 p2d p2db topp topn inp inn g_inp g_inn vrefp vrefn vdda vssa vddd vssd flats_dac_unit
xu1 sel1 p2d p2db topp topn inp inn g_inp g_inn vrefp vrefn vdda vssa vddd vssd flats_dac_unit
xu2 sel2 p2d p2db topp topn inp inn g_inp g_inn vrefp vrefn vdda vssa vddd vssd flats_dac_unit
xu3 sel3 p2d p2db topp topn inp inn g_inp g_inn vrefp vrefn vdda vssa vddd vssd flats_dac_unit
xu4 sel4 p2d p2db topp topn inp inn g_inp g_inn vrefp vrefn vdda vssa vddd vssd flats_dac_unit
xu5 sel5 p2d p2db topp topn inp inn g_inp g_inn vrefp vrefn vdda vssa vddd vssd flats_dac_unit
xu6 sel6 p2d p2db topp topn inp inn g_inp g_inn vrefp vrefn vdda vssa vddd vssd flats_dac_unit

.ends flats_dac
