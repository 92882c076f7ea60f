FLATS design review
===================

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each
finding below was worked as a concrete failing case, the plan was fixed, and the last column names the run
that covers it now. Rows marked *pending* have no run yet and stand in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Counting the ones and then rotating puts the DWA selections 5 to 6 ns after the decision at
       ss_n40C_1v60, against 2.5 ns, and int1 loses the time it needs to settle to 0.2%.
     - blocks the design
     - The thermometer code itself is rotated by a registered one-hot pointer (one AND-OR level).
       Count, D and the next pointer are off the path. p2d moved to 3.5 ns.
     - ``dc`` and ``overload`` through d_cosim with bridge delays from the slow Liberty.
       ``flow_setup_slack`` is pending until the flow exists.
   * - R2
     - At ss, 1.62 V, -40 C a CMOS switch at mid-supply does not turn on (NMOS Vt near 0.95 V with
       0.9 V of source bias).
     - blocks the design
     - Bootstrapped NMOS switches on the input, x1 and x2. LVT devices at the fixed nodes, PMOS at
       vrefp and vcm. Rule: Vgs - Vt(Vsb) of at least 0.3 V on signal nodes and 0.1 V on fixed nodes.
     - ``switch`` bench (on-resistance from 0.45 to 1.35 V at ss_cold, project row ``switch_ron``),
       and ``dc_transfer`` at ss_cold. The operating-point headroom report is pending.
   * - R3
     - Resetting the summing node on p2 at 0.5 ns, while the comparators are still deciding, pushes
       the comparator nearest y towards mid-code.
     - blocks correct quantization
     - Both plates of C0, C1 and C2 are reset to vcm on p2d (3.5 ns), after the latches captured.
     - ``quantizer_step`` bench at tt and ss_cold (project row ``quantizer_thresholds``). It is met at tt
       and misses at ss_cold by 2 decisions, which stands in ``signoff/pending``.
   * - R4
     - A reset across Ci drags the OTA input to the output common mode, the tail leaves saturation at
       ss_cold, and about 4 cycles are lost after release. int2 had no reset.
     - costs start-up margin
     - Differential reset in both integrators: summing nodes shorted together, outputs shorted
       together, driven from RST_N.
     - ``startup`` bench (supply ramp, and a 3-cycle reset mid-run at x = -0.5).
   * - R5
     - With beta near 0.8 in the hold phase, 45 deg in p2 becomes about 24 deg in p1.
     - costs margin
     - Phase margin of at least 45 deg in both phases, common-mode loops included.
     - ``stab`` bench, rows ``stability_int1``, ``stability_int2`` and ``stability_cm``.
   * - R6
     - The SQNR reserve was overstated. At b = 2, Cp = 0.4 Ci and A0 = 26 dB the peak is 63.6 dB.
     - costs sndr_peak
     - b1 = b2 = 1, leak floor 1 - a of at most 0.054 in each integrator at every corner, int2 sized
       for its own load.
     - ``leak`` bench, a and b of each integrator at every corner against the floor (project rows
       ``leak_int1`` and ``leak_int2``). ``sndr_peak`` is pending until the model exists.
   * - R7
     - With b = 1 and the comparators' own input capacitance, gs is 0.15 to 0.21 and 5 mV of offset
       is 0.14 to 0.19 LSB at the summing node.
     - costs sndr_peak
     - Offset sigma of at most 0.1 LSB at the summing node, gs counting the comparator inputs, C1
       off x1 during p2.
     - ``comparator_offset`` bench (seeded mismatch, project row ``comparator_offset``). It gives
       0.139 LSB at tt, which stands in ``signoff/pending``.
   * - R8
     - "250 MHz" for int1 missed every reading of the settling budget but the loop-crossover one.
     - costs settling at ss
     - Budget written as loop crossover of at least 190 MHz at 45 deg, or 110 MHz at 65 deg.
     - ``settle`` bench on the schematic. The extracted run is pending until int1 is drawn.
   * - R9
     - With Cs = Cps = 0 the specification's leak formula still gives a below 1, so the OTA input
       capacitance is counted as switched.
     - costs margin
     - a = ((A0+1)Ci + Cpi)/D, b = A0 Cs/D, D = (A0+1)Ci + Cs + Cps + Cpi. Block runs report Cpi and
       Cps apart.
     - ``tools/leak.py`` and its tests (Cs = 0 gives a = 1, Cpi = 0 gives the specification's form).
   * - R10
     - Start-up runs were not counted and a separate agreement bench repeated every dc run.
     - costs CI time
     - dc also runs the model (from the model's first build), start-up counted, one ngspice start per
       characterisation.
     - CPU seconds a cycle and an ngspice start, measured on the first whole deck (README).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - RST_N released or DWA_EN changed within the flops' skew at p1's edge leaves the one-hot
       pointer all zero (the DAC gives -FS for ever) or two-hot (a code of 3 selects 6 units).
     - blocks the design after a badly timed reset
     - RST_N release and DWA_EN are synchronised to the pointer's clock, and a pointer that is not
       exactly one-hot is replaced by position 0 on the next edge.
     - DWA recovery testbench from all-zero and two-hot states, and with RST_N and DWA_EN changing
       at the clock edge (``make unit``).
   * - S2
     - OTA1's random offset enters the DC error as Vos (Cs + Cps)/Cs, and the corner runs have no
       mismatch, so 8 mV of offset (1.6% of FS) would pass ``dc_transfer``.
     - costs dc_transfer
     - OTA1's input pair is sized for an offset budget of 6 mV input-referred, checked by a seeded
       mismatch run at every corner. Adding the worst value to ``dc.err_pct`` in the unfavourable
       direction is still open, because dc is a plain deck until the model turns it into a command.
     - ``ota_offset`` bench (project row ``ota1_offset``, at most 1.0% of FS). The sum with
       ``dc.err_pct`` is pending.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - With a 1 ns maximum step a latched comparator changed state inside one time step as p2 fell at
       ss_cold, so D and the pointer disagreed with the DAC in 3 to 5 cycles of 144 and ``dc`` missed
       by 1.87% of FS.
     - blocks dc_transfer
     - Every whole-modulator deck runs KLU with a capped time step, chosen by a convergence check
       against a step half as long (design notes). Each counts the cycles in which D differs from the
       units selected during p2d.
     - Project rows ``dc_dac_agreement``, ``overload_dac_agreement`` and ``startup_dac_agreement``
       (0 at every corner); the convergence table in the design notes.
   * - R12
     - The overload window was the input's -2 dBFS amplitude (0.477 V), about three times the range
       that the integrators reach in operation.
     - loosens overload_recovery
     - Each integrator's window is its own largest state over one period of a -2 dBFS tone (41
       cycles, 975.6 kHz), run in the same deck before the 50 overload cycles.
     - ``overload`` prints ``window_x1_v``, ``window_x2_v`` and ``recovery_cycles``
       (row ``overload_recovery``). With these windows it misses at ff_hot (21 and 23 cycles), which
       stands in ``signoff/pending``.
   * - R13
     - Preamplifier gates made half of the summing node, so gs moved with the MIM corner while the
       ladder did not, and 2.9 mV of offset sigma was 0.139 LSB.
     - costs quantizer_thresholds and comparator_offset
     - Each ladder tap reaches its comparators through a capacitive divider that copies the summing
       node's division at 2/7 scale, so the thresholds follow gs. C0 is 280 fF, and the preamplifier
       pairs are 24 um2 with 70 um loads.
     - ``quantizer_step`` at tt, ss_cold and ff_hot (row ``quantizer_thresholds``);
       ``comparator_offset`` (row ``comparator_offset``).
   * - R14
     - The cost of a cycle was measured on a busy machine.
     - wrong budget figures
     - A cycle is the difference of a 10-cycle and a 40-cycle run; the README's cost table comes
       from the clean-clone CI run.
     - README, "Simulation cost".
   * - R15
     - The DAC unit's analog switches had their bodies on VSSD and VDDD.
     - costs accuracy in the chip
     - Bodies of every analog switch on VSSA and VDDA; only the selection gates stay on VDDD and VSSD.
       The whole-modulator fixture gives VSSA, VSSD, VDDA and VDDD each their own 0.5 ohm.
     - ``dc`` and ``settle`` with separate analog and digital supplies; LVS of the drawn ``flats_int1``.
   * - R16
     - OTA1's offsets leaned negative at every corner, and the worst seed at ff_hot was 1.11% of FS,
       not counted in ``dc.err_pct``.
     - costs dc_transfer
     - Runs without mismatch read below 0.01 mV, so there is no systematic part; the lean was in the
       draws. The reset left the summing nodes' common mode floating, which put the input pair near
       triode at ff_hot; each summing node now resets to VCMI. The pair is 480/0.18 and the mirrors
       60/1 and 90/1 for the random part. The drawn integrator then added -2.8 mV of its own: p2b ran
       beside one top plate only (1.02 fF against 0.005 fF). The n half of the top-plate switch row is
       now the mirror image of the p half.
     - ``ota_offset`` (row ``ota1_offset``, 0.71 to 0.87% of FS) and ``dc``, which adds the worst
       seeded offset of its corner to its error and meets 1.5% at every corner on the mirrored
       layout (design notes, "Whole modulator").

Review of the model, the logic and the drawn integrator
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The overload recovery count measured the idle pattern. At zero input x1's idle peaks brush the
       tone's window, so "the last cycle outside within 24" jumped between 8 and 24 with nothing
       changed, and the routed bridge delays were dropped for a miss that was the count's.
     - the row passes or fails by chance
     - Recovery is the first cycle after the overload from which both states stay inside their
       windows for 8 consecutive cycles, judged at zero input over the 32 cycles after it. The routed
       bridge delays are back in every whole-modulator bench, at the Liberty corner of each analog
       corner, from a generated include that the flow bench compares with the routed design.
     - ``overload`` at every corner (row ``overload_recovery``); ``tests/test_modulator_figures.py``
       (a seeded ideal loop recovers within 12 cycles in every seed, a saturated one never does);
       the flow bench's comparison of ``spice/flats_dwa_bridges.spice``.
   * - R18
     - The decision-to-DAC chain was signed off against a 1.0 ns decision that the comparators miss
       at ss_cold (1.75 ns), and no transistor run measured the margin to p2d.
     - settling margin lost unseen
     - Every whole-modulator bench prints ``sel_margin_ns``. It showed -1.30 ns at ss_cold, where the
       latch's regular devices regenerated slowly for inputs near a threshold. The cross-coupled pairs
       are now LVT, and the decision at +-2 mV is 1.07 ns at ss_cold. The SDC takes its decision edge
       from that figure and its DAC edge from the earliest p2d over the corners and crossings.
     - rows ``dc_sel_margin``, ``overload_sel_margin``, ``startup_sel_margin``; the crossings run
       (``startup_sel_margin`` at ss_passives_low); ``flow_setup_slack``.
   * - R19
     - The bootstrap's turn-off drew 96 to 148 fC from its input, which took x2's common mode down by
       0.6 V at each fall of p1 and int2's summing node 0.5 V below the p-wells of its switches, so
       int2 leaked 5 to 9.5% at ff_hot.
     - costs sndr_peak margin unseen
     - The top PMOS is turned off as the gate discharge begins, and the bottom plate goes to VSSA only
       after the gate has fallen. int2's leak is fitted to its states in the loop.
     - rows ``bootstrap_turnoff`` (at most 30 fC), ``int2_loop_leak`` and ``int2_summing_node`` in
       ``dc`` at every corner.
   * - R20
     - The comparators' offsets (0.094 LSB sigma) limit SFDR: the worst of 20 model samples is
       67.8 dBc.
     - blocks sfdr
     - Three attempts at output offset storage failed in the model, because the storage cannot settle
       within p2d with the present preamplifier (design notes, "Comparator offset storage"). Not
       mended.
     - ``sfdr`` with 5 samples at every corner: met in every sample since the model carries both
       phases (R21), 70.85 dBc at worst.
   * - R30
     - RST_N freed the integrators at once while the logic held D at 0 until the third rise of p1, so
       two -FS words followed every reset.
     - low
     - flats_dwa puts out its synchronised reset (rst_sync_n), which releases the clock generator's
       reset, so the integrators leave reset with the logic.
     - ``startup`` prints the codes after the mid-run release; the DWA testbenches check rst_sync_n
       against the second synchroniser stage.
   * - R21
     - The model restarted every integrating phase from vx = -vo/A0 and gave int2 and the summer the
       x1 of the end of p2, so it dropped the summing node's charge at each boundary and never applied
       the p1 load.
     - the model fails or passes rows for reasons silicon does not have
     - The model carries vx, the mirror state and vo across every boundary, solves p1 with its own
       fit, feedback factor and clock edges from the phases bench, joins the next stage's capacitors
       at p1's rise, and hands x1 over at p1e's fall. Its reference is the one at the DAC plates.
     - ``tests/model/tb_flats_model_unit.sv`` (p1 keeps the charge, p1 settling against the hand
       calculation, the earlier cases); row ``model_cycle_x1``.
   * - R22
     - A single-pole OTA hid the mirror pole: the 2 um mirror moved the transistors' settling from
       10.26 to 11.38 ns and the model's only from 10.98 to 11.28 ns.
     - the model cannot see the fault class it exists for
     - Two poles and a zero (OTA1's in the right half-plane) fitted to each OTA's gain into its load
       in each phase, and three states. The model's settling of the settle step now moves from 10.13
       to 11.18 ns with the 2 um mirror, against the transistors' 10.25 and 11.40 ns.
     - row ``model_settling`` (within 0.5 ns of the extracted settle bench at every corner).
   * - R23
     - The model was compared with the transistors only on the DC mean code, which settling hardly
       moves.
     - the one comparison cannot catch a wrong model
     - ``dc`` replays each cycle of its transistor run in the model, from the sampled x1 and x2, the
       input and D, and prints the rms of the next-cycle differences of x1 and x2.
     - row ``model_cycle_x1`` (1.2 mV at every corner); ``tests/test_model_compare.py`` (a recorded
       tt trace passes, and the same with OTA1's gain-bandwidth cut by four fails).
   * - R24
     - A mismatch sample of the model was described as if it were one die.
     - low
     - The datasheet says that the blocks of a sample are independent draws, one deck each.
     - datasheet, model section.
   * - R31
     - The cost of a cycle was measured under load, and a third of CI went to the faults, most of it
       the model fault's 20 runs of sndr_peak.
     - costs CI's 30-minute aim
     - The model fault is aimed at ``sndr_typ``, one nominal run at tt. The characterisation decks run
       on one thread each. The costs are tabled from one CI run.
     - the README's cost table and ``ci_time`` in ``signoff/pending``.
   * - R32
     - The settle bench read x1's final value 0.1 ns before p2 fell, so int1's ringing step read
       9.95 ns at ss_hot, where it leaves the 0.2% band only at 11.97 ns.
     - costs the settling row
     - p2 is held 60 ns in the step's cycle and x1 read 50 ns after p2d. OTA1's mirrors are 0.7 um.
     - rows ``settling`` and ``settling_int1``, with the 125 C crossings in ``signoff/flats_int1.toml``.
   * - R33
     - Five fixed samples met 70 dBc of SFDR, but over 20 seeds of comparator thresholds and DAC
       units four ff_hot seeds give 67.4 to 69.9 dBc.
     - the sfdr row passes or fails by the seeds drawn
     - Three attempts (larger summer, tails, pairs) cut the threshold scatter by at most a fifth. None is
       taken.
     - row ``sfdr_spread``, in ``signoff/pending`` with ``sfdr``.
   * - R34
     - The results tables gave revision ca97e3b's figures after OTA1's mirrors changed, and called SFDR
       met.
     - misleads the reader of the results
     - Every figure of both tables comes from one clean-clone CI run; misses are bold and marked failing.
     - README, "Results"; datasheet, "Performance".
