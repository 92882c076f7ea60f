.subckt settle_load x1p x1n x2p x2n g_x1p g_x1n g_x2p g_x2n vcm p2d p2db vdda vssa

* C1 AND C2 OF THE SUMMER
* 2 x 100 fF a side on x1 and 100 fF on x2, top plates held at vcm, which loads x1 harder than the real summer
xc1p0 vcm b1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1p1 vcm b1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1n0 vcm b1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1n1 vcm b1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2p vcm b2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2n vcm b2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* TRACKING IN P1
xs1p b1p g_x1p x1p vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n b1n g_x1n x1n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p b2p g_x2p x2p vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n b2n g_x2n x2n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET TO VCM ON P2D
xr1pn b1p p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1pp b1p p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1nn b1n p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1np b1n p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2pn b2p p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2pp b2p p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2nn b2n p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2np b2n p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends settle_load
