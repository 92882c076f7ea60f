.subckt flats_ota_core inp inn outp outn vcmfb vbp vdda vssa dp dn
+ wi=480 li=0.18 nfi=48 wt=160 lt=0.5 nft=16 wd=42 wm=63 lnd=0.7 nfd=3 nfm=5 wp=48 lp=0.5 nfp=6

* TAIL
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w={wt} l={lt} nf={nft}
+ ad={floor((nft+1)/2)*wt/nft*0.29} as={floor((nft+2)/2)*wt/nft*0.29}
+ pd={2*floor((nft+1)/2)*(wt/nft+0.29)} ps={2*floor((nft+2)/2)*(wt/nft+0.29)}

* INPUT PAIR
* short channel keeps the threshold low enough for the 0.3 V input common mode at ss_cold, and just
* high enough at ff_hot that the pair stays saturated above the diode loads
* 480 um (int1) for its share of the offset: a third of the variance at 160 um
xinp dp inp tail tail sky130_fd_pr__pfet_01v8 w={wi} l={li} nf={nfi}
+ ad={floor((nfi+1)/2)*wi/nfi*0.29} as={floor((nfi+2)/2)*wi/nfi*0.29}
+ pd={2*floor((nfi+1)/2)*(wi/nfi+0.29)} ps={2*floor((nfi+2)/2)*(wi/nfi+0.29)}
xinn dn inn tail tail sky130_fd_pr__pfet_01v8 w={wi} l={li} nf={nfi}
+ ad={floor((nfi+1)/2)*wi/nfi*0.29} as={floor((nfi+2)/2)*wi/nfi*0.29}
+ pd={2*floor((nfi+1)/2)*(wi/nfi+0.29)} ps={2*floor((nfi+2)/2)*(wi/nfi+0.29)}

* DIODE LOADS
* 42/0.7 and 63/0.7 (int1): twice the area of 30/0.5 at the same W/L, which halves the mirrors'
* share of the offset variance without moving dp. At 1 um the mirror pole sat near 224 MHz (tt) and
* int1's step rang past 11 ns at 125 C; at 0.7 um it sits near 335 MHz.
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

.ends flats_ota_core

* SCHEMATIC OTA WITH ITS WIRE ESTIMATE
* the core's lengths hold here too, except that the mirrors stay at 0.5 um; int2 sets every width and finger count
* dp and dn are core ports only so that their wire estimate can be hung on them
.subckt flats_ota inp inn outp outn vcmfb vbp vdda vssa
+ wi=480 nfi=48 wt=160 nft=16 wd=60 wm=90 lnd=0.5 nfd=3 nfm=5 wp=48 nfp=6 cw=8f
xcore inp inn outp outn vcmfb vbp vdda vssa dp dn flats_ota_core
+ wi={wi} nfi={nfi} wt={wt} nft={nft} wd={wd} wm={wm} lnd={lnd} nfd={nfd} nfm={nfm} wp={wp} nfp={nfp}

* WIRE ESTIMATE
cw_outp outp vssa {cw}
cw_outn outn vssa {cw}
cw_dp dp vssa 2f
cw_dn dn vssa 2f
cw_inp inp vssa 2f
cw_inn inn vssa 2f

.ends flats_ota
