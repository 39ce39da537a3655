read_db $::env(FLOW_ODB)
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}

# The SDC sets loads, which are timed wrongly until the SPEF is read again, and
# its reference pin for port budgets needs parasitics, so the SPEF is read twice.
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
source $::env(JULION_SDC)
read_spef $::env(FLOW_SPEF)

if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked timing"
}

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
