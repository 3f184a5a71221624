# final timing of the routed encoder
source [file join [file dirname [info script]] routed.tcl]

set lines {}

# worst slack of every path group, seconds
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    lappend lines "slack $corner $check [sta::worst_slack_scene [sta::find_scene $corner] $min_max]"
  }
}

# setup and hold requirement of every output, to show the falling-edge setup and the
# rising-edge hold constraints in force
set outputs [get_ports {T[*] B[*]}]
foreach corner $::env(CORNERS) {
  foreach port $outputs {
    set name [get_full_name $port]
    foreach {check min_max} {required max hold min} {
      foreach path_end [find_timing_paths -to $port -path_delay $min_max -scenes $corner] {
        set edge [$path_end target_clk_edge]
        lappend lines "$check $corner $name [$path_end data_required_time] [$edge transition] [$path_end slack]"
      }
    }
  }
}

# worst paths for the log
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -fields {slew capacitance fanout}
  report_checks -path_delay max -scenes $corner -to $outputs -format end -group_path_count 19
}

# chain from every output port back through buffers to the first other cell
set block [ord::get_db_block]
foreach port $outputs {
  set name [get_full_name $port]
  set net [[$block findBTerm $name] getNet]
  set chain {}
  for {set depth 0} {$depth < 8} {incr depth} {
    set driver {}
    foreach iterm [$net getITerms] {
      if {[$iterm isOutputSignal]} { set driver [$iterm getInst] }
    }
    if {$driver eq {}} { break }
    set master [[$driver getMaster] getName]
    lappend chain "[$driver getName]:$master"
    if {![string match sg13g2_buf_* $master]} { break }
    set net [[$driver findITerm A] getNet]
  }
  lappend lines "chain $name [join $chain { }]"
}

set file [open $::env(ENCODER_TIMING) w]
puts $file [join $lines "\n"]
close $file
