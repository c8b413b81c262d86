# ============================================================================
# constraint.sdc : pll_ctrl timing constraints
# ============================================================================
current_design pll_ctrl

# ---- clocks ----
set ref_period 10.0

# The divider output is timed at the fastest band, 2.738 GHz at ff (24 x 365 ps).
set div_period 8.76

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Only the toggle handshake and its two-flop synchronisers cross between the clocks.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

# ---- derate ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- port groups ----
set register_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]
set register_outputs [get_ports {reg_rdata[*]}]
set analog_inputs    [get_ports {rev inwin mon_q}]
set analog_outputs   [get_ports {band[*] bias_en hold cp_en osc_en mon_sel[*] mon_far mon_swap mon_dac[*] mon_en}]

# ---- drive and load ----
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $register_outputs
set_load 0.020 $analog_outputs

# ---- register port ----
set_input_delay  -max 4.0 -clock ref_clk $register_inputs
set_input_delay  -min 0.5 -clock ref_clk $register_inputs
set_output_delay -max 4.0 -clock ref_clk $register_outputs
set_output_delay -min 0.0 -clock ref_clk $register_outputs

# ---- analog side ----
# rev, inwin and mon_q change at any time and each enters through a two-flop
# synchroniser. The delay only keeps the first stage's input wire short.
set_input_delay  -max 2.0 -clock ref_clk $analog_inputs
set_input_delay  -min 0.0 -clock ref_clk $analog_inputs
set_output_delay -max 2.0 -clock ref_clk $analog_outputs
set_output_delay -min 0.0 -clock ref_clk $analog_outputs
