# OpenSTA on the routed grucap_ctrl with one Liberty corner loaded

set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# the worst path of each group, the worst first
puts "== setup paths"
report_checks -path_delay max -sort_by_slack -fields {cap slew input_pins} -digits 4
puts "== hold paths"
report_checks -path_delay min -sort_by_slack -fields {cap slew input_pins} -digits 4

# The deepest path inside one domain, for the transistor-level check below the Liberty range.
puts "== domain paths"
foreach clock {START OSC1 OSC2} {
    report_checks -path_delay max -from [get_clocks $clock] -to [get_clocks $clock] \
        -fields {cap slew input_pins} -digits 4
}

puts "== design area"
report_design_area
