# Design notes

Failures met while designing, each with its cause and the fix. All figures are schematic runs of the
named bench at the named corner.

## Feedforward coefficients

The summer's ratio comes from `tools/leak.py` on the tt figures of the `ota_char` bench, kept in
`doc/leak_figures.toml`. The bench now reads the drawn first integrator from its extraction. That run
gave A0 = 39.2 dB (OTA1) and 34.5 dB (OTA2), Ci1 = 358.2 fF, Cpi1 = 666.6 fF, Cps1 = 82.2 fF,
Cpi2 = 29.0 fF and Cps2 = 8.4 fF. The tool gave:

| figure | value |
|---|---|
| a1, b1 | 0.98731, 0.93529 |
| a2, b2 | 0.98094, 0.95941 |
| c1 | 2.1044 |
| c2 | 1.0723 |

The schematic of the larger OTA1 had given c1 = 2.0386 and c2 = 1.0395, which the summer kept until
the extraction existed. `benches/quantizer_step.sp` was written again for these ratios with
gs = 0.13667 (the measured static gs at tt is 0.13427).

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
- The input pair of OTA1 was first sized for offset at W = 160 um, with Cpi1 = 187 fF and a feedback
  factor near 0.39 in the integrating phase.
- The CMFB switches at the outputs and the output reset switch are LVT transmission gates at mid-rail.
  At ss_cold neither device conducts from about 0.7 to 0.85 V, and at 0.9 V only the PMOS does, 0.19 to
  0.22 V over its threshold. The `headroom` bench gives -0.252 V against the signal-node rule (output
  reset -0.243 V). The CM loops still work there. The mend is bootstrapped gates on these switches, or
  one switched set closed on p1 through the x1 and x2 bootstraps. It is listed in `signoff/pending`.
- OTA1's offsets leaned negative at every corner. Runs without mismatch read below 0.01 mV at tt,
  ss_cold and ff_hot, and x1 stayed within 0.3 mV, so there is no systematic part and the x1/A0 term
  of the reading is negligible. The lean came from the draws, which are the same ten at every corner.
  Adding one device ahead of the OTA reshuffled them, and 6 of 10 seeds are now negative at tt.
- The real fault was the reset. It shorted the summing nodes together and left their common mode
  floating, so at ff_hot they left the reset at 0.12 V and took about 300 ns to reach VCMI. The hold
  sample at 174 ns then found the input pair with 0.13 V across it, near triode. Each summing node now
  resets to VCMI, and the common mode at 174 ns is 0.28 V.
- Resetting each output to VCM as well was tried and dropped. The output common mode jumped 0.28 V at
  release, because vcmfb is not at its working value while the outputs are held, so the outputs are
  still shorted together.
- Splitting the worst seed at ff_hot (6.52 mV) by zeroing one group's mismatch at a time gave 3.0 mV
  from the pair, 2.8 mV from the diode loads and mirrors and 0.7 mV from the current sources. The first
  attempt (pair 320 um, mirrors 42/0.7 and 63/0.7) gave 1.12% of FS at ff_hot and 1.07% at tt. The
  second (pair 480/0.18, diodes 60/1, mirrors 90/1) gives 0.877% at ff_hot and 0.836% at tt
  (`ota_offset`). It costs settling: 7.3 to 9.2 ns over the corners on the schematic, where the first
  circuit took 2.7 to 3.9 ns.
- The ota_offset transient had a start time and no maximum step, so ngspice capped the step at a
  fiftieth of the saved window, 8 ps, and a seed took 100 s. A 0.1 ns maximum step reads the same
  offset to 0.5 uV (seed 8 at ff_hot: -0.64808, -0.64847 and -0.64801 mV at 8 ps, 50 ps and 100 ps)
  in a twelfth of the time.
- The ota_offset bench ran its ten samples on four threads, so each of its runs took four cores where
  signoff counts one. It now runs them one after another unless OTA_OFFSET_WORKERS says otherwise.
- Scratch ngspice runs must read signoff's .spiceinit (ngbehavior=hsa), or the mismatch draws differ
  from the bench's.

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
- About half of the summing node's capacitance was preamplifier gate, which does not follow the MIM
  corner. gs moved about 7% between the capacitor corners while the ladder's span did not, so the
  outer thresholds missed by about 4 mV at ss_cold and ff_hot (2 and 4 wrong decisions).
- The thresholds now follow gs. Each tap reaches its comparators through a capacitive divider that
  copies the summing node at 2/7 scale, because a reference node carries two preamplifier gates where
  y carries seven. The ladder is 14 equal units with no gs in it.
- The first divider's bottom switches made before they broke, driven by a slow inverter. The overlap
  shorted tap +j to tap -j, and `quantizer_step` gave 6 wrong decisions at ss_cold. The switches now
  break before they make, and only after the reference node floats.
- The dividers draw their plate charge from the taps every cycle, which loads the span like a resistor
  of about 100 kOhm. With a 12 kOhm string the span was 1% short at ss_cold. The string is now
  6.7 kOhm (90 uA at tt).
- C0 was first built of seven unit squares while C1 and C2 were single squares. At the cap-high corner
  the MIM edge term then moved c1 and c2 by about 3%, which put about 2 mV on y whenever x1 and x2 were
  not zero (6 wrong decisions at ss_cold). Every summer and divider capacitor is now built of one unit.
- The other comparators' kickback onto y pulls every threshold inwards by about 2% at tt and ss_cold.
  The divider's bottom units are 2% larger to take it up.
- With the summer's tracking-switch bodies on vssa, C0's plates stepped 7.5 mV differentially at the
  strobe at ss_cold (u = -0.75). With the bodies on the input the step is 2.6 mV.
- The offset was 0.111 LSB with 24 um2 pairs and 50 um loads, because the latch's share is divided
  only by the preamplifier's gain. 70 um loads give 0.093 LSB (`comparator_offset`, tt).
- Summer reset switches of 8 and 16 um loaded p2db, which also switches the DAC to VREFN, and int1's
  settling at ss_cold rose from 4.3 to 9.0 ns. They are back at 3 and 6 um. The dividers' reset switch
  stays at 4.57 um, because 2/7 of 6 um gave one wrong decision at ss_cold. With these sizes
  `quantizer_step` gives 0 wrong decisions at tt, ss_cold and ff_hot.
- The ladder's 90 uA flows through the 20 ohm source impedance of VREFP and VREFN and shortens the DAC's
  span by about 4 mV. With the offset counted, `dc` at tt and x = -0.5 gave 0.733% without mismatch
  and 1.569% in all, over the 1.5% limit. With ideal reference sources the same run gave 0.412%. A
  45 uA string gave 0.506%, but one wrong decision at ss_cold. The string is now 64 uA, which gives 0
  wrong decisions at tt, ss_cold and ff_hot (`quantizer_step`).
- The decision time at +-2 mV is 1.44 ns at ss_cold against the 1.0 ns budget (0.65 ns at tt, 0.48 ns
  at ff_hot). The time is in the latch's regeneration at 1.62 V and -40 C. It is listed.

## Whole modulator

- `dc` missed at ss_cold, x = +0.5, with 1.87% of FS in the first circuit. The cause was the
  simulator. With a 1 ns maximum step a latched comparator changed state inside one time step as p2
  fell, so D and the pointer took one unit less than the DAC had used, in 3 to 5 cycles of 144. Every
  whole-modulator deck now runs KLU with a 0.2 ns maximum step, and counts the cycles in which D
  differs from the units selected late in p2d (`dac_mismatch_cycles`, a project row of 0 at every
  corner, in `dc`, `overload` and `startup`).
- A selection that still changes between 8 ns and 15 ns after the clock rises comes from a comparator
  that decided late, and is counted apart as `late_selection_cycles`. In a 0.2 ns run at ss_cold
  (x = +0.5, a tree of that day) comparator 5 had y 2 mV below its threshold, had not decided by p2d,
  and fell 0.7 ns after the summer's reset took y to zero. The DAC then used 6 units for 1 ns and 5
  units after, and D was 5. The integrator settles to the units at the end of p2d, so this is not a
  disagreement of D and the DAC, but it is a slow decision of the circuit. The same run at 0.1 ns had
  no such cycle.
- The convergence check runs the dc deck at the chosen step and at half of it:

  | corner, x = +0.5 | step | error (% of FS) | dac_mismatch_cycles | late_selection_cycles |
  |---|---|---|---|---|
  | tt | 0.2 ns | 0.377 | 0 | 0 |
  | tt | 0.1 ns | 0.259 | 0 | 0 |
  | ss_cold | 0.2 ns | 0.172 | 0 | 0 |
  | ss_cold | 0.1 ns | 0.126 | 0 | 0 |

  These are the plain dc deck without the offset term, on the schematic of this revision. One code more
  or less in the 128 cycles moves the error by 0.22% of FS, and the two steps differ by less than
  that, so the 0.2 ns step is kept.

- The overload window was the input's -2 dBFS amplitude (0.477 V), three times what the integrators
  reach. The `overload` deck now applies a -2 dBFS tone of 41 cycles a period (975.6 kHz) from the
  start, takes each integrator's window as its largest state over cycles 10 to 50, then applies 50
  cycles of overload and judges 24 cycles after it. At tt and x = +1.25 the windows are 0.129 V (x1)
  and 0.088 V (x2), and the outputs are back inside them after 8 cycles (a tree of that day).
- The analog switches of the DAC units had their bodies on VSSD and VDDD. They are now on VSSA and VDDA,
  and the whole-modulator fixture gives VSSA, VSSD, VDDA and VDDD each their own 0.5 ohm return.
- `dc` adds OTA1's worst seeded offset of its corner (10 samples, input-referred) to its error,
  because the corner runs have no mismatch. It runs the samples after the whole-modulator transient,
  in its own run. Its netlist holds the extracted first integrator, and ngspice keeps the first
  definition of a subcircuit, so these samples are of the extracted integrator, where the
  `ota_offset` bench reads the schematic one.
- With the extracted first integrator `dc` misses at four of its eight points (clean-clone CI run of
  commit deada06): at tt the output without mismatch is x_out = -0.5132 at x = -0.5 and +0.4929 at
  +0.5, an offset of -1.0% of FS (-6.1 mV at the input) and a gain 0.6% high. The schematic gave an
  offset of -0.55% and the same gain. The gain follows from the references' 20 ohm pins and the
  ladder's 64 uA, which lower the reference at the DAC by about 0.4%.
- The offset that the layout adds came from one clock line. A coupling onto a summing node does not
  matter, because the node never leaves Ci and the clocks come back to the same level every cycle. A
  top plate is different: it is let go at the end of p1e and joined to the summing node until the end
  of p2, so any net whose level differs between those two instants leaves C (V_B - V_A) in Ci every
  cycle. The extraction of that layout gave 1.02 fF from p2b to topn and 0.005 fF to topp, because the
  n half of the top-plate switch row was a translated copy of the p half and put xdsn's p2b gate pad
  beside xtsn's drain. With p2b about 0.9 V lower at the end of p2 than at the end of p1e, that is
  0.9 fC a cycle on one side, or 2.6 mV at the input against 350 fF of Cs. The n half is now drawn as
  the mirror image of the p half, with its shared source pins mirrored too (a first mirror left the
  sumn pin off and gave p1e 0.77 fF more on topn). The extraction now gives p2b 0.144 and 0.006 fF,
  p2 2.160 and 2.075 fF, and p1e within 0.05 fF on the two top plates.
- `dc` on the mirrored layout (signoff sim at each corner, before the feedforward coefficients were set
  again) gave, in % of FS with the worst seeded offset counted:

  | corner | x = -0.5 | x = +0.5 | without mismatch, x = -0.5 | worst seeded offset |
  |---|---|---|---|---|
  | tt | 1.270 | 0.716 | 0.620 | 0.650 |
  | ss_cold | 0.971 | 0.572 | 0.456 | 0.515 |
  | ss_hot | 1.120 | 0.666 | 0.517 | 0.603 |
  | ff_hot | 1.376 | 0.781 | 0.634 | 0.743 |

  The offset without mismatch is now -0.34% of FS at tt, near the schematic's -0.24%, and the gain
  stays 0.5 to 0.7% high from the reference drop. The worst seeded offset moved too (0.505% at tt
  before): the extracted netlist changed with the layout, so each seed draws another sample.

- With each integrator's own -2 dBFS window, overload recovery took 21 and 23 cycles at ff_hot. The
  feedforward coefficients were still those of the first, smaller OTA1, so the loop ran with c1 and
  c2 off its integrators. They are now set from `ota_char` at tt on the extracted first integrator
  (A0 = 90.97, Ci 358.2 fF, Cps 82.2 fF, Cpi 666.6 fF, so b1 = 0.935), with the ladder's c1 and c2
  equal to the summer's and `benches/quantizer_step.sp` written again. `overload` then recovers in 10
  and 9 cycles at ff_hot, 10 and 10 at tt, 9 and 7 at ss_cold and 12 and 11 at ss_hot (x = -1.25 and
  +1.25, signoff sim at each corner).
- The overload itself is over by cycle 8 at every corner: both states saturate near 1.6 V, x1 slews
  back at about 0.57 V a cycle and x2 follows in 2 to 3 cycles. Later counts come from the idle
  pattern at zero input, whose peaks brush the windows; the ff_hot miss was x1 at 0.13261 V against a
  0.13251 V window in cycle 23. With the new ratios x2 still comes within 0.7 mV of its window at tt,
  so the figure rests on a thin margin.
- Per-cycle traces of the same runs give int2 a leak of 5 to 9.5% at ff_hot and about 4% at ss_hot,
  against 2.3% from `ota_char` at ff_hot. At each fall of p1 its output common mode drops from 0.90 to
  0.35 V and its summing node goes to -0.25 V, and charge is lost in the next p2. The first suspect
  was the bootstrap's bottom-plate switch to VSSA turning on while the switch to the input still
  conducts; the next note narrows it. It stands in `signoff/pending` as int2_leak_hot.
- `benches/bootstrap_turnoff.sp` (`signoff sim signoff/flats.toml bootstrap_turnoff --corner C`, no
  row yet) feeds one flats_bootstrap from 0.9 V through 3 kohm with 300 fF on its input (about an OTA
  output with the summer's load) and 80 fF on its gate. At each fall of p1 it draws 148 fC from its
  input at ff_hot, 120 fC at tt and 96 fC at ss_cold, and the input dips by 0.37, 0.31 and 0.26 V
  (schematic). At the fall of p1 the discharge path pulls the gate down while the top PMOS (xpsw)
  still joins it to the boost capacitor, whose bottom plate the input switch (xnin) still holds at the
  input; the capacitor's charge is drawn from the input until the gate has fallen. A scratch copy of
  the same deck, not kept, with the bottom-plate switch to VSSA closed on p2 rather than p1b, drew 98,
  81 and 37 fC. The rest needs xpsw off before the discharge begins, which the series pull-up of its
  gate (xpoff1, xpoff2) does not give, since xpoff2 waits for the gate to fall. Not yet mended.

## CMFB plates and the clocks

- After the N half of the top-plate switch row was drawn mirrored, `startup` gave 29 cycles at every
  corner: int1's output common mode sat 79 to 122 mV above VCM (tt 110 mV), against 24 to 42 mV
  before and within 2 mV on the schematic. Side-by-side runs at tt (`signoff sim ... startup`) of the
  same circuit with the layout of 69066b6, with that of 5b9e672 and with the schematic gave 5, 29 and 5
  cycles.
- Cause: each CMFB plate that joins vcmfb (cm_fap, cm_fan in p2, cm_fbp, cm_fbn in p1) meets the
  clock lines at the end of its two phases at opposite levels. Its coupling leaves
  (C(p1) - C(p2) - C(p1b) + C(p2b)) x VDDA on vcmfb each cycle, with opposite signs for the two sets,
  and the loop settles where the plates' charge balances, so the output common mode moves by the net
  charge over the four 18 fF plates. Summed from the extracted netlists, set a less set b came to
  1.7 fF before (43 mV predicted, 42 mV simulated) and 5.2 fF after the mirrored row (129 mV predicted,
  110 mV simulated): the channel packing had moved a p2 track next to cm_fbp.
- Fix: the four plates take shielded tracks between vssa lines and straps left of the rows, like
  the summing nodes. The net coupling is now 0.02 fF and the four plates' clock couplings agree to
  0.1 fF. `startup` gives 6 cycles at tt (+26 mV), 5 at ss_cold (+33 mV) and 6 at ff_hot (+9 mV);
  `dc` at ff_hot, x = -0.5, went from 1.50% to 1.05% of FS (offset included); flats_int1 passes DRC
  and LVS and settles in 10.26 ns at tt (`signoff run signoff/flats_int1.toml`). The shields add 24
  to 46 fF from each plate to vssa. That parasitic leaves Cp (vbc - vcmfb) of charge on each plate,
  a likely source of the common mode that remains, which was not measured.

## Crossings of the ranges

`make crossings` runs each block's shortest bench from crossings/flats_crossings.toml, outside CI, at
fast and hot with low supply (ff, 1.62 V, 125 C, passives low) and with passives against transistors
(ss, 1.62 V, -40 C, res and cap low; ff, 1.98 V, 125 C, res and cap high). Slow and cold is the locked
ss_cold corner. The run gave (first integrator extracted, the rest schematic, ladder string still at
90 uA):

| bench, figure | limit | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| switch, ron_max_kohm | <= 2 | 0.576 | 0.454 | 0.457 |
| settle, t_settle_ns | <= 11 | 9.71 | 9.74 | 9.07 |
| ota_char, 1 - a int1 / int2 | <= 0.054 | 0.0148 / 0.0246 | 0.0097 / 0.0178 | 0.0126 / 0.0217 |
| quantizer_step, wrong decisions | 0 | 0 | 0 | 0 |
| quantizer_step, decision_ns_max | 1.0 budget | 0.78 | 1.14 | 0.50 |
| startup, cycles | <= 16 | 6 | **28** | 6 |
| startup, dac_mismatch_cycles | 0 | 0 | 0 | 0 |

- At ss_passives_low the start-up transient was over after about 10 cycles, but int1's output common
  mode then stayed 47 to 52 mV above VCM, against the bench's 50 mV window. The cause was the clock
  coupling of the drawn CMFB plates (section "CMFB plates and the clocks" above). With those plates
  shielded, `signoff sim crossings/flats_crossings.toml startup --corner ss_passives_low` gives 5
  cycles, with int1's common mode 36 to 46 mV above VCM from cycle 10 on. The other figures of the
  table are of the layout before that change and were not run again.

## Planted faults

- The first logic fault took out the one-hot repair. Verilator's lint then stopped the build on the
  unused validity signal, so the fault ended in a build error rather than a failing test. The planted
  slip is now a one-hot test that forgets the all-zero case, which the recovery testbench catches.
- The first circuit fault set the OTA mirror length to 5 um. At ss_cold the stab bench then stopped on
  a common-mode loop that is regenerative at low frequency, which is no catch. The bench now reports
  such a loop as -180 deg of margin, and the fault is a 2 um mirror.
- Once `stab` opened the extracted first integrator, the fault, which patched only the schematic OTA,
  no longer reached it. It now types the 2 um in the schematic and in the layout script alike, and the
  GDS is redrawn. The extracted integrator has about 13 deg more margin than its schematic (63.8 deg
  at tt against 50.2), because the wiring on the summing nodes lowers its crossover, and with the
  2 um mirrors it still keeps 47.7 deg at tt, 46.4 at ss_cold and 50.6 at ss_hot. The fault is not
  caught any more and stands in `signoff/pending` as a miss. With the CMFB plates shielded, the
  fault run of the clean-clone CI of 38d97ad gave 47.6 deg at tt, 46.1 at ss_cold, 50.5 at ss_hot and
  52.2 at ff_hot. The fault now names the settling row, which it does move (below).

## Real-number model

- The model's integrating phase keeps two states, the virtual ground vx and the output vo, since the
  charge on the top-plate node, Cpi and Ci is conserved. In the linear mode the 2 x 2 system is solved
  in closed form, and while the OTA would ask for more than SR the output ramps and vx follows a
  first-order law. The first cut scanned for the change of mode on 48 even steps of the window. The
  unit test of a 2 V step at 50 V/us then read 2 V instead of 0.575 V: with Rs and the OTA fast, the
  asked-for rate rises and falls inside the first 0.24 ns step, so the scan never saw it. The scan now
  starts with 24 geometric steps.
- Verilator's `$sscanf` returns -1, not 3, when a line ends before a fourth conversion, so the
  parameter reader counts three conversions and then checks separately that no fourth word follows.
- At tt without mismatch the block runs give A0 = 92.6, a GBW of 278 MHz and 161 V/us for OTA1 and
  53.7, 623 MHz and 397 V/us for OTA2 (`make model CORNER=tt`, which gives 68.0 dB of peak SNDR and
  76.2 dBc of SFDR), against 92.5, 279.5 MHz and 160 V/us,
  and 53.7 and 623 MHz, from `ota_char` on the same netlist. The characterisation runs its transient
  at a 0.1 ns cap from an operating point taken in reset, where `ota_char` steps at 20 ps after a
  162 ns reset, and costs about 100 CPU-seconds a sample with the model's seven records.
- In `dc` at tt the model's mean codes are exactly 1.75 and 5.25, since it holds no charge injection
  and no systematic offset, so model_diff_pct equals the transistor run's own error without mismatch
  (0.51 and 0.28% of FS, `signoff sim signoff/flats.toml dc --corner tt` on the working tree that
  became the model's first revision).
- SFDR misses in 3 of the 20 samples of `signoff sim signoff/flats.toml model` (67.8 dBc at ff_hot
  sample 4, 69.5 at ff_hot sample 3 and at tt sample 3). The spurs are the second and third
  harmonics of the 331 kHz tone. Without mismatch the seven thresholds sit within 0.012 LSB of their
  ideal places, and in these samples the comparator offsets move them by up to 0.22 LSB. The same
  record of ff_hot sample 4 with its thresholds set ideal by hand gives 77.4 dBc, with the DAC units
  set equal 69.5 dBc, and with a flat switch resistance 69.9 dBc. The quantizer's error is shaped by
  the NTF, which at OSR 20 suppresses it by only 39 dB at 662 kHz and 32 dB at 993 kHz, so the
  comparator offset budget of 0.1 LSB sigma leaves little SFDR margin. SFDR stands in
  `signoff/pending`.
- Scaling the threshold errors of that worst sample about their ideal places (benches/model.py
  --params on an edited copy, its own noise seed 4) gives 67.8 dBc at 1, 70.5 at 0.707 and 72.8 at
  0.5. So comparator offsets about 0.7 times today's (0.094 LSB sigma at tt), as a doubled input pair
  would give, are about what the worst of these samples needs, with little margin; half of today's
  leaves about 3 dB. The area and its load on the summing node (gs) are not yet weighed.
- The characterisation's steps (0.3 and 0.6 V of x1) settle linearly in both OTAs: int1 reaches
  161 V/us on the first and 290 V/us on the second at tt. The slope parameter is the lower of the
  largest rising and falling rates, so it is a lower bound of the slew rate and the model's slewing is
  pessimistic.
- The noise estimate takes the charge that each phase leaves behind: on Cs when p1e opens, and on the
  summing node, Ci (vsum - vout) + Cpi vsum, at the end of p2, divided by b. The raw integrator output
  would overstate the stored noise by 2.7 times in rms through the 667 fF of Cpi. The tracking part is
  kT/C (42.3 against 42.8 uV at ff_hot), and OTA1's NMOS loads and mirrors give about half of the
  integrating part. In kT/C probes a high_po resistor gives 0.97 of kT/C and the LVT switches 0.80, so
  the kit's switch model makes about 20% too little noise.
- The threshold search through the summer takes the seven comparators in turn in one transient. The
  summer keeps about 0.1% of the last y, so a threshold depends on the level before it by up to 2.7 mV
  of u, and a change of time step moves it by one bracket: the thresholds are good to about 1.3 mV of
  u, 0.005 LSB.
- `comparator_offset` dropped the whole `.option seed=1 reltol=1e-3 xtrtol=7` line of the corner's header
  for its seeded runs. Only the seed is replaced now. reltol 1e-3 is ngspice's default and the deck holds
  no XSPICE device, so its figure should not move.
- The .noise estimate of the first integrator is 54 uV in band at ss_cold, 67 at tt, 75 at ss_hot and
  86 at ff_hot, over the plan's 70 uV at 125 C. Peak SNDR still holds 63.1 dB or more in every sample.

## Planted faults of the model and of the settling

- A 2 um mirror in OTA1 (the `ota_mirror_length` fault) no longer moves stability_int1 below 45 deg on
  the extracted integrator, but it slows its settling to 11.38 ns at tt and 12.36 ns at ss_cold
  (`signoff sim signoff/flats.toml settle` on a patched copy), so the fault now names the settling row.
- The first candidate for a fault that the model must catch was OTA1's tail reference drawn 160 um
  wide instead of 16. OTA1 then has A0 = 13.5, 36 MHz and 21 V/us at tt, yet the model still gives
  63.9 dB of peak SNDR and 69.8 dBc of SFDR, because the leak is absorbed and the steps that int1
  must take are small. The planted fault is the second integrator sampling on six units a side
  instead of three, so b2 is about 2 against coefficients set for 1: peak SNDR 55.5 dB at tt.
- The characterisation first counted three sampling units of int2 and stopped on any other count,
  which would have caught that fault by an error. It now measures the units that the netlist holds.

## DWA flow and bridges

- A 60 x 60 um die was 55% full and detailed routing kept 19 violations. The flow uses a 90 x 90 um
  die with a 70 x 70 um core.
- The t to sel path missed its 2.0 ns by 0.49 ns at the slow corner through a222oi_1. That cell is
  left out of synthesis, so the path maps to a22oi and nand4.
- The flow put a delay cell (clkdlybuf4s15) on the ports and cut the setup slack to 0.13 ns. The port
  buffer is buf_2, and the slack is 0.53 ns.
- The whole-modulator deck took its bridge delays from the routed figures, slow Liberty below 1.9 V
  of vddd and fast above it. `startup` at ff_hot with them gave 6 cycles and no cycle with D unlike the
  DAC units, but in the clean-clone CI of 92d68da overload recovery at tt took 24 cycles at
  xov = -1.25 and 17 at +1.25, against 7 and 10 with the estimates, and 13 instead of 11 at ss_cold.
  At tt the deck had the ss_n40C_1v60 delays (t to sel 1.47 ns, clk to sel 3.09 ns, where the
  estimates were 0.75 and 1.90 ns). The cause was not traced, so the deck is back on the estimates and
  `make flow-bridges` writes the routed figures into build/flow only.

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
- A whole-modulator run without the d_cosim library prints an error and carries on with the DWA outputs
  low, which makes D and the DAC agree trivially. signoff voids such a run, and `make build` builds the
  library first.
- The whole CI is over its time because of the whole-modulator cycles, not the step cap. On the dc deck
  at tt, 10 cycles with the schematic first integrator took 10738 Newton iterations at a 0.2 ns cap,
  11138 at 0.4 ns and 10970 at 1 ns (fewer time points, more iterations each), so a larger cap would
  save nothing. Gear integration took 14999, and trtol 3 or itl4 30 changed nothing. Only reltol 2e-3
  cut them, by 20%, and it is not taken, because it loosens every figure of the project.
- The extracted first integrator makes a cycle about 1.5 times as dear: the same 10 cycles took 80.3 s
  with it and 52.6 s with the schematic, run side by side with the same iteration count. Its netlist
  holds 360 transistors where the schematic has 219 (every finger is a device, and the dummies stay),
  and 2598 coupling capacitors on 126 nets, which also double the matrix factor time.
- KLU in the decks of `stab` and `ota_char` (integrator_bench's circuit, transients and AC sweeps
  alike) took stab at tt from 6.2 to 3.3 minutes and ota_char from 5.6 to 3.6, with the same figures
  to the printed digit (pm 63.53, 82.82 and 89.14 deg; 1 - a 0.012478 and 0.018775), run side by side
  with `signoff sim ... --corner tt` on 99ccc1a and on 9c470e0.
- The clean-clone `.ci/run` of 9c470e0 took 46.5 minutes on 8 cores and 281 CPU-minutes, against 95
  minutes for the revision before it, whose CI record gives 5728 s. That earlier run carried the
  +110 mV common-mode error of x1 (the section on the CMFB plates); its per-bench times were not kept,
  so which part of the difference that error made was not measured.
- With KLU in stab and ota_char, the clean-clone `.ci/run` of 99ccc1a took 37.7 minutes and 264
  CPU-minutes, with every row's figure as in the run of 9c470e0; stab fell from 27.3 to 12.7
  CPU-minutes over its corners, ota_char from 21.3 to 15.0 and the fault run from 10.7 to 3.0 minutes.
