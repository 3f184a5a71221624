# power of the routed encoder at both corners, from the switching activity that
# flow/activity_tb.sv recorded in Icarus on the final netlist
source [file join [file dirname [info script]] routed.tcl]

set lines {}

# every pin must take its activity from the simulation, none from propagation
foreach mode {active powerdown} {
  read_vcd -scope activity_tb/dut $::env(ENCODER_ACTIVITY)/$mode.vcd
  sta::redirect_string_begin
  report_activity_annotation
  set annotation [sta::redirect_string_end]
  puts $annotation
  foreach {source count} {vcd vcd unannotated unannotated} {
    if {![regexp -line "^$source\\s+(\\d+)\\s*\$" $annotation -> pins]} {
      set pins missing
    }
    lappend lines "annotated $mode $source $pins"
  }

  # internal, switching, leakage and total power of the whole design, watts
  foreach corner $::env(CORNERS) {
    report_power -scene $corner
    set design [lrange [sta::design_power [sta::find_scene $corner]] 0 3]
    lappend lines "power $mode $corner [join $design { }]"
  }
}

set file [open $::env(ENCODER_POWER) w]
puts $file [join $lines "\n"]
close $file
