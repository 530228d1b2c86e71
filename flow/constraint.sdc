# cistherm_ctrl timing

set clk_period 1000
set gap_min 40

# conversion clock, phi1 high and phi2 low
create_clock -name clk -period $clk_period [get_ports clk]

# boundary edges and loads
set_input_transition 2 [all_inputs]
set_load 0.02 [all_outputs]

# The comparator is strobed at the rising edge and decides within 35 ns
# (comparator_decision), which leaves sel 5 ns inside the shortest gap.
set_input_delay -clock clk -max 35 [get_ports bs]
set_input_delay -clock clk -min 0 [get_ports bs]

# The host changes start and releases rst_n from 100 to 400 ns after a falling
# edge, which times the release against the flops of both edges.
set_input_delay -clock clk -clock_fall -max 400 [get_ports {start rst_n}]
set_input_delay -clock clk -clock_fall -min 100 [get_ports {start rst_n}]

# sel must settle inside the non-overlap gap that follows the rising edge, and
# rst_int inside the gap after the falling edge that launches it. The gap lasts
# at least 40 ns (clock_gap_min), so each output is required 40 ns after the
# edge that launches it.
set_output_delay -clock clk -max [expr {$clk_period - $gap_min}] [get_ports sel]
set_output_delay -clock clk -min 0 [get_ports sel]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $gap_min}] [get_ports rst_int]
set_output_delay -clock clk -clock_fall -min 0 [get_ports rst_int]

# host outputs, sampled within half a cycle
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {data[*] done busy}]
set_output_delay -clock clk -min 0 [get_ports {data[*] done busy}]
