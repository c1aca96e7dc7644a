# neuron_ctrl at 5 MHz

create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, set here so that the flow's repair sees it as well
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the edge at the clk port, not from the clock tree,
# because the comparator and the phase generator are clocked from that pin.

# The comparator's SR latch settles within about 10 ns of the rising edge and
# keeps the old decision until the next strobe, about 2 ns after the edge.
# We allow 20 ns to settle and 1 ns of hold.
set_input_delay -clock clk -max 20 [get_ports spike_latch]
set_input_delay -clock clk -min 1 [get_ports spike_latch]

# The power-on reset is asserted asynchronously and released between edges
# (the benches release it 50 ns after one). Recovery and removal are timed
# for a release 20 to 100 ns after the rising edge.
set_input_delay -clock clk -max 100 [get_ports rst_n]
set_input_delay -clock clk -min 20 [get_ports rst_n]

# Each output reaches its analog switches through one inverter and must have
# settled when the reset phase (phi1r) starts, about 8 ns after the rising
# edge. We leave 1 ns for the inverter, so the port settles by 7 ns. The
# switches use the old value until phase 1 ends at 95 to 98 ns, so holding
# it up to the edge is enough.
set outputs [get_ports {trim[*] cal rst_req mask fire ready trim_saturated}]
set_output_delay -clock clk -max [expr {200 - 7}] $outputs
set_output_delay -clock clk -min 0 $outputs
