# FLATS datasheet

FLATS is a second-order switched-capacitor delta-sigma modulator for the phase-current channels of a
motor-inverter controller in SKY130. It samples at 40 MS/s, and with an oversampling ratio of 20 its
signal band is 1 MHz. The output is a 3-bit code every cycle, to be filtered and decimated by the chip.

This edition describes the first transistor-level circuit. Every figure below is a schematic simulation
with junction areas and estimated wire loads; none is from an extracted layout or from silicon, and the
real-number model that will give SNDR and SFDR is not built yet.

## Operation

The input is sampled on the seven DAC units of each side (Cs1 = 350 fF) during p1, with bottom-plate
sampling: the top plates open on p1e, 0.3 ns before the input switches open on p1. The comparators decide
on y = gs (u + c1 x1 + c2 x2) when strb rises, right after p1 falls. The DWA logic rotates their
thermometer code by a one-hot pointer, and on p2d each unit's bottom plate goes to VREFP or VREFN by its
selection, so that int1 integrates u - v. int2 and the summer sample x1 in the following p1, and the
pointer and D[2:0] advance on p1's rising edge.

RST_N low shorts both integrators differentially (summing nodes together, outputs together) and clears
the DWA pointer. Its release and DWA_EN are synchronised to the pointer's clock inside the logic. With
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

Times from the falling edge of p1, T = 25 ns, from the `phases` bench at tt (ss_cold and ff_hot in
brackets).

PHASES_TABLE

![Clock phases at tt](plots/phases_tt.png)

## Performance

PERFORMANCE_TABLE

![First integrator settling at tt](plots/settle_tt.png)

## Blocks

| block | contents |
|---|---|
| flats_ota | PMOS-input symmetrical OTA, NMOS mirrors of ratio 1.5, no cascodes |
| flats_cmfb | switched-capacitor common-mode feedback, no static current |
| flats_bias | NMOS mirror from IBIAS, PMOS references for the tails and the CMFB |
| flats_bootstrap | bootstrapped gate drive for the input, x1 and x2 switches |
| flats_dac, flats_dac_unit | 7 units of 50 fF MIM a side with their input and reference switches |
| flats_int1, flats_int2 | integrators with Ci1 = 350 fF and Cs2 = Ci2 = 150 fF |
| flats_summer | passive feedforward summation C0 : C1 : C2 = 1 : c1 : c2 |
| flats_ladder | res_high_po ladder with MIM decoupling and the preamplifier bias |
| flats_strongarm | preamplifier and StrongARM latch with an SR latch |
| flats_quantizer | seven comparators on the ladder |
| flats_clockgen | non-overlapping phases and their drivers |
| flats_dwa (rtl) | one-hot rotation of the thermometer code, count and pointer |
