# Power of the routed grucap_ctrl over one fast-mode conversion at 4.7 pF

set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_spef $results/6_final.spef

# conversion clocks
# At 4.7 pF OSC1 runs at about 25 us and OSC2 at about 11 us, each high for its 0.4 us reset
# pulse, and a fast conversion takes 19 OSC1 periods (M + 3), so START pulses once in 475 us.
create_clock -name OSC1 -period 25000 -waveform {0 400} [get_ports OSC1]
create_clock -name OSC2 -period 11000 -waveform {0 400} [get_ports OSC2]
create_clock -name START -period 475000 -waveform {0 1000} [get_ports START]
set_propagated_clock [all_clocks]

# Every net toggles as in the gate-level run of that conversion, from START to DONE.
read_vcd -scope grucap_power_tb/dut $::env(FLOW_VCD)

puts "== activity"
report_activity_annotation
puts "== power"
report_power -digits 6
