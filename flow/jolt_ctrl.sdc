# ---------------------------------------------------------------------------------------------
# jolt_ctrl.sdc: clocks, crossings and port budgets of the control logic
# ---------------------------------------------------------------------------------------------
current_design jolt_ctrl

# ---- clocks ----
# buffered reference, 50 MHz
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
# divider output, above 1.2 x 133 MHz (code 0 at 2.13 GHz, N = 16): design review F7
create_clock -name fb -period 6.0 [get_ports fb]

# ---- derates ----
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ---- drive and load ----
set data_in [get_ports {addr[*] wdata[*] we}]
set async_in [get_ports {rst_n below above}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {ref_clk fb}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $data_in
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $async_in
# analog blocks' gates and the register port's wires
set_load 0.010 [all_outputs]

# ---- port budgets from the registers' mean clock arrival ----
# ref_clk's buffer also clocks the register port: 4 ns (20%) each way
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 4.0 $data_in
set_input_delay {*}$outside -min 0.5 $data_in
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ---- crossings ----
# Gray count fb to ref_clk, reference Gray count and loss acknowledge ref_clk to fb,
# loss flag fb to ref_clk: each path within one fb period
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk] 6.0
# loss flag to the hold and status outputs: half a reference period, port budget included
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [all_outputs] 10.0
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb] 6.0
# no hold between unrelated clocks: two-flop synchronisers take the metastability
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# ---- asynchronous inputs ----
# reset and the window comparators: no clock outside, so no budget
set_input_delay -clock ref_clk 0.0 $async_in
# bounded within one fb period, synchronised on two flip-flops
set_max_delay -ignore_clock_latency -from $async_in 6.0
set_false_path -hold -from $async_in
