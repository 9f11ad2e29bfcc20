# grucap_ctrl: START, OSC1 and OSC2 clock their own domains, with no system clock

# clocks
# START is high for at least 1 us, and is taken as low for as long. The oscillators run from about
# 1 us (no sensor) to 70 us, and each is high for its reset pulse of 0.1 to 0.5 us, so both get
# their shortest period with the shortest pulse. OSC1 is used on both edges, which leaves the
# 100 ns pulse to the paths from its rising to its falling edge.
create_clock -name START -period 2000 -waveform {0 1000} [get_ports START]
create_clock -name OSC1 -period 1000 -waveform {0 100} [get_ports OSC1]
create_clock -name OSC2 -period 1000 -waveform {0 100} [get_ports OSC2]

# The three domains are never related in phase. Without -allow_paths OpenSTA drops the paths
# between the groups and the bounds below with them.
set_clock_groups -asynchronous -allow_paths -group START -group OSC1 -group OSC2

# crossings
# Every crossing is bounded by 100 ns, the shortest reset pulse, which is well inside the margin
# that its handshake leaves: a synchroniser stage of at least one oscillator period (close_req,
# ack, started2, and swap_due, which is read only after ack), or the ramp of at least 0.9 us
# between a release and the first edge that reads it (go, the clear it releases, opened, and fin1
# and fin2 against the armed sample of START, which has the whole START pulse).
# OpenSTA has no -datapath_only, so the bound ignores clock latency instead, and the crossings get
# no hold check, which no synchroniser or toggle handshake needs.
set crossing_ns 100
foreach from {START OSC1 OSC2} {
    foreach to {START OSC1 OSC2} {
        if {$from ne $to} {
            set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
            set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
        }
    }
}

# MODE is set with START and read when START falls.
set_input_delay 0 -clock START [get_ports MODE]

# RST_N and EN act while the oscillators are held off, and TEST_EN and TEST_SWAP are static, so
# they and the results, which settle an oscillator period ahead of DONE, are left unclocked.

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
