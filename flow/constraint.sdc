# Wake sequencer timing

# Load the port budget helpers
source /opt/signoff/sdc.tcl

# Define the 500 kHz clock in ns
set period 2000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Set port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports from the mean clock arrival
set outside [at_mean_arrival clk]
set port_delay [expr {0.1 * $period}]

# Time the release of pd from the falling edge, because CLK is held low while PD is asserted.
set_input_delay {*}$outside -clock_fall -max $port_delay [get_ports pd]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports pd]

# Time GAIN from the rising edge, which takes it
set_input_delay {*}$outside -max $port_delay [get_ports {gain[*]}]
set_input_delay {*}$outside -min 0 [get_ports {gain[*]}]

# Budget the outputs
set_output_delay {*}$outside -max $port_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
