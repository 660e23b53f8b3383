# asap7 units: ps and fF

current_design okapi_pll_logic

create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name fcnt -period 666.7 [get_ports fcnt]
set_clock_uncertainty 20 [all_clocks]
set_clock_transition 20 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# frequency count crossing
# the only fcnt to ref_clk paths are the Gray count into its first ref_clk
# stage, so each bit is held under one fcnt period; this bounds the skew
# across the bus to less than one count step. Hold between the two
# asynchronous clocks means nothing.
set_max_delay 666.7 -ignore_clock_latency -from [get_clocks fcnt] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fcnt] -to [get_clocks ref_clk]

# the core reset into the fcnt reset synchroniser, released within one fcnt period
set_max_delay 666.7 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fcnt]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fcnt]

# ports against ref_clk
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {rst_n early reg_addr* reg_wdata* reg_we}]
set_input_delay -clock ref_clk -max 1000 [get_ports {rst_n early reg_addr* reg_wdata* reg_we}]
set_input_delay -clock ref_clk -min 50 [get_ports {rst_n early reg_addr* reg_wdata* reg_we}]

set_load 2.0 [all_outputs]
set_output_delay -clock ref_clk -max 1000 [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]
