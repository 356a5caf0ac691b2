source /opt/signoff/sdc.tcl

create_clock -name clk -period 5.0 [get_ports clk]

# ---- ENVIRONMENT ----
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# The macro's CLK is ~60 fF for 22 registers and the control (datasheet), so an input is near 3 fF; 5 fF with wire.
set_load 0.005 [all_outputs]

set macro_out [get_ports {clk_en cs we a[*] d[*] trim[*]}]
set tester_out [get_ports {code[*] done fail}]

# ---- DERATE ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- PORT BUDGETS ----
# Counted from the registers' mean clock arrival (signoff help timing), which stands for the macro's CLK.
set outside [at_mean_arrival clk]
# The tester drives rst_n and start a fifth of the cycle after the edge at most.
set_input_delay {*}$outside -max 1.0 [get_ports {rst_n start}]
set_input_delay {*}$outside -min 0.0 [get_ports start]
# rst_n is released into a two-stage synchroniser, so its removal is no constraint; recovery stays as the bound.
set_false_path -hold -from [get_ports rst_n]
# Q: valid at most 4.0 ns after CLK (datasheet t_access); its earliest change is not characterised, so 0.
set_input_delay {*}$outside -max 4.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {q[*]}]
# Macro setup: 0.5 ns (the macro's own input timing: datasheet section 5, Inputs).
set_output_delay {*}$outside -max 0.5 $macro_out
# Macro hold: 0.3 ns (datasheet section 5, Inputs).
set_output_delay {*}$outside -min -0.3 $macro_out
# The tester strobes code, done and fail a fifth of the cycle before the next edge.
set_output_delay {*}$outside -max 1.0 $tester_out
set_output_delay {*}$outside -min 0.0 $tester_out
