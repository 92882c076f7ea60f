.subckt flats_clockgen clk rst_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda vssa

* CLOCK INPUT
xi1p ckb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n ckb clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p ck ckb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n ck ckb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRETCH THE HIGH PHASE
* The falling edge of clk is held back by an RC of about 2.5 ns, so p2 ends 15 ns after p1 falls.
* Poly and MIM track each other better over corners than an inverter chain.
xrs ck rcs vssa sky130_fd_pr__res_high_po w=0.35 l=20
xcs rcs vssa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1p sb1 rcs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n sb1 rcs vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs2p ckl sb1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n ckl sb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* cks = ck or ckl, as nand(ckb, sb1)
xs3p cks ckb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4p cks sb1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n cks ckb s_n vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n s_n sb1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5p cksb cks vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5n cksb cks vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NON-OVERLAP CORE
* p1c = nor(cks, p2 fed back), p2c = nor(cksb, p1 fed back)
xn1pa n1m cks vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1pb p1c fb2 n1m vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1na p1c cks vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn1nb p1c fb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2pa n2m cksb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2pb p2c fb1 n2m vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2na p2c cksb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2nb p2c fb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* P1E AND P1
* p1 = p1e or p1e delayed by about 0.3 ns, so the top plates open first
xe1p e1b p1c vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1n e1b p1c vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* long channels set the 0.3 ns
xe2p e2 e1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2n e2 e1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe3p e3b e2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe3n e3b e2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* p1 core = nand(e1b, e3b)
xo1p p1x e1b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2p p1x e3b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1n p1x e1b o_n vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n o_n e3b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FEEDBACK DELAYS
* two long-channel inverters give most of the 0.5 ns between phases
xf1p f1b p1x vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf1n f1b p1x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2p fb1 f1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2n fb1 f1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1p g1b p2c vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1n g1b p2c vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2p fb2 g1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2n fb2 g1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* P2D
* p2 delayed by an RC of about 3 ns on its rising edge, so the DWA selections are valid first
xrd p2c rcd vssa sky130_fd_pr__res_high_po w=0.35 l=27
xcd rcd vssa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xd1p d1b rcd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n d1b rcd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd2p d2 d1b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n d2 d1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* p2dx = nand(p2c, d2), low while p2d is high
xa1p p2dx p2c vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p p2dx d2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n p2dx p2c a_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n a_n d2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
xr1p rst rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1n rst rst_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2n rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DRIVERS
* each phase: a small inverter, then an 8/4 um one for about 200 fF of switch gates
* p1b, p1 from p1x (p1x is p1 active high)
xp1ap q1 p1x vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1an q1 p1x vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1bp p1 q1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1bn p1 q1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1cp p1b p1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1cn p1b p1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p1e, p1eb from e1b (e1b is p1e active low)
xpeap p1e e1b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpean p1e e1b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpebp p1eb p1e vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpebn p1eb p1e vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p2, p2b from p2c
xp2ap q2 p2c vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2an q2 p2c vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2bp p2 q2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2bn p2 q2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2cp p2b p2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2cn p2b p2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p2d, p2db from p2dx
xpdap p2d p2dx vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdan p2d p2dx vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdbp p2db p2d vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdbn p2db p2d vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* strb = not p1
xsbp strb p1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbn strb p1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE ESTIMATE
* phases cross the whole modulator
cw_p1 p1 vssa 20f
cw_p1b p1b vssa 20f
cw_p1e p1e vssa 10f
cw_p1eb p1eb vssa 10f
cw_p2 p2 vssa 20f
cw_p2b p2b vssa 20f
cw_p2d p2d vssa 20f
cw_p2db p2db vssa 20f
cw_strb strb vssa 15f

.ends flats_clockgen
