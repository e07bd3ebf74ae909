# March C- sequencer beside the macro, one clock at 50 MHz
source /opt/signoff/sdc.tcl

create_clock -name clk -period 20.0 [get_ports clk]

set memory_outputs [get_ports {CEN WEN A[*] D[*]}]
set repair_outputs [get_ports {RED_EN RED_A[*]}]
set memory_inputs [get_ports {Q[*]}]
set control_inputs [get_ports {rst_n start self_repair}]
set fuse_inputs [get_ports {fuse_en fuse_a[*]}]
set status_outputs [get_ports {done pass REPAIR_VALID REPAIR_A[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The macro's clock pin is taken to see the mean arrival at our registers.
set outside [at_mean_arrival clk]

# Macro inputs: registered with 0.5 ns setup and 0.5 ns hold
set_output_delay {*}$outside -max 0.5 $memory_outputs
set_output_delay {*}$outside -min -0.5 $memory_outputs

# Repair pins: the macro registers neither, and they change only in a deselected cycle, which
# gives its compare a whole cycle to settle. We still hold them to the registered pins' budget.
set_output_delay {*}$outside -max 0.5 $repair_outputs
set_output_delay {*}$outside -min -0.5 $repair_outputs

# Read data: valid at most 6 ns after an edge, and never changing sooner than 1 ns after one
set_input_delay {*}$outside -max 6.0 $memory_inputs
set_input_delay {*}$outside -min 1.0 $memory_inputs

# Reset, start and self_repair come from registers of this clock, and done, pass and the
# repair result go to registers of it. We allow 4 ns for the far register's clock-to-output
# and wire, and 0.2 ns for the nearest (a fast-corner flop is about that quick). Outputs get
# 4 ns for wire and setup, and 0.1 ns of hold at the receiving register.
set_input_delay {*}$outside -max 4.0 $control_inputs
set_input_delay {*}$outside -min 0.2 $control_inputs
set_output_delay {*}$outside -max 4.0 $status_outputs
set_output_delay {*}$outside -min -0.1 $status_outputs

# The fuses are static. They are sensed before reset is released and never change after, so
# their paths to RED_EN and RED_A are not timed. They get an input delay all the same, because
# the final timing wants one on every port.
set_input_delay {*}$outside 0.0 $fuse_inputs
set_false_path -from $fuse_inputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
