.subckt flats_ota inp inn outp outn vcmfb vbp vdda vssa
+ wi=160 li=0.18 nfi=16 wt=160 lt=0.5 nft=16 wd=30 wm=45 lnd=0.5 nfd=3 nfm=5 wp=48 lp=0.5 nfp=6 cw=8f

* TAIL
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w={wt} l={lt} nf={nft}
+ ad={floor((nft+1)/2)*wt/nft*0.29} as={floor((nft+2)/2)*wt/nft*0.29}
+ pd={2*floor((nft+1)/2)*(wt/nft+0.29)} ps={2*floor((nft+2)/2)*(wt/nft+0.29)}

* INPUT PAIR
* short channel keeps the threshold low enough for the 0.3 V input common mode at ss_cold, and just
* high enough at ff_hot that the pair stays saturated above the diode loads
xinp dp inp tail tail sky130_fd_pr__pfet_01v8 w={wi} l={li} nf={nfi}
+ ad={floor((nfi+1)/2)*wi/nfi*0.29} as={floor((nfi+2)/2)*wi/nfi*0.29}
+ pd={2*floor((nfi+1)/2)*(wi/nfi+0.29)} ps={2*floor((nfi+2)/2)*(wi/nfi+0.29)}
xinn dn inn tail tail sky130_fd_pr__pfet_01v8 w={wi} l={li} nf={nfi}
+ ad={floor((nfi+1)/2)*wi/nfi*0.29} as={floor((nfi+2)/2)*wi/nfi*0.29}
+ pd={2*floor((nfi+1)/2)*(wi/nfi+0.29)} ps={2*floor((nfi+2)/2)*(wi/nfi+0.29)}

* DIODE LOADS
xdp dp dp vssa vssa sky130_fd_pr__nfet_01v8 w={wd} l={lnd} nf={nfd}
+ ad={floor((nfd+1)/2)*wd/nfd*0.29} as={floor((nfd+2)/2)*wd/nfd*0.29}
+ pd={2*floor((nfd+1)/2)*(wd/nfd+0.29)} ps={2*floor((nfd+2)/2)*(wd/nfd+0.29)}
xdn dn dn vssa vssa sky130_fd_pr__nfet_01v8 w={wd} l={lnd} nf={nfd}
+ ad={floor((nfd+1)/2)*wd/nfd*0.29} as={floor((nfd+2)/2)*wd/nfd*0.29}
+ pd={2*floor((nfd+1)/2)*(wd/nfd+0.29)} ps={2*floor((nfd+2)/2)*(wd/nfd+0.29)}

* MIRRORS TO THE OUTPUTS
* crossed, so a rise of inp pulls outp down
xmp outp dn vssa vssa sky130_fd_pr__nfet_01v8 w={wm} l={lnd} nf={nfm}
+ ad={floor((nfm+1)/2)*wm/nfm*0.29} as={floor((nfm+2)/2)*wm/nfm*0.29}
+ pd={2*floor((nfm+1)/2)*(wm/nfm+0.29)} ps={2*floor((nfm+2)/2)*(wm/nfm+0.29)}
xmn outn dp vssa vssa sky130_fd_pr__nfet_01v8 w={wm} l={lnd} nf={nfm}
+ ad={floor((nfm+1)/2)*wm/nfm*0.29} as={floor((nfm+2)/2)*wm/nfm*0.29}
+ pd={2*floor((nfm+1)/2)*(wm/nfm+0.29)} ps={2*floor((nfm+2)/2)*(wm/nfm+0.29)}

* OUTPUT CURRENT SOURCES
xpp outp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf={nfp}
+ ad={floor((nfp+1)/2)*wp/nfp*0.29} as={floor((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*floor((nfp+1)/2)*(wp/nfp+0.29)} ps={2*floor((nfp+2)/2)*(wp/nfp+0.29)}
xpn outn vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf={nfp}
+ ad={floor((nfp+1)/2)*wp/nfp*0.29} as={floor((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*floor((nfp+1)/2)*(wp/nfp+0.29)} ps={2*floor((nfp+2)/2)*(wp/nfp+0.29)}

* WIRE ESTIMATE
cw_outp outp vssa {cw}
cw_outn outn vssa {cw}
cw_dp dp vssa 2f
cw_dn dn vssa 2f
cw_inp inp vssa 2f
cw_inn inn vssa 2f

.ends flats_ota
