.subckt flats_cmfb_core outp outn vcmfb vcm vbc p1 p1b p2 p2b vdda vssa

* SENSE CAPACITORS
* top plate (c0) on vcmfb, the high-impedance side
xccp vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xccn vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* SWITCHED CAPACITORS
* set a is charged to vcm - vbc in p1 and joins the sense capacitors in p2, set b the other way round
xcap fap oap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcan fan oan sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbp fbp obp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbn fbn obn sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* SET A SWITCHES
xsapcmn oap p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapcmp oap p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapbcn fap p1 vbc vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapbcp fap p1b vbc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapoutn oap p2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapoutp oap p2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapfbn fap p2 vcmfb vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapfbp fap p2b vcmfb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsancmn oan p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsancmp oan p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsanbcn fan p1 vbc vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsanbcp fan p1b vbc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsanoutn oan p2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsanoutp oan p2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsanfbn fan p2 vcmfb vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsanfbp fan p2b vcmfb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SET B SWITCHES
xsbpcmn obp p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbpcmp obp p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbpbcn fbp p2 vbc vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbpbcp fbp p2b vbc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbpoutn obp p1 outp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbpoutp obp p1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbpfbn fbp p1 vcmfb vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbpfbp fbp p1b vcmfb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbncmn obn p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbncmp obn p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbnbcn fbn p2 vbc vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbnbcp fbn p2b vbc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbnoutn obn p1 outn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbnoutp obn p1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbnfbn fbn p1 vcmfb vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbnfbp fbn p1b vcmfb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends flats_cmfb_core

* SCHEMATIC CMFB WITH ITS WIRE ESTIMATE
.subckt flats_cmfb outp outn vcmfb vcm vbc p1 p1b p2 p2b vdda vssa
xcore outp outn vcmfb vcm vbc p1 p1b p2 p2b vdda vssa flats_cmfb_core

* WIRE ESTIMATE
cw_vcmfb vcmfb vssa 3f

.ends flats_cmfb
