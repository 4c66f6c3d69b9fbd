# hop_logic: BAND registered on HOP, switch lines due soon after it

# HOP
# Hops come at most every 3 ns (the hop settling row), so HOP is timed as a 3 ns clock.
set period 3.0
create_clock -name hop -period $period [get_ports HOP]

# Inputs
# BAND settles 1 ns before HOP rises. We take no credit for how long it holds after the edge, so
# the hold checks see it change at the edge itself.
set band [get_ports {BAND[0] BAND[1]}]
set_input_delay -clock hop -max [expr {$period - 1.0}] $band
set_input_delay -clock hop -min 0.0 $band

# RST_N is released while HOP is idle (13 ns before the first edge in the benches). It is given
# BAND's 1 ns before the edge as both bounds, so the removal check sees the release 2 ns after the
# previous edge rather than on it.
set_input_delay -clock hop [expr {$period - 1.0}] [get_ports RST_N]
set_input_transition 0.05 [all_inputs]

# Switch lines
# The switch gates must have the new band 0.75 ns after HOP rises at the slow corner (0.45 ns
# typical), which leaves the rest of the period outside. The lines have no hold requirement.
set_output_delay -clock hop -max [expr {$period - 0.75}] [all_outputs]
set_output_delay -clock hop -min 0.0 [all_outputs]

# Gate loads
# Switch gate area at about 8.5 fF/um2, with overlap and the 10 fF wire estimate, rounded up.
# DIV_DC also drives the DC pairs' gates.
set_load 0.20 [get_ports DIV_DC]
set_load 0.15 [get_ports CAP_B]
set_load 0.10 [get_ports CAP_A]
set_load 0.05 [get_ports {DIV_CW DIV_CCW}]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
