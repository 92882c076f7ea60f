* Shared fixture of the whole-modulator benches: references, bias, clock and loads.
* Each deck adds its own supplies (vdda_s, vddd_s), input (inp_s, inn_s) and RST_N (rst_n_s).

* LEVELS THE CONTROL BLOCK READS
vlevel_vdd level_vdd 0 {vdd}
vlevel_vddd level_vddd 0 {vddd}

* SUPPLY IMPEDANCE
* each supply and ground has its own return, so logic current does not flow in the analog ground
rvdda vdda_s vdda 0.5
rvssa vssa 0 0.5
rvddd vddd_s vddd 0.5
rvssd vssd 0 0.5

* REFERENCES
* the chip's reference block: 20 ohm outputs, no decoupling of the IP's own
vvrefp vrefp_s 0 1.2
rvrefp vrefp_s vrefp 20
vvrefn vrefn_s 0 0.6
rvrefn vrefn_s vrefn 20
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 20
vvcmi vcmi_s 0 0.3
rvcmi vcmi_s vcmi 20

* BIAS CURRENT
* 20 uA from a source of 1 Mohm output resistance
vbias_supply bias_s 0 {vdd}
ibias bias_s ibias 20u
ribias bias_s ibias 1meg

* INPUT DRIVER
rinp inp_s inp 100
rinn inn_s inn 100

* CLOCK
* 40 MHz, 100 ps edges, 50 ohm driver
vclk clk_s 0 pulse(0 {vddd} 1n 100p 100p 12.4n 25n)
rclk clk_s clk 50

* DWA ENABLE
vdwa_en dwa_en_s 0 {vddd}
rdwa_en dwa_en_s dwa_en 1k
rrst_n rst_n_s rst_n 1k

* OUTPUT LOAD
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f

* MODULATOR
xmod inp inn vrefp vrefn vcm vcmi ibias clk rst_n dwa_en d0 d1 d2 vdda vssa vddd vssd flats_modulator
