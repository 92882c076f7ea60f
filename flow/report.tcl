foreach name {FLOW_RESULTS FLOW_REPORTS FLOW_LOGS FLOW_SDC FLOW_LIBS FLOW_DELAY_LIBS} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)
lassign $::env(FLOW_LIBS) slow_lib fast_lib
set corners {slow fast}

# The delays for the whole-modulator decks are read at Liberty corners of their own, each named after
# its file (sky130_fd_sc_hd__ss_n40C_1v60.lib gives ss_n40C_1v60).
set delay_corners {}
set libraries [dict create slow $slow_lib fast $fast_lib]
foreach path $::env(FLOW_DELAY_LIBS) {
  if { ![regexp {__([a-z]+_n?[0-9]+C_[0-9]v[0-9]+)\.lib$} $path -> corner] } {
    error "no Liberty corner in the name of $path"
  }
  lappend delay_corners $corner
  dict set libraries $corner $path
}
if { [llength $delay_corners] == 0 } {
  error "no Liberty corner for the routed delays"
}

# ROUTED DESIGN AT EVERY CORNER
# The SDC comes ahead of the SPEF, because a load set after it is timed wrongly until the SPEF is read again.
define_corners {*}[dict keys $libraries]
dict for {corner path} $libraries {
  read_liberty -corner $corner $path
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [get_clocks clk]
foreach corner [dict keys $libraries] {
  read_spef -corner $corner $results/6_final.spef
}

proc figure { name value } {
  puts [format "%s = %.4f" $name $value]
}

proc finite { value what } {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no $what"
  }
  return $value
}

proc read_text { path what } {
  if { ![file readable $path] } {
    error "no $what $path"
  }
  set stream [open $path]
  set text [read $stream]
  close $stream
  return $text
}

# DETAILED-ROUTING VIOLATIONS
# The router leaves its report empty when the route is clean, so its log's last count must agree.
set drc_report [read_text $::env(FLOW_REPORTS)/5_route_drc.rpt "detailed-routing DRC report"]
set violations [regexp -all -line {^\s*violation type:} $drc_report]
set route_log [read_text $::env(FLOW_LOGS)/5_2_route.log "detailed-routing log"]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $route_log]
if { [llength $counts] == 0 || [lindex $counts end] != $violations } {
  error "the DRC report lists $violations violations, the routing log ends with [lindex $counts end]"
}
puts "route_violations = $violations"

# SLACK
set setup {}
set hold {}
foreach corner $corners {
  set corner_setup [finite [sta::worst_slack -scene $corner -max] "setup path at $corner"]
  set corner_hold [finite [sta::worst_slack -scene $corner -min] "hold path at $corner"]
  lappend setup $corner_setup
  lappend hold $corner_hold
  figure setup_slack_${corner}_ns $corner_setup
  figure hold_slack_${corner}_ns $corner_hold
}
figure setup_slack_ns [tcl::mathfunc::min {*}$setup]
figure hold_slack_ns [tcl::mathfunc::min {*}$hold]
report_checks -path_delay max -scenes [get_scenes slow]
report_checks -path_delay min -scenes [get_scenes fast]

# ROUTED DELAYS
# The derate is sign-off margin, so the delays for the decks are read without it.
unset_timing_derate

# Longest delay to the ports for one output edge, counted from the start's own arrival, or from the
# clk port when the start is the clock (its path points begin at a register, and clk rises at 0 ns).
proc longest_delay { corner edge from to from_clock } {
  set ends [find_timing_paths -from $from -to $to -scenes $corner -path_delay max_$edge \
              -group_path_count 1000 -endpoint_path_count 1]
  if { [llength $ends] == 0 } {
    error "no $edge path to [get_full_name [lindex $to 0]] at $corner"
  }
  set longest {}
  foreach end $ends {
    set points [get_property $end points]
    set arrival [get_property [lindex $points end] arrival]
    set start [get_property [lindex $points 0] arrival]
    if { $from_clock } {
      if { $start <= 0.0 || $start >= 12.5 } {
        error "a register launches at $start ns, not after the clk edge at 0 ns"
      }
      set start 0.0
    }
    lappend longest [expr { $arrival - $start }]
  }
  return [tcl::mathfunc::max {*}$longest]
}

# Largest transition over ports at one corner, from the report's min:max pairs
proc largest_transition { corner edge ports } {
  set symbol [expr { $edge eq "rise" ? "\\^" : "v" }]
  set largest {}
  foreach port $ports {
    sta::redirect_string_begin
    report_slews -scenes [get_scenes $corner] -digits 5 $port
    set line [sta::redirect_string_end]
    if { ![regexp "$symbol\\s+\[-0-9.e\]+:(\[-0-9.e\]+)" $line -> slew] } {
      error "unread transition of [get_full_name $port] at $corner: $line"
    }
    lappend largest $slew
  }
  return [tcl::mathfunc::max {*}$largest]
}

set comparator [get_ports {t[*]}]
set selections [get_ports {sel[*]}]
set codes [get_ports {d[*]}]
set release [get_ports rst_sync_n]
set clock [get_clocks clk]
foreach corner $delay_corners {
  set name [string tolower $corner]
  foreach edge {rise fall} {
    figure sel_delay_${edge}_${name}_ns [longest_delay $corner $edge $comparator $selections 0]
  }
  foreach edge {rise fall} {
    figure clk_sel_delay_${edge}_${name}_ns [longest_delay $corner $edge $clock $selections 1]
  }
  foreach edge {rise fall} {
    figure d_delay_${edge}_${name}_ns [longest_delay $corner $edge $clock $codes 1]
  }
  # rst_sync_n rises from the clock only, and falls from rst_n through the flop's reset
  figure clk_rst_sync_delay_rise_${name}_ns [longest_delay $corner rise $clock $release 1]
  foreach edge {rise fall} {
    figure sel_transition_${edge}_${name}_ns [largest_transition $corner $edge $selections]
  }
  foreach edge {rise fall} {
    figure d_transition_${edge}_${name}_ns [largest_transition $corner $edge $codes]
  }
  foreach edge {rise fall} {
    figure rst_sync_transition_${edge}_${name}_ns [largest_transition $corner $edge $release]
  }
}
