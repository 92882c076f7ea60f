# Design notes

Failures met while designing, each with its cause and the fix. All figures are runs of the named bench
at the named corner, on the schematic unless the extracted first integrator is named.

## Feedforward coefficients

The summer's ratio comes from `tools/leak.py` on the tt figures of the `ota_char` bench, kept in
`doc/leak_figures.toml`. The bench reads the drawn first integrator from its extraction. With the
0.7 um mirrors of OTA1 it gave A0 = 38.59 dB (OTA1) and 34.6 dB (OTA2), Ci1 = 358.2 fF, Cpi1 = 664.2 fF,
Cps1 = 79.28 fF, Cpi2 = 28.7 fF and Cps2 = 8.429 fF (`signoff sim signoff/flats.toml ota_char` on a
scratch copy with the new mirrors). The tool gave:

| figure | value |
|---|---|
| a1, b1 | 0.98654, 0.93265 |
| a2, b2 | 0.98112, 0.95983 |
| c1 | 2.1098 |
| c2 | 1.0753 |

`benches/quantizer_step.sp` was written again for these ratios with gs = 0.13667. With the former
1 um mirrors the ratios were c1 = 2.1044 and c2 = 1.0723.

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
- The settle bench took its settled value 0.1 ns before p2 fell, 10.7 ns after p2d at ss_hot, where
  x1 was itself still 0.2% short of it, so a step that rang past the end of p2 read as settled
  (9.95 ns). The bench now holds clk high 60 ns longer in the step's cycle and reads x1 50 ns after
  p2d. With the 60/1 and 90/1 mirrors of OTA1 it then gave 11.97 ns at ss_hot and 11.75, 11.62 and
  11.97 ns at 125 C for tt at 1.62 V, tt at 1.98 V and ss at 1.98 V (`signoff sim` of the extracted
  settle bench). The step overshot by about 5%, and its first undershoot, -0.26% of the step, peaked
  11 ns after p2d. The model's fit put OTA1's mirror pole near 224 MHz at tt, close to the loop.
- The mirrors are now 42/0.7 and 63/0.7, the same W/L at half the area, and the layout is redrawn
  from the same script. The mirror pole sits near 335 MHz at tt, int1's phase margin is 68.9 to
  73.1 deg over the four corners (61.7 to 66.7 before, `stab`), and the step settles in 7.0 to 8.5 ns
  at tt, ss_cold, ff_hot and the three crossings, and in 8.18 ns at ss_hot. A 15 ps step cap reads
  8.4829 ns at ss_cold against 8.4836 ns at 30 ps. The cost is the mirrors' share of the offset
  (`ota_offset` worst 0.595% of FS at ff_hot, 0.478% before) and 0.7 dB of OTA1's gain, which the
  coefficients take up.
- With these mirrors `overload` at ss_hot, xov = -1.25, takes 21 cycles against 20 (clean-clone CI of
  0e7179c), where the 1 um mirrors took 11. Scratch runs of both at that point follow the same states
  after the overload within 3 mV in every cycle. Only the x1 window differs, 0.121 V against 0.162 V,
  because the 1 um run made one near-threshold decision in its -2 dBFS tone (x1 of -0.152 and
  +0.162 V in two of its 41 cycles) that the 0.7 um run does not. With the same window both count the
  same, 21 cycles at 0.121 V and 11 at 0.162 V, because the idle pattern at zero input reaches 0.13 V.
  So the row turns on one decision of the tone, and it stands in `signoff/pending`.
- 0.85 um mirrors (51/0.85, 76.5/0.85) gave a window of 0.138 V and 8 to 13 cycles at every corner,
  and settling in 7.45 to 9.0 ns, but the model's block runs at ff_hot then fell back to a transient
  operating point at the start of their transient, in the settle bench's nominal run and in four of
  the five samples of `model`.
  0.8 um stopped in `overload` at ss_hot with ngspice's "too many analog/event-driven solution
  alternations". Neither was taken.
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
- The decision at +-2 mV took 1.37 ns at ss_cold in `quantizer_step` (1.75 ns before the new
  bootstrap), and the whole modulator missed its selection margin there (`dc`, x = -0.5, -1.30 ns).
  Those cycles had y within a fraction of a mV of a threshold. The cause was the latch's regular
  devices. At ss, 1.62 V and -40 C their thresholds add up to about 1.8 V (0.74 V nfet, 1.06 V pfet),
  so the cross-coupled inverters met at about 0.66 V in weak inversion and regenerated with a time
  constant near 1.3 ns. A scratch comparator with its preamplifier and the real strobe decided 0.1 mV
  in 3.08 ns and 0.02 mV in 5.36 ns at ss_cold.
- At that level both decoupling inverters switched, and the NOR latch sat with q and qb low until the
  latch resolved. Positive decisions then showed an early edge on t, and negative ones waited for the
  whole regeneration.
- The cross-coupled pairs are now LVT devices: 4/0.5 NMOS, which keeps the Vt sigma of the old 3/0.3,
  and 3/0.5 PMOS. The same scratch deck gives 1.23 ns at 0.1 mV and 1.39 ns at 0.02 mV at ss_cold
  (0.82 and 0.91 ns at tt, 0.74 and 0.83 ns at ff_hot). `quantizer_step` gives 1.07 ns at ss_cold,
  0.71 ns at tt and 0.62 ns at ff_hot with 0 wrong decisions and gs unchanged, `comparator_offset` at
  tt 0.0986 LSB, and `dc` at ss_cold, x = -0.5, a selection margin of 1.43 ns with no late cycle.
- A 6/0.5 LVT PMOS pair was tried first. It held the latch nodes higher while they regenerated and
  slowed the decision at ff_hot to 0.76 ns for about the same offset. A wider regular PMOS pair (9/0.3)
  made ss_cold worse (4.0 ns at 0.1 mV), because both devices stayed in weak inversion.
- The +-2 mV decision is slower at tt and ff_hot than with the regular devices (0.66 and 0.49 ns
  before), and the decoupling inverters still switch a little above the latch's metastable level at
  ss_cold (0.77 against 0.73 V), so a near-threshold decision can still put a short glitch on t.
- The offset row now has little margin (0.0986 against 0.1 LSB at tt). The model at ff_hot and ss_hot
  with 5 samples on 4d8604b gave a peak SNDR of 64.4 to 67.4 and 66.2 to 67.2 dB, and an SFDR of
  67.4 to 77.5 and 70.5 to 79.0 dBc (`signoff sim ... model --samples 5` at each corner).

### Comparator offset storage (sfdr)

The worst of the 20 model samples reaches only 67.8 dBc of SFDR, because the comparators' random
offsets (0.094 LSB sigma at the summing node) reach the output shaped by a second-order NTF that
suppresses them by 39 dB at 662 kHz and 32 dB at 993 kHz. The aim was about 0.05 LSB. Three attempts at
output offset storage were run on scratch copies with `signoff sim`, and none was taken:

- Attempt 1. Each preamplifier output drives its latch input through a 100 fF MIM, whose latch side
  is held at vdda while p2d resets y and the ladder holds both references at tap_0. The StrongARM is
  held off and reset during the storage too, so its inputs carry the same channel charge at storage
  and at the strobe. `comparator_offset` at tt gave 0.084 LSB against 0.094, because what remains is
  the latch's own offset over the preamplifier gain of about 5. With the latch inputs at vdda the
  decision at ss_cold fell from 1.75 to 1.16 ns (`quantizer_step`, 0 wrong decisions).
- Raising the gain ahead of the latch: 140 um loads gave 0.044 LSB over 4 seeds but 8 wrong decisions
  at ss_cold, because the output no longer settled in p1. Tails of 16/4 (twice the current) gave
  0.050 LSB over 10 seeds. Doubling the tail current without storage put the latch inputs at 0.77 V at
  ss_cold and gave 4 wrong decisions.
- Attempt 2. The 16/4 tails with 4.5/0.45 latch devices gave 0.045 LSB, 0 wrong decisions at tt,
  ss_cold and ff_hot, and decisions of 0.68, 1.23 and 0.51 ns. In the model at ff_hot, 2 of 5 samples
  failed, with comparator 0's threshold search at the edge of its window, and the others gave 70.07 to
  73.61 dBc. While the latch side is held, each preamplifier output charges the whole coupling
  capacitor through its 64 kOhm load, about 8.6 ns against an 11.5 ns p2d. The output starts the
  storage saturated by the last cycle's y, so 5 to 50 mV of that state was left when the storage
  ended, a threshold that depends on the previous decision. `comparator_offset` cannot see this,
  because every search step starts from a settled operating point.
- Attempt 3. An equalizer joined the two preamplifier outputs for the first 2.5 ns of p2d, so the
  storage starts from the same state every cycle. With 100 fF couplings the model at ff_hot gave 65.15,
  68.60, 66.35, 78.03 and 72.92 dBc, worse than the present circuit (67.77 to 74.94 dBc in the same
  run set), and comparator 0 still sat 0.28 to 0.39 LSB high. With 50 fF couplings and 4/0.4 latch
  inputs one decision at ss_cold took 4.9 ns, because the preamplifier output had not settled from its
  saturation early in p1.
- For storage in this preamplifier to work, the load times the coupling capacitance must be at most
  about 3 ns, and an equalizer must clear the saturated state at the start of p2d. With resistive
  loads that needs about three times today's gm, or a storage loop of its own (an auxiliary pair
  nulling the output, held on small capacitors). That was not tried.

Against storage stands scaling the summer and the pairs together by about four. Storage costs two
100 fF MIMs, an equalizer, clamps and reset devices a comparator, 16/4 tails and about 0.13 mW, leaves
the summing node's load as it is, and improves the decision time, but only once its own settling fits
p2d. Scaling costs about 3500 um2 of MIM in the summer and four times the pairs and dividers, and four
times the load on x1, x2 and the input, which moves the problem to the drawn OTAs and their settling.
Neither is in the circuit, and `sfdr` stays listed.


### Threshold errors over 20 seeds (sfdr_spread)

Five samples of `sfdr` met 70 dBc, but they are five draws. `sfdr_spread` searches each seed's seven
thresholds through the summer and takes its own 14 DAC units, keeps the other blocks nominal, and runs
the model at -6 dBFS for seeds 1 to 20 at ss_hot and ff_hot. With today's comparators it gives
67.42 dBc at ff_hot (seed 13), and 4 of the 20 ff_hot seeds lie below 70 dBc (68.94, 67.42, 67.47 and
69.86). ss_hot holds 70.07 dBc at worst (clean-clone CI of 0e7179c).

- About their common shift, which moves every threshold alike and makes no spur, the thresholds
  scatter by 0.075 LSB rms at ss_hot and 0.088 LSB at ff_hot. In ff_hot seed 1 (68.80 dBc on 74a1fca,
  with the coefficients of the 1 um mirrors) comparator 4 alone sits 0.16 LSB high, and with its
  threshold set nominal the record gives 76.6 dBc. All seven
  errors scaled by 0.85 give 69.2 dBc and by 0.7 73.7 dBc, so the scatter must fall by about a third.
- `comparator_offset` at tt puts the outer comparators at 3.2 to 3.4 mV of sigma and the inner ones at
  1.4 to 1.7 mV (LSB 23.6 mV). The outer pairs sit 70 mV off balance at their thresholds, where the
  pairs' gain is lower and the errors behind them likely weigh more. Four group areas, each made four times larger on a scratch copy,
  gave 0.0873 LSB (tails), 0.0957 (latch pairs) and 0.1028 (loads) against 0.0987. Larger input pairs or
  latch inputs moved the thresholds themselves, so their sigma is not comparable.

Three attempts at the cause, on scratch copies of today's circuit, none of which is in it:

| attempt | change | comparator_offset, tt (LSB) | scatter ss_hot / ff_hot (LSB) | least SFDR ss_hot / ff_hot (dBc) | quantizer_step, ss_cold |
|---|---|---|---|---|---|
| today's circuit | | 0.0987 | 0.075 / 0.088 | 70.07 / 67.42 | 0 wrong |
| 1 | summer and ladder at cu = 560 fF (gs 0.137 to 0.174), tails 16/8 | 0.0784 | 0.066 / 0.072 | 69.74 / 68.59 | 2 wrong |
| 2 | tails 16/8 alone | 0.0873 | 0.071 / 0.082, 12 and 11 seeds | 71.03 / 68.61, 12 and 11 seeds | not run |
| 3 | attempt 1 with input and reference pairs 17/2.83 (twice the area), so gs stays near 0.14 | not run | 0.069 / 0.088, 4 seeds | 69.67 / 67.51, 4 seeds | 6 wrong |

- Attempt 1 doubled the summer's switches and gave its resets their own buffer of p2db (8, 16, 8 and
  24 um), because the reset left 1.4% of the last y on the summing node at first. The scatter fell by
  0.88 and 0.82, not by the 0.79 that gs alone would give, since the outer pairs now sit 90 mV off
  balance. At ss_cold the inner thresholds sit at +-0.95 LSB, as today, but 0.05 LSB is now 1.5 mV of
  the bench's 2 mV. Wider divider switches or 2 pF of tap decoupling gave 4 wrong decisions there.
- Attempt 2 keeps every device, so its seeds are the same draws as today's. It moves ff_hot seed 1
  from 68.94 to 68.61 dBc. The runs were stopped once a seed had missed.
- Attempt 3 was stopped after four seeds, since one had missed and quantizer_step failed.
- Every attempt changes the draws or scales them, so only the spread of the 20 seeds compares. None
  takes the scatter down by a third. What is left is offset storage with a loop of its own (see
  "Comparator offset storage" above), or the pairs and the summer scaled together by about four,
  which quadruples the load on x1, x2 and the input. `sfdr_spread` stands in `signoff/pending`.
- The locked `sfdr` row now misses too: ff_hot sample 1 gives 69.64 dBc with the 0.7 um mirrors of
  OTA1, where the clean-clone CI of ca97e3b read 70.85 dBc. It is the same draw as seed 1 above
  (comparator 4 at +0.17 LSB). With its block figures, int1's in turn replaced by the nominal ff_hot
  figures of the former and of the present circuit, noise seeds 1 to 5 give 67.4 to 70.5 dBc and
  68.1 to 68.9 dBc, so the former pass rested on its noise seed. The row stands in `signoff/pending` with `sfdr_spread`.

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
- Per-cycle traces of the same runs gave int2 a leak of 5 to 9.5% at ff_hot and about 4% at ss_hot,
  against 2.3% from `ota_char` at ff_hot. At each fall of p1 its output common mode dropped from 0.90 to
  0.35 V and its summing node went to -0.25 V, and charge was lost in the next p2.
- The cause was the bootstrap's turn-off. At each fall of p1 it drew 96 to 148 fC from its input at
  0.9 V (`bootstrap_turnoff`, one bootstrap fed from 3 kohm and 300 fF, ss_cold to ff_hot), and up to
  169 fC at 1.35 V. Two paths overlapped. The gate discharge pulled the boost capacitor down through
  the top PMOS (xpsw), which stayed on because its gate pull-up waited for the switch gate to fall. The
  bottom plate went to VSSA on phb while xnin still joined it to the input. In the whole loop x2's
  common mode dipped by 0.60 V at every fall of p1, and int2's summing nodes reached 0.51 V below VCMI
  (dc at ff_hot, x = 0.5, on a copy of 9c3b726).
- The fix is inside the cell, with its ports unchanged. A node koff is pulled to VSSA on phb through a
  cascode, so xpoff2 lifts xpsw's gate to the top plate as the discharge begins. A weak PMOS holds koff
  at the top plate while xpsw is on, so the pair regenerates. The bottom plate goes to VSSA on
  bph = nor(ph, ph delayed by three long inverters), which rises 0.8 to 1.7 ns after the switch gate is
  0.1 V over the input and falls with ph. The discharge itself stays on phb, since p2 rises only
  0.23 ns after p1 falls at ff_hot (`phases`). Delaying the discharge by two inverters left the switch
  on for 0.5 to 0.9 ns.
- Each half alone was not enough. With the top PMOS turned off but the bottom plate still on phb, the
  cell drew 90 to 96 fC. An earlier scratch copy with only the bottom plate on a later phase drew 37 to
  98 fC.
- `bootstrap_turnoff` now takes the worst of 0.45, 0.9 and 1.35 V. It gives 19.2 fC at tt, 13.1 fC at
  ss_cold, 17.2 fC at ss_hot and 25.0 fC at ff_hot, against 147, 124, 156 and 169 fC before
  (`signoff sim` at each corner). The worst is now at 0.45 V. The gate is 0.1 V over the input 0.24 to
  0.40 ns after the middle of p1's fall, where it took 0.38 to 0.89 ns before. `switch` gives
  0.435 kohm at ss_cold (0.439 before).
- In dc at ff_hot, x = 0.5, x2's common-mode dip fell from 0.596 to 0.311 V, int2's lowest summing node
  rose from -0.509 to -0.283 V against VCMI, and int2's loop leak fell from 0.0429 to 0.0216, about the
  `ota_char` figure. Both runs were on copies of 9c3b726 that differ only in the cell. The rest of the
  dip comes at p1's fall and p2's rise from elsewhere in the circuit and recovers within 1 ns. It was
  not traced, and it leaves the summing node row with a thin margin at ff_hot.
- After p1 falls, xpoff1, xpoff2, xkp and xnon see more than VDD between two of their terminals,
  up to about vin + VDD between gate and source on xpoff1. This is not yet weighed against the kit's
  oxide rules and stands in `signoff/pending`.
- The extra devices change the order of the mismatch draws in every deck that instantiates the
  bootstrap ahead of the OTA. `ota_offset` at ff_hot reads 0.478% of FS, where the same bench with the
  former cell read 0.874%. The samples are other dies, not a better OTA.

### Limit of bootstrap_turnoff

The limit follows from int2's junctions. Three switch junctions sit on each summing node in a p-well
on VCMI (xtsp, xdsp, xrs). At ff and 125 C they carry 59 nA at 0.3 V of forward bias, 1.7 uA at 0.45 V
and 16 uA at 0.55 V (the kit's diode model). The part that acts as a leak is the difference between the
two sides, which by estimate stays under 0.1% of int2's state up to 0.3 V and reaches several per cent
at 0.5 V and more, as the loop showed. Below 0.3 V, 1 - a2 therefore stays near its `ota_char` value
(0.023 at ff_hot), inside the 0.054 budget.

The two dc runs at ff_hot tie the bench's charge to the summing node. The charge at 0.9 V went from
148 to 21.5 fC and the lowest summing node from -0.509 to -0.283 V, which is 1.79 mV per fC. x2's dip
moved by 2.25 mV per fC, and 0.80 of it reaches the summing node, as Ci2 / (Ci2 + Cpi2 + Cps2) =
150 / (150 + 29.0 + 8.4) predicts. The rest of the circuit accounts for 0.245 V, so the 0.3 V allowed
leaves 0.055 V, or 31 fC, for the bootstrap. The row allows 30 fC at every corner.

### Headroom of the CMFB and reset switches

`headroom` at ss_cold gives -0.252 V on the CMFB output gates and -0.243 V on the output reset gates,
which conduct through neither device from about 0.7 to 0.85 V. Three attempts were run on scratch
copies of dc08f91 with the new bootstrap and flats_int1 simulated from its schematic, each beside a
baseline run the same way (`signoff sim` at ss_cold unless named). None is in the circuit, because each
needs flats_cmfb and the drawn flats_int1 redrawn with new ports.

| figure at ss_cold | baseline | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| headroom, signal / fixed margin (V) | -0.252 / 0.073 | +0.289 / -0.294 | +0.288 / 0.073 | +0.140 / 0.073 |
| settle (ns) | 7.28 | not run | 7.65 | 7.65 |
| stab, pm_int1 / pm_int2 / pm_cm (deg) | 49.9 / 86.0 / 83.0 | not run | 49.5 / 84.3 / -180 | no figure |
| ota_char at tt, 1 - a int1 / int2 | 0.0108 / 0.0188 | not run | 0.0097 / 0.0173 | 0.0108 / 0.0188 |

- Attempt 1 used one CMFB set, charged to VCM - vbc in p2 and joined to the outputs in p1 through NMOS
  gated by the x1 and x2 bootstraps. The output reset became two LVT NMOS across the outputs, each on
  its own bootstrap, clocked on p1 AND rst and on p2 AND rst. With a single set int2's output common
  mode stepped by about 0.1 V between the phases and sat at 1.0 to 1.2 V in reset, which failed int2's
  xrs on the fixed rule.
- Attempt 2 kept both sets: set b on the x1 and x2 bootstraps in p1, set a on one more bootstrap per
  output clocked on p2, inside each integrator. The reset is as in attempt 1. Both headroom rows pass,
  but `stab` read int2's common-mode loop in p1 as regenerative (53 dB and -162 deg at 0.1 MHz).
- Attempt 3 is attempt 2 with 100 fF boost capacitors in the eight bootstraps inside the integrators.
  It passes both headroom rows with less margin, and `stab` at ss_cold stops with no figure (phase
  -100 deg at 0.1 MHz).
- The common-mode loop is not regenerative. In p1 int2's summing nodes float, and Ci carries 0.8 of the
  output common mode to the OTA inputs. At ss_cold the tail of int2's OTA sits only 75 to 80 mV above
  its saturation voltage (Vds 0.19 V), so a rise of the input common mode cuts the tail current and
  lifts the output further, an inner loop of gain 1.3 to 1.4 (0.5 at tt). The open loop then has a
  right-half-plane pole near zero frequency, whose side follows a few mV of operating point: at
  0.1 MHz the baseline reads 42 dB and -5 deg, attempt 2 53 dB and -162 deg, attempt 3 63 dB and
  -100 deg. Above 1 MHz the three loops agree, crossing at 110 to 116 MHz with 83 to 89 deg. A
  common-mode kick of about 6 mV with the clock held in p1 decays without overshoot in 0.99 ns
  (baseline) and 1.33 ns (attempts 2 and 3), in scratch transients outside signoff at a 0.05 ns step
  without a finer-step check. Set b's gates on fixed sources gave the same loop gain, and 20 fF on
  either side of the break too, so neither the tracking gate nor the place of the break is the cause.
- `stab` judges the phase at 0.1 MHz as if the open loop had no right-half-plane pole, so it cannot
  judge this loop. The mend is a held-clock kick in the bench, or more tail headroom for int2's OTA at
  ss_cold. Both stand in `signoff/pending`.

## Overload recovery and the selection margin

- The recovery count read the idle pattern. At zero input the 8-level quantizer has no level at 0, so
  its error is 1/7 of FS every cycle and x1's idle peaks brush the tone's window. "The last cycle
  outside within 24" then jumped between 8 and 24 with nothing changed in the circuit, and the routed
  bridge delays were once dropped for a miss that was this count's.
- Recovery is now the first cycle after the overload from which both states stay inside their windows
  for 8 consecutive cycles, judged at zero input over the 32 cycles after the overload
  (`tools/modulator_figures.py`). The windows are as before: each integrator's largest state once a
  cycle over cycles 10 to 50 of the -2 dBFS tone, in the same run. An ideal CIFF loop with the
  summer's a1, b1, a2, b2, states clipped at 2.5 FS and 0.12 mV rms of seeded input noise recovers in
  6 cycles in each of 300 seeds at both signs (the unit test runs 40).
- `overload` is now a command (`benches/overload.py`). The deck writes its waves, and the script takes
  the states once a cycle, 1.3 ns after the clock's rise, and prints them with the figures. With the
  routed delays, on the tree of dc08f91 with the former bootstrap and latch, `signoff sim` gave 8 and 11 cycles at tt
  (xov = -1.25 and +1.25), 17 and 8 at ss_cold, 11 and 8 at ss_hot, and 9 and 11 at ff_hot. The 17 at
  ss_cold is x2 settling out of its saturation: it swings by two cycles and drifts 0.02 V a cycle, and
  it was 0.02 mV outside its 0.0827 V window in cycle 16. On 4d8604b (new bootstrap and latch) the
  same point gives 14 cycles and a selection margin of 1.67 ns.
- Every whole-modulator bench prints `sel_margin_ns`, the least over its cycles of the rise of p2d
  less the last edge of any selection before it, from the same waves. At tt, ss_hot and ff_hot it is
  1.7 to 2.5 ns. At ss_cold it was -1.30 ns in `dc` (x = -0.5) and in `overload`, with other cycles at
  -0.84 and -0.04 ns. These are cycles in which y lies within a fraction of a mV of a threshold, which
  the loop's idle patterns bring about often, and the StrongARM regenerates slowly at 1.62 V and -40 C.
  The decision at +-2 mV was 1.37 ns there, and the late cycles imply about 4.2 ns after the strobe.
  The latch's cross-coupled pairs are now LVT (section "Quantizer"), and the margin at ss_cold is
  1.43 ns in `dc` at x = -0.5.
- int2's leak in the loop is fitted to its states once a cycle over the 128 cycles of `dc`, as
  x2[k+1] = a2 x2[k] + b2 x1[k] + c, where x1[k] is what int2 samples at the end of p1. With the new
  bootstrap, on dc08f91 at x = -0.5, 1 - a2 is 0.0184 at tt, 0.0171 at ss_cold, 0.0234 at ss_hot and
  0.0215 at ff_hot, against 0.0188 at tt from `ota_char`, so the model keeps the block figures of
  `ota_char`. The lowest summing node is 0.289, 0.214, 0.210 and 0.286 V below VCMI, inside the 0.3 V
  of the row but with little margin at tt and ff_hot.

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
- The crossings run now holds the selection margin (`startup_sel_margin`), and its phases bench gives
  the earliest p2d. On 4d8604b, `signoff sim crossings/flats_crossings.toml startup --corner
  ss_passives_low` gives 5 cycles, no cycle with D unlike the DAC and a selection margin of 1.71 ns,
  with the bridges at ss_n40C_1v60. p2d rises 4.33 ns after p1 falls there in `phases` (3.94 ns at
  ff_hot_low, 3.85 ns at ff_passives_high). The other crossing benches were not run again.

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

- The model follows each integrator through both phases and carries three states across every phase
  boundary: the virtual ground vx, the OTA's mirror state and the output vo. In the integrating phase
  the top plates reach the virtual ground through Rs and the charge on the top plates, Cpi and Ci is
  conserved. At the fall of p2 the top plates leave, and in p1 only the virtual ground's charge is
  conserved, while the next stage's sampling capacitors join the output empty at the rise of p1 (int2's
  Cs2 and the summer's C1 on x1, the summer's C2 on x2). int2 and the summer take x1 and x2 at the fall
  of p1e. The clock edges come from the phases bench of the same corner.
- The first model restarted every integrating phase from vx = -vo/A0 and handed int2 the x1 of the end
  of p2, which dropped the summing node's charge at each boundary and never applied the p1 load.
- Each OTA is A0 (1 + jf/zero) / ((1 + jf/pole1)(1 + jf/pole2)) into its load, fitted in each phase to
  the gain (y21 - y12)/y22 taken from two current injections with the loop closed, one into the
  summing nodes and one into the outputs. The injection into the summing nodes alone includes the
  feedforward through Ci, whose gain flattens at about -2.5 dB above 1 GHz. OTA1's zero lies in the
  right half-plane near 0.93 GHz. With the zero held in the left half-plane the fit missed by 11 deg on
  the extracted integrator and 16.5 deg on its schematic, and with either sign allowed every stage and
  phase fits within 1.1 deg and 0.08 dB below the unity crossing (tt).
- Each phase is stepped at 0.05 ns or less. A linear step is exact, from the matrix exponential of the
  three-state system about its settled state. While the OTA asks for more than SR, the output ramps at
  SR and the virtual ground and the mirror follow in closed form. The slew parameter is still the lower
  of the largest rising and falling rates in the characterisation's steps, which settle linearly, so
  it is a lower bound of the slew rate and the model's slewing is pessimistic.
- The first cut chose each step's mode from the rate at its start. With a fast OTA and a small Rs the
  rate rises within the first step, so the unit test of a 2 V step read 2 V instead of 0.575 V. A
  linear step that moves the output faster than SR on average is now taken as slewing.
- The characterisation is plain ngspice decks in `model/`, run by `model/characterise.py`. A typed
  list of about 76 nodes is pinned by inductors to the states of a transient, which fixes the operating
  points of the tracking and integrating phases and leaves the nodes free above 100 kHz. The extracted
  block names its inner nodes otherwise (`xdac_xu0_botp` against `xdac.xu0.botp`), and twenty 1 mOhm
  resistors in `model/loop.sp` join each pair of spellings. The floating summer nodes and bootstrapped
  gates get an `.ic`, and a log that shows a transient operating point is refused, since the pins do
  nothing there.
- Switch resistances are now measured between nodes rather than read from gds, so they include the
  kit's diffusion resistance (about 34 Ohm at each of drain and source): Rs rose by 8 to 10%.
- The extracted DAC units carry about 1.2 fF of wiring to the top plate each, 2.5% of a unit. The unit
  capacitances are now the charge into the top plates per volt on each unit's bottom plates, so this
  wiring counts in Cs. With the MIM values alone, the model's next-cycle x1 differed from the
  transistors' by 3.2 mV rms (dc at tt, x = 0.5, revision 6d2df23), against 0.30 mV now.
- The first characterisation decks left out `set num_threads=1`, and ngspice spread its device
  evaluation over threads: the threshold search took 83 CPU-seconds against 49 for the same deck with
  the line, side by side, and the whole characterisation 210 against 111.
- The model's reference is VREFP - VREFN at the DAC units' plates about 8 ns into p2d of the
  characterisation's transient (0.5972 V at tt), so it holds the pins' resistance and the ladder's
  current.
- model_settling misses its 0.5 ns. Three attempts on the slew parameter were made while the bench
  read its final value 0.1 ns before p2 fell, with 1 um mirrors in OTA1. The slew parameter, the lower
  of the largest rising and falling rates of the characterisation's two steps, was 140 V/us at ff_hot,
  from the second step, which is half the size of the first and settles linearly, where the settle
  step itself reached 249 V/us. On the block figures of the settle runs at tt, ss_cold and ff_hot:
  - attempt 1, the lower rate as the slew parameter (kept): 0.12, 0.02 and 0.79 ns from the
    transistors;
  - attempt 2, the faster rate, still a lower bound since the symmetrical OTA's differential output
    slews alike both ways: 0.37, 0.91 and 0.40 ns;
  - attempt 3, the faster rate as the limit of a soft, tanh-shaped output rate, as a differential pair
    gives, in a Python copy of the solver stepped by RK4 at 0.5 ps that matches the model's hard limit
    within 3 ps: 0.28, 0.54 and 0.34 ns.
- With the settled value read 50 ns after p2d, the 1 um mirrors gave 0.26, 0.08, 2.01 and 1.43 ns at
  tt, ss_cold, ss_hot and ff_hot, the model missing the transistors' late undershoot. With the 0.7 um
  mirrors the step barely rings, and the figures are 0.26, 1.72, 0.50 and 0.48 ns (`signoff sim
  signoff/flats.toml settle` on scratch copies of each). At ss_cold the transistors' step undershoots
  by 0.49% 7 ns after p2d and then closes on its settled value with a tail of about 1.2 ns, which
  points to a large-signal part of Rs that the model's operating-point Rs does not hold. The row
  stands in `signoff/pending`.
- The worst of the 20 samples of sfdr was 70.85 dBc (ff_hot sample 1, clean-clone CI of ca97e3b) when
  the model first ran through both phases, where the former model gave 67.4 dBc. Carrying the states
  and the p1 phase removed an error of the former model that grew with the step. The comparators'
  offsets still set the margin (section "Threshold errors over 20 seeds").
- The model's next-cycle x1 differed from the
  transistors' by 0.68 mV rms at tt (x = -0.5) and 0.59 mV at ff_hot (x = 0.5), and x2 by 0.05 mV or
  less (`signoff sim signoff/flats.toml dc`). With OTA1's gain-bandwidth cut by four on the recorded
  tt trace, x1 differs by 14.9 mV rms (tests/test_model_compare.py).
- In the clean-clone CI of 0e7179c the model bench at tt sample 1 never finished, and signoff stopped
  it after 30 minutes. The characterisation's noise analysis switches from KLU to the sparse solver,
  which at its default pivot thresholds found the pinned circuit singular. Gmin and source stepping
  failed, and ngspice hung in a transient operating point. With pivtol = 1e-20 and pivrel = 1e-5 the
  same deck finishes in 77 s, and on the nominal tt netlist the noise estimate moves by 1e-7 and the
  integrating-phase gains by 3e-7, relative (scratch runs of the deck with signoff's start-up file).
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
  the extracted integrator, but it slows its settling, so the fault names the settling row. With the
  mirrors at 1 um it gave 11.38 ns at tt and 12.36 ns at ss_cold (`signoff sim signoff/flats.toml
  settle` on a patched copy). Typed for today's 0.7 um, and read 50 ns after p2d, it gives 16.36 ns at
  tt (`signoff sim signoff/flats_int1.toml settle` on a patched copy).
- The first candidate for a fault that the model must catch was OTA1's tail reference drawn 160 um
  wide instead of 16. OTA1 then has A0 = 13.5, 36 MHz and 21 V/us at tt, yet the model still gives
  63.9 dB of peak SNDR and 69.8 dBc of SFDR, because the leak is absorbed and the steps that int1
  must take are small. The planted fault is the second integrator sampling on six units a side
  instead of three, so b2 is about 2 against coefficients set for 1: peak SNDR 55.5 dB at tt.
- With the 1 um mirrors and the former reading, the model's own settling of the settle bench's step
  moved with the 2 um mirror as the transistors' did: 11.18 ns against 11.40 ns at tt on the patched
  copy, from 10.13 and 10.25 ns.
- The fault of int2's sampling units reran sndr_peak's 20 runs. It is now aimed at sndr_typ, the model's
  peak SNDR at tt without mismatch, one run: 50.85 dB on the patched copy against 67.01 dB
  (`signoff sim signoff/flats.toml model --corner tt --samples 0`).
- The characterisation first counted three sampling units of int2 and stopped on any other count,
  which would have caught that fault by an error. It now measures the units that the netlist holds.

## DWA flow and bridges

- A 60 x 60 um die was 55% full and detailed routing kept 19 violations. The flow uses a 90 x 90 um
  die with a 70 x 70 um core.
- The t to sel path missed its 2.0 ns by 0.49 ns at the slow corner through a222oi_1. That cell is
  left out of synthesis, so the path maps to a22oi and nand4.
- The flow put a delay cell (clkdlybuf4s15) on the ports and cut the setup slack to 0.13 ns. The port
  buffer is buf_2, and the slack is 0.53 ns.
- The whole-modulator deck once took its bridge delays from the routed figures, slow Liberty below
  1.9 V of vddd and fast above it. In the clean-clone CI of 92d68da overload recovery at tt then took 24
  cycles at xov = -1.25 and 17 at +1.25, against 7 and 10 with the estimates. That mapping gave tt the
  ss_n40C_1v60 delays, twice the tt ones (t to sel 1.42 against 0.71 ns, clk to sel 3.06 against
  1.41 ns). The count itself was the larger fault: it read the idle pattern (section "Overload recovery
  and the selection margin").
- The whole-modulator benches now take their bridge delays from the routed flats_dwa at the Liberty
  corner of each analog corner: the same process, then the nearest temperature, then the nearest
  supply. tt gets tt_025C_1v80, ss_cold and ss_passives_low get ss_n40C_1v60, ss_hot gets
  ss_100C_1v60, ff_hot and ff_passives_high get ff_100C_1v95, and ff_hot_low gets ff_100C_1v65.
  flow/report.tcl reads the routed design with its SPEF at these corners as well as the sign-off slow
  and fast ones. We take the delays without the 5% derate, because the derate is sign-off margin.
  `make flow-bridges` writes them into spice/flats_dwa_bridges.spice, and the flow bench fails when that
  file differs from what the layout gives. Three runs of the flow from an empty build/flow gave the
  same DEF, the same figures and the same SPEF apart from its date line.
- The bench script copies the corner's values into plain parameters (dwa_logic_delay and the rest)
  ahead of the deck. ngspice evaluates `.param` lines in order, so a parameter that names another one
  defined later in the pasted netlist is undefined.
- The comparators' decision is placed 1.26 ns after p1 falls in flow/constraint.sdc. That is 1.07 ns of
  decision at ss_cold (quantizer_step, +-2 mV, with the LVT latch) after the strobe, which rises
  0.185 ns after p1 falls (phases at ss_cold). The DAC needs sel at 3.45 ns, the earliest rise of p2d over tt, ss_cold,
  ss_hot, ff_hot and the three crossings (3.457 ns at ff_hot in phases). sel must hold until p2d
  falls, at the latest 0.33 ns before p1 rises (ff_passives_high). The 2.19 ns budget pairs the slowest
  decision with the earliest p2d, so it bounds every corner. With the decision at 1.94 ns (the former
  latch) the budget was 1.51 ns and the setup slack 0.015 ns. Now the worst setup slack is 0.687 ns
  (`make flow` on 4d8604b), and it moves one for one with either edge.
- The SDC still takes p1 as 9.5 ns high, where `phases` gives 7.15 ns at ss_cold and up to 9.77 ns at
  ff_hot. The set_max_delay from t to sel does not depend on it, and the paths from clk (pointer to sel
  at 3.06 ns, d and rst_sync_n by p1's fall) are far from their limits either way.
- p2d's rise after p1's fall in `phases` (ns): tt 3.807, ss_cold 4.579, ss_hot 5.098, ff_hot 3.457,
  ff_hot_low 3.938, ss_passives_low 4.326, ff_passives_high 3.847. The 3.0 ns once estimated for
  ss_passives_low is not seen in this bench, whose loads are estimates.
- The hold slack fell from 0.209 to 0.095 ns when rst_sync_n was added. The worst hold check is now the
  removal check of reset_sync[1] at the pointer flops' reset pins at the fast corner, because that
  flop now also drives the port buffer.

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
- RST_N released the integrators at once, while the synchroniser held D at 0 until the third rise of
  p1, so two -FS words followed every reset. flats_dwa now has an output, rst_sync_n, which is asserted
  at once and released at the second rise of p1. It drives the clock generator's reset input through a
  dac_bridge of its own. In a scratch run at tt with RST_N rising at 30 ns, the integrators' reset fell
  at 69.3 ns, 1.5 ns after the second rise of p1, where it fell at 30.1 ns before. `startup` prints the
  codes from the cycle of the mid-run release on.
- The co-simulation wrapper's output vector has 11 bits. A deck run against the former 10-bit library
  gave no error and shifted every output one node over (the demo deck read sel 6 where 3 was driven),
  so `make build` must follow any change of the logic's ports.
- The model's own integrators still leave their reset with RST_N, and its flats_dwa leaves rst_sync_n
  open, so the model's first two codes after a reset differ from the circuit's. No row reads them.

## Simulation speed

- settle and stab now cap their transients at 30 ps and ota_char at 40 ps, side by side at tt:
  settle 97.7 to 75.7 CPU-seconds (10.2415 to 10.2527 ns, and 10.2335 and 10.2312 ns at 10 and 5 ps),
  stab 112.5 to 79.9 (every phase margin within 0.04 deg, and within 0.02 deg at ss_cold), ota_char
  112.3 to 78.2 (at ff_hot, int1's Cps reads 81.09 fF at 10, 30 and 40 ps and 81.99 fF at 20 ps, so
  1 - a1 moves from 0.014923 to 0.01489). Caps of 50 ps and 0.1 ns moved the settling time by
  0.045 ns, over its 0.02 ns resolution.

- sfdr_spread, the longest project bench, was once listed first in `signoff/flats.toml` so that its two
  runs would start first. signoff does not start benches in the file's order, so the listing gained
  nothing; the bench stands among the project benches again, without that claim.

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
