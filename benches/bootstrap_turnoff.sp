* charge that one bootstrapped switch draws from its input at the fall of its phase
* the input is vin through 3 kohm with 300 fF, about an OTA output with the summer's load, and the
* gate drives 80 fF, about the switches it serves
vdda vdda 0 {vdd}
vp1 p1 0 pulse(0 {vdd} 2n 0.1n 0.1n 11.4n 25n)
vp1b p1b 0 pulse({vdd} 0 2n 0.1n 0.1n 11.4n 25n)
vs s 0 {vinv}
rs s x 3k
cx x 0 300f
xbs x g p1 p1b vdda 0 flats_bootstrap
cg g 0 80f
.param vinv=0.9

* KLU for the transient only, because it breaks .noise
.options klu

.control
set num_threads=1
let charge_max = -1
let dip_max = -1
let off_max = -1

* INPUT LEVELS OVER THE SWITCH RANGE
foreach v 0.45 0.9 1.35
alterparam vinv=$v
reset

* p1 falls at 63.5 ns; the window holds that fall and no rise
tran 0.01n 100n 0 0.01n
meas tran x_min min v(x) from=60n to=75n
meas tran t_off when v(g)=$v+0.1 fall=1 from=63n
let q = -integ(i(vs))
meas tran q_start find q at=60n
meas tran q_end find q at=75n
let charge = (q_end - q_start)*1e15
let dip = $v - x_min
let off = (t_off - 63.55n)*1e9
if charge > charge_max
let charge_max = charge
end
if dip > dip_max
let dip_max = dip
end
if off > off_max
let off_max = off
end
end

* WORST OVER THE LEVELS
* off_ns: from the middle of p1's fall until the gate is 0.1 V over the input
let charge_fc = charge_max
let dip_v = dip_max
let off_ns = off_max
print charge_fc dip_v off_ns
.endc
