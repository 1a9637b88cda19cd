# flow/sta.tcl: the routed phase_logic's timing at one Liberty corner at a time (signoff help closing: judge with
# one corner loaded), from the flow's final block, constraints and extraction; and a check that every cell of the
# project's gate netlist is in the routed block with its master. Called by flow/run.sh with LIB_DIR, ODB, SDC,
# SPEF, NETLIST and CORNER (slow or fast) in the environment. Prints "sta: NAME = VALUE" lines and "sta: done".
set libs [dict create slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set corner $::env(CORNER)
read_db $::env(ODB)
read_liberty $::env(LIB_DIR)/[dict get $libs $corner]
read_sdc $::env(SDC)
read_spef $::env(SPEF)
# the 5% derate: flow/constraint.sdc sets it and 6_final.sdc carries it; set again here, so that the figures do not
# depend on the flow keeping it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "sta: corner $corner, derate early 0.95 late 1.05"
report_checks -path_delay max -format end -group_path_count 20
report_checks -path_delay min -format end -group_path_count 20
report_checks -path_delay min_max -fields {slew cap} -digits 3
# worst slack of each kind over every constrained path (the paths are unclocked path-delay checks, which
# worst_slack leaves out): the least slack of the paths that find_timing_paths returns, and their number
proc least_slack {kind} {
  set paths [find_timing_paths -path_delay $kind -group_path_count 1000 -endpoint_path_count 1000 -sort_by_slack]
  if {[llength $paths] == 0} { error "no $kind paths" }
  set least 1e9
  foreach p $paths { set s [get_property $p slack]; if {$s < $least} { set least $s } }
  puts "sta: ${kind}_paths = [llength $paths]"
  return $least
}
set setup [least_slack max]
set hold  [least_slack min]
puts "sta: setup_slack_${corner}_ns = [format %.4f $setup]"
puts "sta: hold_slack_${corner}_ns = [format %.4f $hold]"
puts "sta: slack_${corner}_ns = [format %.4f [expr {min($setup, $hold)}]]"
# the number of constrained endpoints: a run whose constraints matched nothing must not pass
set ends 0
foreach p [get_ports {s_*}] { if {[get_property $p direction] eq "output"} { incr ends } }
puts "sta: switch_outputs = $ends"
# kept cells: every instance of the project's netlist, by name and master
set block [ord::get_db_block]
set placed [dict create]
foreach inst [$block getInsts] {
  dict set placed [string map {\\ {}} [$inst getName]] [[$inst getMaster] getName]
}
set missing 0
set fh [open $::env(NETLIST)]
set text [read $fh]
close $fh
foreach {all master name} [regexp -all -inline {\n\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(} $text] {
  set name [string trimleft $name "\\"]
  if {![dict exists $placed $name] || [dict get $placed $name] ne $master} {
    puts "sta: kept cell missing or changed: $name ($master)"
    incr missing
  }
}
puts "sta: netlist_cells = [llength [regexp -all -inline {\n\s*sg13g2_\w+\s+} $text]]"
puts "sta: kept_cells_missing = $missing"
puts "sta: done"
