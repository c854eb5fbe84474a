read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_DB)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# CONSTRAINT CHECK
check_setup -verbose

# WORST SLACK
# An empty path group leaves the worst slack at the timer's infinity, which must not pass as a figure.
foreach {name side} {setup max hold min} {
  set slack [sta::worst_slack -$side]
  if {abs($slack) > 1e6} {
    error "no constrained $name path"
  }
  puts "slack $name [format %.4f $slack]"
}
