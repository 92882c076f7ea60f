# FLATS datasheet

FLATS is a second-order switched-capacitor delta-sigma modulator for the phase-current channels of a
motor-inverter controller in SKY130. It samples at 40 MS/s, and with an oversampling ratio of 20 its
signal band is 1 MHz. The output is a 3-bit code every cycle, to be filtered and decimated by the chip.

This edition describes the transistor-level circuit with its first integrator drawn. The whole-modulator,
settling, stability and leak figures below simulate the Magic extraction of flats_int1 (capacitance
only) with the other blocks as schematics, with junction areas and estimated wire loads. The offset
figures are schematic. None is from silicon, and the real-number model that will give SNDR and SFDR is
not built yet.

## Operation

The input is sampled on the seven DAC units of each side (Cs1 = 350 fF) during p1, with bottom-plate
sampling: the top plates open on p1e, 0.3 ns before the input switches open on p1. The comparators decide
on y = gs (u + c1 x1 + c2 x2) when strb rises, right after p1 falls. The DWA logic rotates their
thermometer code by a one-hot pointer, and on p2d each unit's bottom plate goes to VREFP or VREFN by its
selection, so that int1 integrates u - v. int2 and the summer sample x1 in the following p1, and the
pointer and D[2:0] advance on p1's rising edge.

RST_N low shorts the outputs of each integrator together, ties the summing nodes of the first
integrator to VCMI and shorts those of the second together, and clears the DWA pointer. Its release and DWA_EN are synchronised to the pointer's clock inside the logic. With
DWA_EN low the pointer stays at position 0 and the DAC uses its units in a fixed order.

## Ports

| port | direction | level |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| VDDD, VSSD | supply | DWA logic and outputs, same range |
| INP, INN | input | common mode 0.9 V, full scale 1.2 Vpp differential (x = 1 at 0.6 V) |
| VREFP, VREFN | input | 1.2 V and 0.6 V |
| VCM | input | 0.9 V, integrator output and summer common mode |
| VCMI | input | 0.3 V, OTA input common mode |
| IBIAS | input | 20 uA into the IP |
| CLK | input | 40 MHz, 50% duty cycle |
| RST_N | input | active-low reset on VDDD |
| DWA_EN | input | data-weighted averaging on when high |
| D[2:0] | output | number of ones k of the thermometer code, level (2k-7)/7 of full scale |

## Phases

Times from the falling edge of p1, T = 25 ns, from the `phases` bench (`signoff sim signoff/flats.toml
phases --corner C` on revision 38d97ad, schematic clock generator with estimated loads).

| event | tt | ss_cold | ff_hot |
|---|---|---|---|
| p1e falls, ahead of p1 | 0.39 | 0.59 | 0.30 |
| strb rises | 0.12 | 0.18 | 0.08 |
| p2 rises | 0.32 | 0.53 | 0.23 |
| p2d rises | 3.81 | 4.58 | 3.46 |
| p2 falls | 15.42 | 16.99 | 14.81 |
| p2d falls | 15.54 | 17.16 | 14.89 |
| p1 rises | 15.97 | 17.85 | 15.23 |

The clock generator draws 243 uW at tt (189 at ss_cold, 361 at ff_hot) with its estimated loads, in the same runs. The p2 stretch and the p2d delay are
RC delays of res_high_po and MIM, so they move less over the corners than inverter chains would, but
p1 still shrinks to 7.1 ns at ss_cold.

![Clock phases at tt](plots/phases_tt.png)

## Performance

Figures from the full `signoff run` of the clean-clone CI run of revision 9c470e0. Bold figures miss
their limit and stand in `signoff/pending`.

| parameter | condition | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|---|
| DC transfer error (% of FS) | x = -0.5 / +0.5, 128 cycles after 16, worst OTA1 offset added | <= 1.5 | 1.13 / 0.63 | 0.80 / 0.43 | 0.84 / 0.51 | 1.05 / 0.67 | extracted int1 |
| Analog power (mW) | VDDA, references and IBIAS | <= 5 at tt | 2.18 | 1.71 | 1.96 | 2.73 | extracted int1 |
| int1 settling to 0.2% (ns) | 0.6 V step, int2 and summer attached | <= 11 | 10.26 | 9.91 | 9.99 | 9.27 | extracted int1 |
| Overload recovery (cycles) | after 50 cycles at -1.25 / +1.25 FS | <= 20 | 7 / 10 | 11 / 7 | 10 / 7 | 8 / 13 | extracted int1 |
| Start-up (cycles) | supply ramp, and 3-cycle reset mid-run | <= 16 | 6 | 5 | 6 | 6 | extracted int1 |
| Phase margin int1 / int2 (deg) | lower of both phases | >= 45 | 63.5 / 82.8 | 61.7 / 85.7 | 66.4 / 88.9 | 66.7 / 82.0 | extracted int1 |
| Phase margin, CM loops (deg) | lowest | >= 45 | 89.1 | 80.4 | 85.8 | 92.4 | extracted int1 |
| 1 - a, int1 / int2 | leak | <= 0.054 | 0.012 / 0.019 | 0.011 / 0.018 | 0.015 / 0.023 | 0.015 / 0.022 | extracted int1 |
| OTA1 offset, input-referred (% of FS) | worst of 10 seeds | <= 1.0 | 0.84 | 0.71 | 0.81 | 0.87 | schematic |
| Peak SNDR, SFDR | model | >= 62 dB, >= 70 dBc | not built | | | | |

The settling curve below is from the schematic of the first circuit (`make plots` of that revision). It
was not redrawn for this one, because the plotting needs matplotlib, which this machine lacks.

![First integrator settling at tt, first circuit](plots/settle_tt.png)

## Blocks

| block | contents |
|---|---|
| flats_ota | PMOS-input symmetrical OTA, NMOS mirrors of ratio 1.5, no cascodes |
| flats_cmfb | switched-capacitor common-mode feedback, no static current |
| flats_bias | NMOS mirror from IBIAS, PMOS references for the tails and the CMFB |
| flats_bootstrap | bootstrapped gate drive for the input, x1 and x2 switches |
| flats_dac, flats_dac_unit | 7 units of 50 fF MIM a side with their input and reference switches |
| flats_int1, flats_int2 | integrators with Ci1 = 350 fF and Cs2 = Ci2 = 150 fF |
| flats_summer | passive feedforward summation C0 : C1 : C2 = 1 : c1 : c2, C0 = 280 fF, built of one unit square |
| flats_ladder | res_high_po string of 14 equal units, MIM decoupling, six capacitive dividers that copy the summing node's division for the references, and the preamplifier bias |
| flats_strongarm | preamplifier and StrongARM latch with an SR latch |
| flats_quantizer | seven comparators on the ladder |
| flats_clockgen | non-overlapping phases and their drivers |
| flats_dwa (rtl) | one-hot rotation of the thermometer code, count and pointer |
