current_design lou_bist

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The macro's input latch is about 3 fF (pass gate and storage node), and 10 fF
# covers it with the wire to the macro. done and fail see the same.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree
# is built, because the macro's clock comes from the same tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# MACRO
set macro_inputs [get_ports {CEN WEN A[*] D[*]}]
set_output_delay {*}$outside -max 0.5 $macro_inputs
set_output_delay {*}$outside -min -0.2 $macro_inputs
set_input_delay {*}$outside 4.0 [get_ports {Q[*]}]

# CONTROL
set control_inputs [get_ports {rst start}]
set_input_delay {*}$outside -max 2.0 $control_inputs
set_input_delay {*}$outside -min 0.1 $control_inputs
set control_outputs [get_ports {done fail}]
set_output_delay {*}$outside -max 2.0 $control_outputs
set_output_delay {*}$outside -min 0.0 $control_outputs
