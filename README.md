# FLATS

FLATS is a second-order switched-capacitor delta-sigma modulator IP in SKY130 for the phase-current
channels of an automotive motor-inverter controller. It samples at 40 MS/s with an oversampling ratio of
20 over a 1 MHz band, and its full scale is 1.2 V peak-to-peak differential. It is specified for at least
62 dB peak SNDR from -40 to 125 C on 1.62 to 1.98 V.

Each integrator uses a single-stage, uncascoded, PMOS-input symmetrical OTA sized for speed alone. Its
low DC gain (37.0 dB for OTA1 and 34.6 dB for OTA2 at tt, against a floor of 26 dB) is absorbed into the
feedforward coefficients, which are computed by `tools/leak.py` from the simulated leak a = ((A0+1)Ci + Cpi)/D and gain b = A0 Cs/D of each integrator, with
D = (A0+1)Ci + Cs + Cps + Cpi.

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

All figures are schematic simulations (junction areas and estimated wire loads, no extracted layout)
from the full `signoff run signoff/flats.toml` of this revision, bench and corner as named. The model,
the layout and the logic flow are not built yet, so their rows stand in `signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| DC transfer, x = -0.5 / +0.5 (% of FS) | <= 1.5 | 0.40 / 0.05 | 0.22 / **1.87** | 0.32 / 0.24 | 0.30 / 0.05 | dc |
| Analog power (mW) | <= 5, tt | 2.04 | 1.62 | 1.87 | 2.53 | dc |
| Settling of int1, 0.6 V step to 0.2% (ns) | <= 11 | 2.68 | 3.47 | 3.90 | 3.00 | settle |
| Overload recovery (cycles) | <= 20 | 7 | 6 | 6 | 7 | overload |
| Phase margin int1, lower of both phases (deg) | >= 45 | 71.7 | 72.5 | 76.8 | 73.0 | stab |
| Phase margin int2, lower of both phases (deg) | >= 45 | 73.6 | 75.7 | 80.6 | 72.7 | stab |
| Phase margin of the CM loops, lowest (deg) | >= 45 | 90.2 | 78.8 | 89.0 | 92.2 | stab |
| Start-up, ramp and mid-run reset (cycles) | <= 16 | 5 | 7 | 5 | 5 | startup |
| Peak SNDR, SFDR, model agreement | | not built | | | | model |

Rows of the project's own, from the block budgets and the design review:

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| 1 - a of int1 | <= 0.054 | 0.0143 | 0.0126 | 0.0173 | 0.0174 | ota_char |
| 1 - a of int2 | <= 0.054 | 0.0188 | 0.0175 | 0.0223 | 0.0220 | ota_char |
| (Cps2 + Cpi2) / Ci2 | <= 0.3 | 0.247 | 0.219 | 0.218 | 0.284 | ota_char |
| Bootstrapped switch resistance, 0.45 to 1.35 V (kohm) | <= 2, ss_cold | | 0.44 | | | switch |
| Quantizer decisions at thresholds +-2 mV, wrong | 0, tt and ss_cold | 0 | **2** | | | quantizer_step |
| Comparator offset sigma (LSB at the summing node) | <= 0.1, tt | **0.139** | | | | comparator_offset |
| OTA1 offset, worst of 10 seeds, input-referred (% of FS) | <= 1.0 | 0.85 | 0.72 | 0.81 | **1.11** | ota_offset |

Bold figures miss their limit and are listed in `signoff/pending`. The OTA amplifiers have A0 of 37.0 dB
(OTA1) and 34.6 dB (OTA2) at tt, and OTA1's gain-bandwidth into its integrating-phase load is 704 MHz
(`ota_char`).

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

`make plots` redraws the PNG curves in `doc/plots` from the phases and settle benches at tt, and
`tools/make_quantizer_step.py` writes `benches/quantizer_step.sp` from gs and the summer's c1 and c2.

The project needs these tools on the PATH: ngspice 45, Verilator, Icarus Verilog, Python 3 with pytest,
and `signoff`, the sign-off command of this workplace. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet, are
listed in `signoff/pending`, which CI prints.

## Simulation cost

The whole modulator holds 669 transistors of the kit and the DWA logic through d_cosim. A 10-cycle run
of the dc deck at tt (ngspice 45 with `rusage all`, one other simulation on the machine) took 47.3 s of
analysis, so one clock cycle costs 4.7 s of one core, twice the 2.3 s that the architecture budgets.
Each ngspice start costs 18.7 s (0.6 s loading, 13.4 s expanding the kit's subcircuits and parameters,
4.7 s parsing), so each characterisation runs its blocks in one start.

The whole `signoff run` took 57 minutes of wall time for its rows on the 8 cores of this machine, the
eight dc runs of 144 cycles taking about 17 minutes each in parallel, and 8 minutes more for the planted
faults. That is over the 30 minutes that CI aims at, and a machine with 2 cores would need about four
times as long.

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block |
| rtl/ | the DWA logic and its co-simulation wrapper |
| benches/ | ngspice decks and command benches |
| tools/ | the leak calculation and other measurement code |
| tests/ | unit tests, logic testbenches, test cases and planted faults |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design review, design notes and datasheet |
