* FLATS clock phases against the falling edge of p1
.include spice/flats_clockgen.spice

* SUPPLY, CLOCK AND RESET
vdd vdda 0 {vdd}
vck ck0 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
rck ck0 clk 100
vrn rst_n 0 {vdd}

* CLOCK GENERATOR
x1 clk rst_n p1 p1b p1e p1eb p2 p2b p2d p2db strb rst rstb vdda 0 flats_clockgen

* LOADS
* about the switch gates of the whole modulator
cl1 p1 0 150f
cl2 p1b 0 150f
cl3 p1e 0 60f
cl4 p1eb 0 60f
cl5 p2 0 100f
cl6 p2b 0 100f
cl7 p2d 0 150f
cl8 p2db 0 150f
cl9 strb 0 60f

.control
set num_threads=1
tran 10p 80n

* EDGES OF THE SECOND CYCLE
let h = 0.5*v(vdda)[1]
meas tran tp1f when v(p1)=$&h fall=2
meas tran tp1ef when v(p1e)=$&h fall=2
meas tran tp2r when v(p2)=$&h rise=2
meas tran tp2dr when v(p2d)=$&h rise=2
meas tran tstr when v(strb)=$&h rise=2
meas tran tp2f when v(p2)=$&h fall=2
meas tran tp2df when v(p2d)=$&h fall=2
meas tran tp1r when v(p1)=$&h rise=2
meas tran tp1er when v(p1e)=$&h rise=2
meas tran tp1f3 when v(p1)=$&h fall=3
meas tran tp1ef3 when v(p1e)=$&h fall=3

* TIMES FROM THE FALLING EDGE OF P1, NS
let p1e_lead_ns = (tp1f - tp1ef)*1e9
let strb_rise_ns = (tstr - tp1f)*1e9
let p2_rise_ns = (tp2r - tp1f)*1e9
let p2d_rise_ns = (tp2dr - tp1f)*1e9
let p2_fall_ns = (tp2f - tp1f)*1e9
let p2d_fall_ns = (tp2df - tp1f)*1e9
let p1_rise_ns = (tp1r - tp1f)*1e9
let p1e_rise_ns = (tp1er - tp1f)*1e9
let p1e_fall_ns = (tp1ef3 - tp1f)*1e9
let period_ns = (tp1f3 - tp1f)*1e9
print p1e_lead_ns strb_rise_ns p2_rise_ns p2d_rise_ns p2_fall_ns p2d_fall_ns p1_rise_ns p1e_rise_ns p1e_fall_ns period_ns

wrdata phases_wave v(p1) v(p1e) v(p2) v(p2d) v(strb)

* SUPPLY CURRENT
meas tran ivdd avg i(vdd) from=25n to=75n
let clock_power_uw = -ivdd*v(vdda)[1]*1e6
print clock_power_uw
.endc
.end
