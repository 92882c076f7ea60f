# Design notes

Failures met while designing, each with its cause and the fix. All figures are schematic runs of the
named bench at the named corner.

## Feedforward coefficients

The summer's ratio comes from `tools/leak.py` on the tt figures of the `ota_char` bench, kept in
`doc/leak_figures.toml`. That run gave A0 = 37.0 dB (OTA1) and 34.6 dB (OTA2), Cpi1 = 186.8 fF,
Cps1 = 17.7 fF, Cpi2 = 28.7 fF and Cps2 = 8.4 fF. The tool gave:

| figure | value |
|---|---|
| a1, b1 | 0.98570, 0.96482 |
| a2, b2 | 0.98117, 0.95992 |
| c1 | 2.0386 |
| c2 | 1.0395 |

The first cut used a1 = a2 = 0.95 and b1 = b2 = 1 (c1 = 1.90, c2 = 0.9025) until these figures existed.

## Clock generator

- The first p1e led p1 by 1.15 ns at tt and 1.7 ns at ss_cold, against 0.3 ns, and p1 was high for
  only 8.5 ns. The delay inverters had 1 um channels. With 0.3 um p1e falls 0.39 ns ahead of p1 at tt and 0.59 ns
  at ss_cold (`phases` bench).
- The stretch RC first ended p2 15.9 ns after p1 fell. The resistor was shortened from 30 um to 20 um,
  which puts the end of p2 at 15.4 ns (tt), 17.0 ns (ss_cold) and 14.8 ns (ff_hot).

## OTA and integrators

- The first OTA had an input pair of L = 0.15 um and small NMOS diode loads. At ff_hot the PMOS
  threshold is only 0.42 V while the diodes sat at 0.80 V, so the pair went into triode (25 mV across
  it), int1's loop gain fell to 9 dB and settling took 11.15 ns. With L = 0.18 um and wide diodes the
  diode node sits at 0.66 V and settling takes 3.0 ns (`settle`, ff_hot).
- The input pair of OTA1 is sized for offset (W = 160 um), so Cpi1 is 187 fF and the feedback factor in
  the integrating phase is about 0.39. The loop still crosses over at 300 to 410 MHz (`ota_char`).
- The CMFB switches at the outputs and the output reset switch are LVT transmission gates at mid-rail.
  At ss_cold only the PMOS conducts, about 0.19 V over its threshold, which meets the fixed-node rule but
  not the 0.3 V signal-node rule. The CM loop still works there. This stands in the headroom item of
  the pending list.

## Quantizer

- A NAND SR latch straight on the StrongARM's latch nodes loaded them unequally with its stored state,
  which gave more than 2 mV of systematic offset. An equal inverter on each node ahead of a NOR latch
  fixed it.
- With 2/0.15 latch devices the offset sigma was 3.8 mV (0.13 LSB). At 3/0.3 it is 2.8 mV, and the
  decision time at ss_cold rose from 0.7 to 0.9 ns.
- The comparator inputs added about 38 fF each to the summing node, so gs came out at 0.146 against
  0.17. C0 went to 105 fF and the ladder was set to the measured gs.
- Reset switches of 1/0.35 did not reset the summer's plates within p2d, and about 4% of the last y
  remained. They are now 3/0.35 on the bottom plates and 6/0.35 on the top plates.
- Kickback collapsed y. After p1 falls both plates of C0, C1 and C2 float, so the summing node holds y on
  little more than the comparators' gates. Each StrongARM input gate gains its channel charge at the
  strobe, which took the common mode from 1.28 V to 0.60 V and shrank y by half, while the ladder taps
  stayed put. The outer thresholds scaled outwards, and `quantizer_step` counted 47 wrong decisions of
  203 at tt. Each comparator now has a continuous preamplifier, whose gate load does not change at the
  strobe, with equal signal and reference pairs on their own tails. At tt the count is 0, and y moves
  less than 5 mV during a decision.
- Source followers ahead of the latches were tried first and gave 22 wrong decisions, because the
  latches' channel charge pulled the follower outputs down and the floating summing node followed.
- A reference pair of twice the signal pair's area gave unequal gm in moderate inversion and scaled the
  thresholds about 4% outwards. The pairs are now equal.
- About half of the summing node's capacitance is now preamplifier gate, which does not follow the MIM
  corner. gs moves about 7% between the capacitor corners while the ladder's span does not, so the
  outer thresholds miss by about 4 mV at ss_cold and ff_hot (2 and 4 wrong decisions). This stays open.

## Whole modulator

- `dc` misses at ss_cold, x = +0.5, with 1.87% of FS (the full `signoff run` of this revision). The
  other seven points give 0.05 to 0.40%. With the first quantizer the miss was at x = -0.5 (2.83%) and
  x = +0.5 gave 0.75%, so the error moves with the quantizer, although an error in the quantizer alone
  should be shaped away at DC. The cause is not found yet. This is the first recorded attempt.
- The OTA1 offsets of the 10 seeds lean negative at every corner (for example -4.9 to +4.4 mV at tt,
  seven of ten below -0.6 mV), which points to a systematic part, such as charge injection of the reset
  switch, on top of the mismatch. At ff_hot the worst is 6.6 mV, 1.11% of FS, over its own 1.0% budget.

## Planted faults

- The first logic fault took out the one-hot repair. Verilator's lint then stopped the build on the
  unused validity signal, so the fault ended in a build error rather than a failing test. The planted
  slip is now a one-hot test that forgets the all-zero case, which the recovery testbench catches.
- The first circuit fault set the OTA mirror length to 5 um. At ss_cold the stab bench then stopped on
  a common-mode loop that is regenerative at low frequency, which is no catch. The bench now reports
  such a loop as -180 deg of margin, and the fault is a 2 um mirror.

## DWA logic and co-simulation

- Icarus 13 returns 1 from `$isunknown` on a concatenation of known bits. The reset test uses
  `(^{sel, d}) === 1'bx`.
- Icarus rejects a constant seed in `$urandom(seed)`, so the testbenches draw from their own xorshift
  generator and both simulators see the same sequence.
- vlnggen names its library after the first `.v` file and writes a file called `.so` when it gets only
  `.sv` files. The build links the wrapper in as a `.v` file.
- The bench script first exited inside a command substitution, so a missing log still printed zero
  failures. It now reads every figure in the main shell and fails when a simulator exits with an error.
- Verilator starts every flop at 0, and an asynchronous reset that is low from time 0 never sees an
  edge, so the pointer is all-zero until the first clock edge. The one-hot repair loads position 0 on
  that edge.

## Simulation speed

- With XSPICE devices in the deck, ngspice cuts the transient tolerance trtol from 7 to 1, and the
  whole modulator took about 7.8 s a cycle. `xtrtol=7` restores the usual value and halved the cost.
- A print step of 0.1 ns also caps the time step at 0.1 ns. The whole-modulator decks use 1 ns.
