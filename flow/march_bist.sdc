# CLOCK
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_load 0.02 [get_ports mem_clk]

# SYSTEM PORTS
# start, rst_n, done and fail meet registers of the same clock outside the
# block, which get 30% of the period each way.
set system_budget [expr {0.3 * $period}]
set_input_delay -clock clk -max $system_budget [get_ports {rst_n start}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start}]
set_output_delay -clock clk -max $system_budget [get_ports {done fail}]
set_output_delay -clock clk -min 0.0 [get_ports {done fail}]

# MACRO CLOCK
# mem_clk is a register output that clocks the macro. Its edges must reach the
# macro at most macro_clock_late after clk, and the pin windows below hold for
# any macro edge from 0 to that.
set macro_clock_late 10.0
set_output_delay -clock clk -max [expr {$period - $macro_clock_late}] [get_ports mem_clk]
set_output_delay -clock clk -min 0.0 [get_ports mem_clk]

# MACRO INPUTS
# The pins change only on the clk edge where mem_clk falls, and the macro takes
# them at the next rise, two periods later, so setup has two periods. The last
# rise was two periods before the change, so hold is checked against it (three
# periods earlier than the default hold edge of a two-period path). The
# macro's setup is taken with mem_clk at its earliest and its hold with
# mem_clk at its latest.
set macro_pins [get_ports {mem_cen mem_we mem_addr[*] mem_din[*]}]
set_multicycle_path -setup 2 -to $macro_pins
set_multicycle_path -hold 3 -to $macro_pins
set_output_delay -clock clk -max 2.0 [get_ports {mem_cen mem_we}]
set_output_delay -clock clk -max 8.0 [get_ports {mem_addr[*]}]
set_output_delay -clock clk -max 1.0 [get_ports {mem_din[*]}]
set_output_delay -clock clk -min [expr {-(0.3 + $macro_clock_late)}] $macro_pins

# The macro's pin figures were measured with 0.2 ns edges. Its pins get no
# slower edge than 0.5 ns, which the 40 ns windows above absorb.
set_max_transition 0.5 [get_ports {mem_clk mem_cen mem_we mem_addr[*] mem_din[*]}]

# mem_wmask and mem_tm are tied and carry no path.
set_output_delay -clock clk 0.0 [get_ports {mem_wmask[*] mem_tm}]

# MACRO OUTPUT
# DOUT is valid from 10 ns after the rise of mem_clk (its access) until
# 1.35 ns after the next rise, and is taken two periods after the rise, on
# the edge where mem_clk falls. Hold is checked as for the inputs.
set_input_delay -clock clk -max [expr {$macro_clock_late + 10.0}] [get_ports {mem_dout[*]}]
set_input_delay -clock clk -min 1.35 [get_ports {mem_dout[*]}]
set_multicycle_path -setup 2 -from [get_ports {mem_dout[*]}]
set_multicycle_path -hold 3 -from [get_ports {mem_dout[*]}]
