current_design norvic_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates of the sign-off timing, so that repair sees the same
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# sdo runs to the chip's test pad buffer
set_load 0.05 [get_ports sdo]
# gates of the analog block's switches and comparator, with their wiring
set_load 0.02 [get_ports {cancel_en tst_en tst_pol tst_hold mux_sel[*] comp_clk}]

# tester port
# sdi and sen change within 2 ns after the falling edge
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports {sdi sen}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {sdi sen}]
# sdo is read at the falling edge, with 1 ns setup and 1 ns hold at the tester
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports sdo]
set_output_delay -clock clk -clock_fall -min -1.0 [get_ports sdo]

# analog controls
# the analog block takes 6 ns of the period for its level shift and wiring
set_output_delay -clock clk -max 6.0 [get_ports {cancel_en tst_en tst_pol tst_hold mux_sel[*] comp_clk}]
set_output_delay -clock clk -min 0.0 [get_ports {cancel_en tst_en tst_pol tst_hold mux_sel[*] comp_clk}]

# asynchronous inputs
# rst_n and comp_q have no phase to clk and each enters a two-stage
# synchroniser, so only a bound of half a period is kept to the first stage
# (recovery of the reset flops, setup of the comparator's) and hold is not
# checked. The zero input delay only gives the bound a start.
set_input_delay -clock clk 0.0 [get_ports {rst_n comp_q}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n comp_q}]
set_false_path -hold -from [get_ports {rst_n comp_q}]
