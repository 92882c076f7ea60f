* bootstrapped switch on-resistance over the input range
.include spice/flats_dac.spice
vdd vdda 0 {vdd}
vdd2 vddd 0 {vddd}
vin vin0 0 {vinv}
rin vin0 inp 50
vph ph0 0 pulse(0 {vdd} 1n 100p 100p 20n 50n)
vphb phb0 0 pulse({vdd} 0 1n 100p 100p 20n 50n)
rph ph0 ph 100
rphb phb0 phb 100
vp2d p2d 0 0
vp2db p2db 0 {vdd}
vrp vrefp 0 1.2
vrn vrefn 0 0.6
xbs inp g_inp ph phb vdda 0 flats_bootstrap
xdac inp inn topp topn g_inp g_inn 0 0 0 0 0 0 0 vrefp vrefn p2d p2db vdda 0 vddd 0 flats_dac
vin2 inn 0 0.9
vg2 g_inn 0 0
vtp topp 0 0.3
vtn topn 0 0.3
itest xdac.xu0.botp 0 pwl(0 0 10n 0 10.1n 20u)
.param vinv=0.9
.control
set num_threads=1
let ronmax = 0
foreach v 0.45 0.6 0.75 0.9 1.05 1.2 1.35
alterparam vinv=$v
reset
tran 20p 19n
meas tran va find v(xdac.xu0.botp) at=9.9n
meas tran vb find v(xdac.xu0.botp) at=18n
meas tran vi find v(inp) at=18n
meas tran vi0 find v(inp) at=9.9n
let ron = ((vb-vb+va-vb) - (vi0-vi))/20u
if ron > ronmax
let ronmax = ron
end
end
let ron_max_kohm = ronmax/1000
print ron_max_kohm
.endc
.end
