# FLATS datasheet

FLATS is a second-order switched-capacitor delta-sigma modulator for the phase-current channels of a
motor-inverter controller in SKY130. It samples at 40 MS/s, and with an oversampling ratio of 20 its
signal band is 1 MHz. The output is a 3-bit code every cycle, to be filtered and decimated by the chip.

This edition describes the transistor-level circuit with its first integrator drawn, the real-number
model of the loop and the DWA logic through its flow. The whole-modulator, settling, stability and leak
figures simulate the Magic extraction of flats_int1 (capacitance only) with the other blocks as
schematics, with junction areas and estimated wire loads. SNDR and SFDR come from the model, whose
block figures are simulated at the same corner and mismatch sample. Its thermal noise is a .noise
estimate. None of the figures is from silicon.

## Operation

The input is sampled on the seven DAC units of each side (Cs1 = 350 fF) during p1, with bottom-plate
sampling: the top plates open on p1e, 0.3 ns before the input switches open on p1. The comparators decide
on y = gs (u + c1 x1 + c2 x2) when strb rises, right after p1 falls. The DWA logic rotates their
thermometer code by a one-hot pointer, and on p2d each unit's bottom plate goes to VREFP or VREFN by its
selection, so that int1 integrates u - v. int2 and the summer sample x1 in the following p1, and the
pointer and D[2:0] advance on p1's rising edge.

RST_N low shorts the outputs of each integrator together, ties the summing nodes of the first
integrator to VCMI and shorts those of the second together, and clears the DWA pointer. It asserts at
once, and its release is synchronised to the pointer's clock inside the logic, which releases the
integrators and the pointer together at the second rise of p1 (rst_sync_n). DWA_EN is synchronised
too. With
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

Figures from the full `signoff run` of the clean-clone CI run (`.ci/run`) of revision 1078647. Bold
figures miss their limit, are marked failing and stand in `signoff/pending`. Where a row takes 5
mismatch samples, the least and the greatest of them are given.

| parameter | condition | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|---|
| DC transfer error (% of FS) | x = -0.5 / +0.5, 128 cycles after 16, worst OTA1 offset added | <= 1.5 | 1.18 / 1.05 | 0.94 / 0.86 | 1.05 / 0.96 | 1.34 / 1.24 | extracted int1 |
| Model against transistors (% of FS) | mean code at x = -0.5 / +0.5 | <= 1.0 | 0.13 / 0.01 | 0.26 / 0.04 | 0.27 / 0.05 | 0.23 / 0.35 | model and extracted int1 |
| Analog power (mW) | VDDA, references and IBIAS | <= 5 at tt | 2.13 | | | | extracted int1 |
| int1 settling (ns) | 0.6 V step, to within 0.2% of its settled value, from the rise of p2d, int2 and summer attached | <= 11 | 7.00 | 8.48 | 8.18 | 7.90 | extracted int1 |
| Overload recovery (cycles) | after 50 cycles at -1.25 / +1.25 FS, 8 cycles inside (see below) | <= 20 | 9 / 11 | 17 / 10 | **21, failing** / 11 | 9 / 9 | extracted int1 |
| Start-up (cycles) | supply ramp, and 3-cycle reset mid-run | <= 16 | 6 | 5 | 6 | 7 | extracted int1 |
| Phase margin int1 / int2 (deg) | lower of both phases | >= 45 | 70.3 / 83.0 | 68.9 / 85.9 | 73.1 / 89.2 | 72.8 / 82.3 | extracted int1 |
| Phase margin, CM loops (deg) | lowest | >= 45 | 87.9 | 79.2 | 84.6 | 91.6 | extracted int1 |
| Peak SNDR (dB) | 1 MHz, -20 to -1 dBFS, noise estimate, 5 samples | >= 62 (66 stretch) | 66.5 to 67.8 | 66.7 to 68.8 | 66.2 to 67.4 | 65.3 to 67.0 | model |
| SFDR (dBc) | -6 dBFS at 331 kHz, DWA on, 5 samples | >= 70 (76 stretch) | 70.1 to 78.8 | 73.3 to 78.6 | 71.6 to 77.3 | **69.6, failing** to 77.5 | model |
| Least SFDR over 20 seeds (dBc) | as SFDR, comparator thresholds and DAC units of seeds 1 to 20 | >= 70 | | | 70.07 | **67.42, failing** | model |
| Model's settling against the transistors' (ns) | settle step, model from its own block runs | <= 0.5 | 0.26 | **1.72, failing** | 0.49 | 0.48 | model and extracted int1 |
| Model's next-cycle x1 against the transistors', rms (mV) | dc, x = -0.5 / +0.5, 128 cycles | <= 1.2 | 0.67 / 0.35 | 0.67 / 0.79 | 0.61 / 0.56 | 1.11 / 0.58 | model and extracted int1 |
| Selection margin to p2d (ns) | least over dc, overload and startup | >= 0 | 2.08 | 1.41 | 2.11 | 2.02 | extracted int1 |
| 1 - a, int1 / int2 | leak, ota_char | <= 0.054 | 0.013 / 0.019 | 0.012 / 0.018 | 0.016 / 0.023 | 0.016 / 0.022 | extracted int1 |
| int2's loop leak 1 - a2 | dc, fitted once a cycle | <= 0.054 | 0.019 | 0.018 | 0.024 | 0.022 | extracted int1 |
| int2's lowest summing node against VCMI (V) | dc | >= -0.3 | -0.275 | -0.213 | -0.207 | -0.280 | extracted int1 |
| Bootstrap turn-off charge (fC) | worst of 0.45, 0.9, 1.35 V | <= 30 | 19.2 | 13.1 | 17.2 | 25.0 | schematic |
| OTA1 offset, input-referred (% of FS) | worst of 10 seeds | <= 1.0 | 0.57 | 0.48 | 0.55 | 0.60 | schematic |
| Comparator offset sigma (LSB) | 10 seeds of all seven | <= 0.1 | 0.0987 | | | | schematic |
| Bootstrapped switch (kohm) | 0.45 to 1.35 V | <= 2 | | 0.44 | | | schematic |
| Switch headroom, signal / fixed nodes (V) | over the rule | >= 0 | | **-0.252, failing** / 0.073 | | | schematic |

Overload recovery is the first cycle after the overload from which both states stay inside their
windows (their largest state over one period of a -2 dBFS tone) for 8 consecutive cycles, judged at
zero input over the 32 cycles after the overload. The model agreement is the difference of the two
mean codes. The cycle-by-cycle comparison replays each cycle of the dc run in the model, from the
transistors' sampled x1 and x2, the input and D, and compares the model's states at the next cycle with
the transistors'. SFDR misses 70 dBc: 69.64 dBc at ff_hot sample 1, and 67.42 dBc at worst over 20
seeds of comparator thresholds and DAC units. Both rows stand in `signoff/pending`; the comparators'
random offsets set them (see the model section). The settling curve is drawn by
`tools/plot_curves.py --settle-run` from the tt settle run of `signoff/flats.toml` in the same CI run,
where it took 7.00 ns.

![First integrator settling at tt, extracted](plots/settle_tt.png)

## Model

The model (`model/`, SystemVerilog run by Verilator) follows each integrator through both phases. In
the integrating phase the charge that the DAC or input step puts on Cs and Cps moves through the switch
resistance into an OTA with A0, two poles, a zero and a slew limit, with Cpi on the virtual ground, over
the p2d window for int1 and the p2 window for int2. In p1 the output carries the next stage's sampling
capacitors, which join it empty, and int2 and the summer take x1 and x2 at the fall of p1e. The clock
edges come from the phases bench and the reference from the DAC plates, both at the same corner. The
tracking phase lags the input by R(vin) C of the bootstrapped switch. The summer, the seven thresholds
of the sample, the 14 DAC units of the sample and the DWA logic itself (`rtl/flats_dwa.sv`) close the
loop, and the .noise estimate of the first integrator is added as seeded samples.

A mismatch sample of the model is not one die. Each block is simulated in its own deck under the
sample's seed, and ngspice draws mismatch in the order in which a deck holds its devices, so the
thresholds, the DAC units and the OTAs of one sample are independent draws of the kit's mismatch rather
than the parts of one circuit.

Block figures of mismatch sample 1 at each corner, as the `model` bench printed them in the clean-clone
CI run of revision 1078647. The OTA figures are those of the integrating phase; a negative zero lies in the
right half-plane.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| OTA1 A0 / pole1 (MHz) / pole2 (MHz) / zero (MHz) | 85.9 / 5.90 / 347 / -1267 | 96.5 / 5.77 / 379 / -1261 | 70.4 / 5.23 / 294 / -1052 | 69.6 / 6.31 / 314 / -1084 |
| OTA1 unity crossing into its load (MHz) | 364 | 408 | 278 | 321 |
| OTA1 slope (V/us) | 189 | 180 | 153 | 157 |
| Cpi1 / Cps1 (fF) | 665 / 69.9 | 681 / 71.3 | 645 / 71.2 | 657 / 69.5 |
| OTA2 A0 / pole1 (MHz) / pole2 (MHz) / zero (MHz) | 53.6 / 9.62 / 1191 / -5428 | 57.8 / 9.00 / 1457 / -3974 | 45.0 / 8.40 / 1149 / -3628 | 46.1 / 10.59 / 1054 / -4855 |
| OTA2 slope (V/us) | 374 | 267 | 260 | 357 |
| reference at the DAC plates (V) | 0.5971 | 0.5974 | 0.5975 | 0.5968 |
| input noise in band (uV rms, estimate) | 64.6 | 52.3 | 72.8 | 82.9 |
| peak SNDR (dB) / SFDR at -6 dBFS (dBc) | 67.1 / 70.1 | 67.6 / 73.3 | 66.4 / 71.6 | 66.8 / **69.6, failing** |

The slope is the largest rate of x1 and x2 in the characterisation's steps, which settle linearly, so
it is a lower bound of the slew rate and the model's slewing is pessimistic. The noise estimate exceeds
the plan's 70 uV at 125 C, mostly through OTA1's NMOS loads and mirrors.

With mismatch, the comparator offsets move each threshold from its nominal place by up to 0.26 LSB
(0.091 LSB rms over the 140 thresholds of seeds 1 to 20 at ff_hot, `sfdr_spread` in the same run), and
the second-order NTF suppresses the resulting harmonics by only 39 dB at 662 kHz and 32 dB at 993 kHz.

Long records of the model at ff_hot (`make model-records CORNER=ff_hot`, doc/model_records_ff_hot.md),
made on revision e25a4b0 by the former model, which followed the integrating phase alone, and with
OTA1's former 1 um mirrors; they are not yet redrawn for today's model and circuit:

![Output spectrum at -6 dBFS, ff_hot](plots/spectrum_ff_hot.png)

![SNDR and SFDR against input amplitude, ff_hot](plots/sndr_ff_hot.png)

![DC transfer, ff_hot](plots/dc_transfer_ff_hot.png)

## DWA logic

flats_dwa rotates the thermometer code by a registered one-hot pointer. Its self-checking testbench
around the model (`tests/dwa/tb_flats_dwa_model.sv`) drives it with the model's own codes over 20,000
cycles of a tone that grows from -40 to +1 dBFS, and checks every cycle. The stock OpenROAD flow
(`flow/`, sky130_fd_sc_hd, 90 by 90 um) meets the 25 ns clock at the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) Liberty corners with a 5% derate. The set_max_delay from t to sel is the time from the
comparators' decision at ss_cold (1.26 ns after p1 falls) to the earliest rise of p2d over the corners
and crossings (3.45 ns, ff_hot). Figures of the flow and of the testbenches
in the clean-clone CI run of 1078647:

| row | limit | figure |
|---|---|---|
| testbench failures (model, directed, random, recovery) | 0 | 0 |
| unknown outputs after reset (Icarus) | 0 | 0 |
| routing violations | 0 | 0 |
| worst setup slack (ns) | >= 0 | 0.687 (t to sel, slow) |
| worst hold slack (ns) | >= 0 | 0.095 (fast) |

The whole-modulator benches take the routed delays of the logic at the Liberty corner of their analog
corner (tt_025C_1v80, ss_n40C_1v60, ss_100C_1v60, ff_100C_1v95), from `spice/flats_dwa_bridges.spice`,
which `make flow-bridges` writes. The routed t to sel delay is 0.72 ns at tt and 1.43 ns at
ss_n40C_1v60, without the derate. Every whole-modulator bench prints the least time from the last
selection edge to the rise of p2d (least over dc, overload and startup in the clean-clone CI run of 1078647: 2.08 ns at tt and 1.41 ns at ss_cold).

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
