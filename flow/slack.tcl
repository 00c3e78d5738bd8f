# Worst slacks of the routed achrun_ctrl at one corner, run by flow/logic_flow.py

foreach name {SLACK_CORNER SLACK_LIBERTY SLACK_ODB SLACK_SPEF SLACK_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "slack.tcl: $name is not set"
  }
  if {$name ne "SLACK_CORNER" && ![file exists $::env($name)]} {
    error "slack.tcl: $name names a missing file: $::env($name)"
  }
}
set corner $::env(SLACK_CORNER)

# Design
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)

# Constraints with the tree built
# The SPEF is read again after the SDC, because a load set after the parasitics is timed
# wrongly until they are read once more.
read_spef $::env(SLACK_SPEF)
set ::clock_tree_built 1
source $::env(SLACK_SDC)
read_spef $::env(SLACK_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Paths
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# Worst slack of each check
# Output delays count as setup and hold, and a max delay as the check at its end.
set worst [dict create setup "" hold "" recovery "" removal ""]
foreach end [find_timing_paths -path_delay min_max -group_path_count 100000 -endpoint_path_count 1] {
  set role [$end check_role]
  regsub {^output } $role "" check
  if {![dict exists $worst $check]} {
    error "slack.tcl: no figure takes a $role check at [get_full_name [get_property $end endpoint]]"
  }
  set slack [get_property $end slack]
  set least [dict get $worst $check]
  if {$least eq "" || $slack < $least} { dict set worst $check $slack }
}
dict for {check slack} $worst {
  if {$slack eq ""} {
    puts "slack $corner $check none"
  } else {
    puts [format "slack %s %s %.4f" $corner $check $slack]
  }
}
