current_design pll_ctrl

# clk is the reference / 2 at the top of its range, fb_cnt the VCO / 48 at its fastest in band search
set clk_period    7.843
set fb_cnt_period 7.353
set io_fraction   0.2

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb_cnt -period $fb_cnt_period [get_ports fb_cnt]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# the count crosses in Gray code and the lost flag through two-flop synchronisers, and clk resets the two
# watchdog flops of the fb_cnt domain asynchronously
set_clock_groups -asynchronous -group {clk} -group {fb_cnt}

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

set register_inputs [get_ports {wr_en wr_addr[*] wr_data[*]}]
set_input_delay -clock clk -max [expr {$clk_period * $io_fraction}] $register_inputs
set_input_delay -clock clk -min 0.0 $register_inputs
set_output_delay -clock clk -max [expr {$clk_period * $io_fraction}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# asynchronous inputs: each enters through a two-flop synchroniser, and pd_pin also gates the enables directly
set_false_path -from [get_ports {rst_n pd_pin amp_ok vt_lo vt_hi}]
