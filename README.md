# FLATS

FLATS is a second-order switched-capacitor delta-sigma modulator IP in SKY130 for the phase-current
channels of an automotive motor-inverter controller. It samples at 40 MS/s with an oversampling ratio of
20 over a 1 MHz band, and its full scale is 1.2 V peak-to-peak differential. It is specified for at least
62 dB peak SNDR from -40 to 125 C on 1.62 to 1.98 V.

Each integrator uses a single-stage, uncascoded, PMOS-input symmetrical OTA sized for speed alone. Its
low DC gain (A0 of about 26 dB) is absorbed into the feedforward coefficients, which are computed from the
simulated leak a = ((A0+1)Ci + Cpi)/D and gain b = A0 Cs/D of each integrator, with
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
c1 = (a1 + a2)/b1 and c2 = a2^2/(b1 b2) the noise transfer function is (1 - a1 z^-1)(1 - a2 z^-1) and the
signal transfer function is 1, whatever the leak.

## Results

RESULTS_TABLE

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

The project needs these tools on the PATH: ngspice 45, Verilator, Icarus Verilog, Python 3 with pytest,
and `signoff`, the sign-off command of this workplace. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet, are
listed in `signoff/pending`, which CI prints.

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
