* charge that one bootstrapped switch draws from its input at the fall of its phase
* the input is 0.9 V through 3 kohm with 300 fF, about an OTA output with the summer's load, and the
* gate drives 80 fF, about the switches it serves; no row reads it yet (int2_leak_hot in signoff/pending)
vdda vdda 0 {vdd}
vp1 p1 0 pulse(0 {vdd} 2n 0.1n 0.1n 11.4n 25n)
vp1b p1b 0 pulse({vdd} 0 2n 0.1n 0.1n 11.4n 25n)
vs s 0 0.9
rs s x 3k
cx x 0 300f
xbs x g p1 p1b vdda 0 flats_bootstrap
cg g 0 80f

* KLU for the transient only, because it breaks .noise
.options klu

.control
set num_threads=1
save all @rs[i]
* p1 falls at 63.5 ns; the window holds that fall and no rise
tran 0.01n 100n 0 0.01n
meas tran x_min min v(x) from=60n to=75n
let q = integ(@rs[i])
meas tran q_start find q at=60n
meas tran q_end find q at=75n
let charge_fc = (q_end - q_start)*1e15
let dip_v = 0.9 - x_min
print charge_fc dip_v
.endc
