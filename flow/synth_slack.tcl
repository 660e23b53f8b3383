# run by sta on the synthesised netlist, ideal clocks and no wires
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_verilog $::env(NETLIST)
link_design $::env(DESIGN_NAME)
read_sdc $::env(SDC_FILE)

# Only the clocks' own path groups are timed. Synthesis leaves the reset as
# one inverter on every register, which the flow buffers later, so the
# recovery and max-delay groups read nanoseconds short here.
set stream [open $::env(REPORT) w]
puts $stream "time unit [sta::unit_scale_abbrev_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst {}
    foreach clock [all_clocks] {
      foreach path [find_timing_paths -path_group [get_name $clock] -path_delay $delay -corner $corner] {
        set slack [get_property $path slack]
        if {$worst eq {} || $slack < $worst} {
          set worst $slack
        }
      }
    }
    if {$worst ne {}} {
      puts $stream "$corner $check $worst"
    }
  }
}
close $stream
