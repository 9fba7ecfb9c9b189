# Slack and violations of the routed nicaf_ctrl

set results $::env(RESULTS_DIR)

# routed block at both corners
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
report_parasitic_annotation

# every port timed
if { ![check_setup -verbose] } {
  error "check_setup found untimed or unconstrained paths"
}
foreach port [concat [all_inputs] [all_outputs]] {
  foreach check {slack_max slack_min} {
    set slack [get_property $port $check]
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "[get_full_name $port] has no $check"
    }
  }
}

# worst slack over both corners
set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -max -scene $corner]
  lappend hold [sta::worst_slack -min -scene $corner]
}
foreach slack [concat $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "worst slack not found: setup $setup, hold $hold"
  }
}

# routing and antenna violations
# The final database keeps no router markers, so the count comes from the
# detailed router's own metrics.
set metrics [open $::env(LOG_DIR)/5_2_route.json]
set text [read $metrics]
close $metrics
if { ![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $text -> drc] } {
  error "no DRC count in 5_2_route.json"
}
set antenna [check_antennas]

set figures [open $::env(WORK_HOME)/figures.txt w]
puts $figures [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts $figures [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts $figures "violations = [expr {$drc + $antenna}]"
close $figures
