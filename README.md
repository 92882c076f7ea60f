# FLATS

FLATS is a second-order switched-capacitor delta-sigma modulator IP in SKY130 for the phase-current
channels of an automotive motor-inverter controller. It samples at 40 MS/s with an oversampling ratio of
20 over a 1 MHz band, and its full scale is 1.2 V peak-to-peak differential. It is specified for at least
62 dB peak SNDR from -40 to 125 C on 1.62 to 1.98 V.

Each integrator uses a single-stage, uncascoded, PMOS-input symmetrical OTA sized for speed alone. Its
low DC gain (38.6 dB for OTA1 and 34.6 dB for OTA2 at tt in `ota_char` on the extracted first integrator,
clean-clone CI run of 1078647, against a floor of 26 dB) is absorbed into the
feedforward coefficients, which are computed by `tools/leak.py` from the simulated leak a = ((A0+1)Ci + Cpi)/D and gain b = A0 Cs/D of each integrator, with
D = (A0+1)Ci + Cs + Cps + Cpi.

SNDR and SFDR come from a real-number SystemVerilog model of the loop (`model/`). It follows each
integrator through both phases: the charge moved through the switch resistance into an OTA with two
poles, a zero and a slew limit in the integrating phase, and the next stage's load in p1. Every figure
comes from block runs at the same corner and mismatch sample, made by the plain ngspice decks in
`model/` and the script `model/characterise.py` that runs them. The DWA logic runs inside that model in its own
testbench and goes through the stock OpenROAD flow (`flow/`).

## Block diagram

```
            +------------------------------ feedforward (u) ------------------------------+
            |                                                                            |
 INP/INN ---+--> [ int1: Cs1 = DAC, OTA1, Ci1 ] --x1--> [ int2: Cs2, OTA2, Ci2 ] --x2--+  |
            |         ^                         |                                    |  |
            |         |                         +----------- c1 ---------------+     |  |
            |         |                                                        v     v  v
            |   [ DAC, 7 units a side ] <-- sel[6:0] -- [ DWA logic ] <-- t[6:0] -- [ 7 StrongARM ] <-- y
            |                                                  |                        on a ladder
            |                                                  +--> D[2:0]
  CLK --> [ clock generator: p1, p1e, p2, p2d, strb ]   IBIAS --> [ bias ]   y = gs (u + c1 x1 + c2 x2)
```

The loop is a cascade of two delaying integrators with input feedforward (CIFF). With
c1 = (a1 + a2)/b1 and c2 = a2^2/(b1 b2) the noise transfer function is (1 - a1 z^-1)(1 - a2 z^-1) at the
corner the coefficients were set for (tt), and the signal transfer function is 1 at every corner.

## Results

Figures from the full `signoff run` of `signoff/flats.toml` and `signoff/flats_int1.toml` in the
clean-clone CI run (`.ci/run`) of revision 1078647, bench and corner as named. The first integrator
(flats_int1) is drawn, and every bench that holds it (dc, overload, startup, settle, stab, ota_char,
model) simulates its Magic extraction (capacitance only) with the other blocks as schematics. The
offset samples (ota_offset, and those inside dc) and the headroom bench use its schematic. Rows with 5
mismatch samples give their least and greatest figure. Bold figures miss their limit, are marked
failing and stand in `signoff/pending`, with the attempts made.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source | bench |
|---|---|---|---|---|---|---|---|
| DC transfer, x = -0.5 / +0.5, worst OTA1 offset added (% of FS) | <= 1.5 | 1.18 / 1.05 | 0.94 / 0.86 | 1.05 / 0.96 | 1.34 / 1.24 | extracted int1 | dc |
| Model against transistors, x = -0.5 / +0.5 (% of FS) | <= 1.0 | 0.13 / 0.01 | 0.26 / 0.04 | 0.27 / 0.05 | 0.23 / 0.35 | model, extracted int1 | dc |
| Analog power (mW) | <= 5, tt | 2.13 | | | | extracted int1 | dc |
| Settling of int1: 0.6 V step, to within 0.2% of its settled value, from the rise of p2d (ns) | <= 11 | 7.00 | 8.48 | 8.18 | 7.90 | extracted int1 | settle |
| Overload recovery, x = -1.25 / +1.25 (cycles) | <= 20 | 9 / 11 | 17 / 10 | **21, failing** / 11 | 9 / 9 | extracted int1 | overload |
| Phase margin int1, lower of both phases (deg) | >= 45 | 70.3 | 68.9 | 73.1 | 72.8 | extracted int1 | stab |
| Phase margin int2, lower of both phases (deg) | >= 45 | 83.0 | 85.9 | 89.2 | 82.3 | extracted int1 | stab |
| Phase margin of the CM loops, lowest (deg) | >= 45 | 87.9 | 79.2 | 84.6 | 91.6 | extracted int1 | stab |
| Start-up, ramp and mid-run reset (cycles) | <= 16 | 6 | 5 | 6 | 7 | extracted int1 | startup |
| Peak SNDR, 1 MHz, noise estimate (dB) | >= 62 | 66.5 to 67.8 | 66.7 to 68.8 | 66.2 to 67.4 | 65.3 to 67.0 | model | model |
| SFDR at -6 dBFS (dBc) | >= 70 | 70.1 to 78.8 | 73.3 to 78.6 | 71.6 to 77.3 | **69.6, failing** to 77.5 | model | model |
| DWA testbench failures, and unknown outputs after reset | 0 | 0, 0 | | | | logic | dwa |
| Routing violations / setup / hold slack (ns) of the DWA flow | 0 / >= 0 / >= 0 | 0 / 0.687 / 0.095 | | | | slow and fast Liberty | flow |

Overload recovery is the first cycle after the overload from which both states stay inside their
windows for 8 consecutive cycles, judged at zero input over the 32 cycles after it. Each window is the
integrator's largest state once a cycle over one period of a -2 dBFS tone in the same run. The model's
agreement is the difference of the mean codes. SFDR misses 70 dBc: 69.64 dBc at ff_hot sample 1, and
67.42 dBc at worst over 20 seeds of comparator thresholds and DAC units (sfdr_spread below). Both rows
stand in `signoff/pending`. The stretch rows (66 dB, 76 dBc) miss in 1 and 10 of the 20 samples. The
model's curves and block figures are in `doc/datasheet.md`.

Rows of the project's own, from the block budgets and the design review, in the same run:

| row | limit | tt | ss_cold | ss_hot | ff_hot | source | bench |
|---|---|---|---|---|---|---|---|
| Cycles with D unlike the DAC units (dc, overload, startup) | 0 | 0 | 0 | 0 | 0 | extracted int1 | dc, overload, startup |
| Model's settling of the settle step against the transistors' (ns) | <= 0.5 | 0.26 | **1.72, failing** | 0.49 | 0.48 | model, extracted int1 | settle |
| Model's next-cycle x1 against the transistors', rms, x = -0.5 / +0.5 (mV) | <= 1.2 | 0.67 / 0.35 | 0.67 / 0.79 | 0.61 / 0.56 | 1.11 / 0.58 | model, extracted int1 | dc |
| Peak SNDR of the model without mismatch (dB) | >= 62, tt | 67.4 | | | | model | model |
| Least SFDR over seeds 1 to 20 of comparator thresholds and DAC units (dBc) | >= 70 | | | 70.07 | **67.42, failing** | model | sfdr_spread |
| Selection margin to p2d, least of dc / overload / startup (ns) | >= 0 | 2.08 / 2.19 / 2.16 | 1.41 / 1.65 / 1.46 | 2.15 / 2.25 / 2.11 | 2.02 / 2.16 / 2.26 | extracted int1 | dc, overload, startup |
| int2's loop leak 1 - a2, fitted once a cycle in dc | <= 0.054 | 0.0188 | 0.0184 | 0.0237 | 0.0219 | extracted int1 | dc |
| int2's lowest summing node against VCMI (V) | >= -0.3 | -0.275 | -0.213 | -0.207 | -0.280 | extracted int1 | dc |
| Bootstrap turn-off charge, worst of 0.45, 0.9, 1.35 V (fC) | <= 30 | 19.2 | 13.1 | 17.2 | 25.0 | schematic | bootstrap_turnoff |
| 1 - a of int1 | <= 0.054 | 0.0135 | 0.0119 | 0.0161 | 0.0163 | extracted int1 | ota_char |
| 1 - a of int2 | <= 0.054 | 0.0189 | 0.0178 | 0.0230 | 0.0220 | extracted int1 | ota_char |
| (Cps2 + Cpi2) / Ci2 | <= 0.3 | 0.248 | 0.219 | 0.218 | 0.278 | extracted int1 | ota_char |
| OTA1 offset, worst of 10 seeds, input-referred (% of FS) | <= 1.0 | 0.572 | 0.482 | 0.550 | 0.595 | schematic | ota_offset |
| Bootstrapped switch resistance, 0.45 to 1.35 V (kohm) | <= 2, ss_cold | | 0.435 | | | schematic | switch |
| Switch headroom over the rule, signal / fixed nodes (V) | >= 0, ss_cold | | **-0.252, failing** / 0.073 | | | schematic | headroom |
| Quantizer decisions at thresholds +-2 mV, wrong | 0 | 0 | 0 | | 0 | schematic | quantizer_step |
| Comparator offset sigma (LSB at the summing node) | <= 0.1, tt | 0.0987 | | | | schematic | comparator_offset |
| DAC unit sigma, 10 samples of 7 units a side (%) | <= 0.1, tt | 0.0994 | | | | kit model | dac_units |

The selection margin is the least over the cycles of the rise of p2d less the last edge of any DAC
selection. int2's summing node keeps only 20 to 25 mV of its 0.3 V at tt and ff_hot.

The drawn first integrator is 196.8 by 192.8 um, passes KLayout's and Magic's DRC and matches its
schematic in LVS (`signoff/flats_int1.toml`). Its picture is in `doc/plots/flats_int1_layout.png`.

![flats_int1 layout](doc/plots/flats_int1_layout.png)

## Ports

| port | direction | level |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| VDDD, VSSD | supply | DWA logic and outputs, same range |
| INP, INN | input | common mode 0.9 V, full scale 1.2 Vpp differential |
| VREFP, VREFN | input | 1.2 V and 0.6 V (DAC levels of +-0.6 V differential) |
| VCM, VCMI | input | 0.9 V output common mode, 0.3 V OTA input common mode |
| IBIAS | input | 20 uA into the IP |
| CLK | input | 40 MHz, 50% duty cycle |
| RST_N, DWA_EN | input | logic levels on VDDD |
| D[2:0] | output | code 0 to 7 (level (2k-7)/7 FS), new every cycle |

## Use

Two commands do all the set-up on a fresh machine:

- `make typ` builds the DWA logic for co-simulation and simulates the whole modulator at the typical
  corner, printing the DC transfer figures.
- `make test` runs the project's own tests, then `signoff run` on each configuration in `signoff/`.

`make layout` draws the first integrator (`layout/flats_int1.py`, klayout.db) into `build/layout`, runs
`signoff run signoff/flats_int1.toml` (DRC, LVS, extraction and its own row) and the settle bench on the
extracted netlist. `make build`, and so CI, draws the GDS too, because `signoff/flats.toml` simulates
the extracted first integrator in every bench that holds it. `make crossings` runs each block's
shortest bench at the crossings of the ranges from `crossings/flats_crossings.toml`, outside CI.
`make layout-plot` draws the picture of the layout, and `tools/make_quantizer_step.py` writes
`benches/quantizer_step.sp` from gs and the summer's c1 and c2.

The model and the logic have their own targets:

- `make model CORNER=ss` runs the block characterisation and the model at every corner of that
  process (ss_cold and ss_hot), or at one named corner, without mismatch unless `SAMPLES=N` is given,
  and prints peak SNDR and SFDR. Its runs are kept in `build/model/runs`.
- `make model-records CORNER=ff_hot` takes the block figures of the last `make model` at that corner
  and runs the long records that CI cannot hold: SNDR and SFDR from -60 to 0 dBFS and the DC transfer
  from -1 to +1 FS. It writes `doc/model_records_CORNER.md`, failures too.
- `make flow-bridges` reads the routed DWA logic at the Liberty corner of each analog corner and
  writes the bridge delays of the whole-modulator benches into `spice/flats_dwa_bridges.spice`, which
  is committed. The flow bench fails when the committed file differs from what the flow routes.
- `make dwa` runs the DWA testbenches (around the model, directed and random, recovery, and the
  Icarus reset test) and the OpenROAD flow (`make flow`, into `build/flow`).
- `make plots` redraws the PNG curves in `doc/plots`: the phases at tt, the extracted settling at
  `SETTLE_CORNER` and the model's spectrum, SNDR sweep and DC transfer from the records at `CORNER`.
  It needs matplotlib, which CI does not install, since no check draws.

The project needs these tools on the PATH: ngspice 45, Verilator, Icarus Verilog, Magic, Netgen,
KLayout (and the klayout module in `$PYTHON_EXE`), OpenROAD with its flow scripts in `$FLOW_HOME` and
Yosys, Python 3 with pytest and NumPy, and `signoff`, the sign-off command of this workplace. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Rows that are not met yet,
and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Simulation cost

The whole modulator holds about 700 transistors of the kit and the DWA logic through d_cosim. Its decks
run KLU with a 0.2 ns maximum step. In the CI run below, dc's whole-modulator deck at tt (extracted
int1, 144 cycles) took 717 s, about 5.0 s a cycle, while the other benches' runs shared the 8 cores. The extracted first
integrator makes a cycle about 1.5 times as dear as the schematic (design notes, "Simulation speed").

The clean-clone run of `.ci/run` of revision 1078647 took 89.7 minutes of wall time on 8 cores and 467
CPU-minutes (user and system time of `/usr/bin/time -v`), with the unit tests (1.3 minutes), both
sign-off configurations and their planted faults (9.6 minutes). On 2 cores it would need about 234
minutes. Both are over the aims of 30 and 110 minutes, and stand in `signoff/pending` as ci_time. The
CPU-minutes of each bench over its runs in that CI run, from `tools/cost_table.py` on its folders (each
run is one thread, so its wall time is its CPU time), were:

| bench | runs | CPU-minutes |
|---|---|---|
| dc (144 cycles, 10 offset samples, block characterisation, model) | 8 | 144.2 |
| overload (133 cycles) | 8 | 86.5 |
| model (block characterisation, seven records) | 21 | 66.2 |
| sfdr_spread (nominal characterisation, 20 seeds of quantizer and DAC units, model) | 2 | 56.5 |
| startup (57 cycles) | 4 | 18.7 |
| settle (transistors, int1's characterisation, model) | 4 | 17.0 |
| settle, signoff/flats_int1.toml | 6 | 16.6 |
| stab | 4 | 8.9 |
| ota_char | 4 | 6.3 |
| comparator_offset | 1 | 5.2 |
| quantizer_step | 3 | 4.9 |
| ota_offset | 4 | 4.6 |
| flow, dwa, headroom, bootstrap_turnoff, switch, dac_units | 9 | 4.2 |
| rows in all | 78 | 439.9 |

In the same run, the model's block characterisation took about 186 s of the run of tt sample 1
(integrators 90, quantizer 87, input switch 5 and phases 4, from its files' times) and its seven
records 9 s. The machine's speed moves with its host's load, so costs compare only side by side in one
run.

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block |
| rtl/ | the DWA logic and its co-simulation wrapper |
| benches/ | ngspice decks and command benches |
| layout/ | the klayout.db script of the first integrator and its picture |
| crossings/ | the configuration of the crossings run, outside CI |
| model/ | the real-number SystemVerilog model of the loop and its testbench |
| flow/ | the OpenROAD flow settings, constraints and report script of the DWA logic |
| tools/ | the spectrum measurement, the leak calculation, the bridge delays, the loop figures of the whole-modulator runs, the cost table and the curves |
| tests/ | unit tests, logic testbenches, test cases and planted faults |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design review, design notes and datasheet |
