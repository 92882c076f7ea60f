* cycles in which D differs from the DAC units selected during p2d
* Sourced after the transient of a whole-modulator deck, which sets first_cycle and last_cycle, and
* skip_first and skip_last around a reset that the deck applies mid-run.
* Cycle k has p1 falling near 1.7 ns + k T. The units are read late in p2d, where the integrator settles
* to them, and D after the next rise of p1, when it has registered the count of that cycle. A selection
* that still changes after 8 ns comes from a comparator that decided late, and is counted apart.
.control
let half_vddd = v(level_vddd)[0]/2
let sel_sum = v(xmod.sel0) gt half_vddd
let sel_sum = sel_sum + (v(xmod.sel1) gt half_vddd) + (v(xmod.sel2) gt half_vddd) + (v(xmod.sel3) gt half_vddd)
let sel_sum = sel_sum + (v(xmod.sel4) gt half_vddd) + (v(xmod.sel5) gt half_vddd) + (v(xmod.sel6) gt half_vddd)
let d_sum = (v(d0) gt half_vddd) + 2*(v(d1) gt half_vddd) + 4*(v(d2) gt half_vddd)
let dac_mismatch_cycles = 0
let late_selection_cycles = 0
let cycle = first_cycle
while cycle <= last_cycle
  let t_early = 8n + cycle*25n
  let t_late = 15n + cycle*25n
  let t_code = 25.5n + cycle*25n
  meas tran units_early find sel_sum at=$&t_early
  meas tran units_late find sel_sum at=$&t_late
  meas tran code find d_sum at=$&t_code
  if (cycle < skip_first) or (cycle > skip_last)
    if abs(units_late - code) > 0.5
      let dac_mismatch_cycles = dac_mismatch_cycles + 1
      echo "mismatch in cycle $&cycle: $&units_late units, D = $&code"
    end
    if abs(units_early - units_late) > 0.5
      let late_selection_cycles = late_selection_cycles + 1
      echo "late selection in cycle $&cycle: $&units_early, then $&units_late units"
    end
  end
  let cycle = cycle + 1
end
print dac_mismatch_cycles late_selection_cycles
.endc
