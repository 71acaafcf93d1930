# Worst slacks of the routed trim sequencer at one library corner

# Load the routed design with the corner's library
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# Annotate the extracted parasitics
read_spef $::env(SLACK_SPEF)
report_parasitic_annotation

# Report the worst slacks
foreach {check min_max} {setup -max hold -min} {
  set slack [sta::worst_slack $min_max]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no constrained $check path at the $::env(SLACK_CORNER) corner"
  }
  puts [format "%s_slack_%s_ns = %.3f" $check $::env(SLACK_CORNER) $slack]
}
