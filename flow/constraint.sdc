# ------------------------------------------------------------------------------
# constraint.sdc  test-port timing at the tester's 10 MHz
# ------------------------------------------------------------------------------
current_design bowref_tport

set period      100.0
set tester_skew 10.0
set edge        1.0

# ---- clocks
create_clock -name TCK  -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports TCK]
create_clock -name TLAT -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports TLAT]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- tester and level-shifter loads
set_input_transition $edge [all_inputs]
# a level shifter's input (three g5v0d10v5 gates, about 20 fF) and the wire to it
set_load 0.03 [all_outputs]

# ---- shift data
# The tester changes TDI on the falling edge of TCK, to within its pin skew.
set_input_delay -clock TCK -clock_fall -max $tester_skew    [get_ports TDI]
set_input_delay -clock TCK -clock_fall -min -$tester_skew   [get_ports TDI]

# ---- shift register to control latch
# The protocol raises TLAT at least one TCK period after the last TCK rise, so
# the default single-cycle setup from TCK to TLAT of equal waveforms is exactly
# that bound; the tester's pin skew comes off it. Hold is checked with TCK and
# TLAT rising together, stricter than the protocol, which keeps TCK low until
# TLAT has fallen.
set_clock_uncertainty -setup $tester_skew -from [get_clocks TCK] -to [get_clocks TLAT]

# ---- reset
# RSTN_L is asserted asynchronously and released microseconds after READY, while
# the tester holds TCK and TLAT idle. Its release is timed as if it came on a
# falling edge of TCK, so recovery and removal each keep half a period.
set_input_delay -clock TCK -clock_fall -max $tester_skew  [get_ports RSTN_L]
set_input_delay -clock TCK -clock_fall -min -$tester_skew [get_ports RSTN_L]

# ---- control outputs
# C[7:0] feed level shifters (3.3 ns at ss_cold) and the static 5 V decode; the
# 20 ns leaves them a fifth of the TLAT period.
set_output_delay -clock TLAT -max 20.0 [all_outputs]
set_output_delay -clock TLAT -min 0.0  [all_outputs]
