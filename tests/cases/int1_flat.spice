* flats_int1, extracted by Magic
.subckt flats_int1 inp inn outp outn vcm vcmi vbp vbc p1 p1b p2 p2b vdda vssa
X0 xota_tail sump ota_dp xota_tail sky130_fd_pr__pfet_01v8 ad=3.1 pd=20.62 as=1.55 ps=10.31 w=10 l=0.18
X1 ota_dp sump xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=1.55 pd=10.31 as=3.1 ps=20.62 w=10 l=0.18
X2 xota_tail sumn ota_dn xota_tail sky130_fd_pr__pfet_01v8 ad=3.1 pd=20.62 as=1.55 ps=10.31 w=10 l=0.18
X3 ota_dn sumn xota_tail xota_tail sky130_fd_pr__pfet_01v8
+ ad=1.55 pd=10.31 as=3.1 ps=20.62 w=10 l=0.18
X4 xota_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=1.55 pd=10.31 as=3.1 ps=20.62 w=10 l=0.5
X5 outp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 ad=1.24 pd=8.31 as=2.48 ps=16.62 w=8 l=0.5
X6 vdda vcmfb outn vdda sky130_fd_pr__pfet_01v8 ad=2.48 pd=16.62 as=1.24 ps=8.31 w=8 l=0.5
X7 topp p2 sump vcmi sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X8 topn p2 sumn vcmi sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X9 xcmfb_fbp p1b vcmfb vdda sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.35
X10 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X11 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X12 ota_dp ota_dp vssa vssa sky130_fd_pr__nfet_01v8 ad=6.2 pd=40.62 as=6.2 ps=40.62 w=20 l=1
X13 ota_dn ota_dn vssa vssa sky130_fd_pr__nfet_01v8 ad=6.2 pd=40.62 as=6.2 ps=40.62 w=20 l=1
X14 outp ota_dn vssa vssa sky130_fd_pr__nfet_01v8 ad=6.2 pd=40.62 as=6.2 ps=40.62 w=30 l=1
X15 outn ota_dp vssa vssa sky130_fd_pr__nfet_01v8 ad=6.2 pd=40.62 as=6.2 ps=40.62 w=30 l=1
Cw0 sumn sump 1.49e-14
Cw1 sump topp 1.90e-14
Cw2 sumn topn 2.02e-14
Cw3 outp vcmfb 5.92e-15
Cw4 sump vssa 8.88e-14
.ends flats_int1
