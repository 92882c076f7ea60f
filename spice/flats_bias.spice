.subckt flats_bias ibias vbp1 vbp2 vbc vdda vssa

* INPUT DIODE
xn0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINKS, 20 UA EACH
xn1 vbp1 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 vbp2 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 vbc ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL REFERENCES
* 1.25 uA/um at l = 0.5, the density of both OTA tails
xp1 vbp1 vbp1 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xp2 vbp2 vbp2 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* CMFB REFERENCE
* density of the OTA output sources, so a settled vcmfb sits at vbc when the output CM is at vcm
xp3 vbc vbc vdda vdda sky130_fd_pr__pfet_01v8 w=6.4 l=0.5 ad=1.86 as=1.86 pd=13.38 ps=13.38

* DECOUPLING
xcd1 vbp1 vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd2 vbp2 vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd3 vbc vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends flats_bias
