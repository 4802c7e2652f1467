# ----------------------------------------------------------------------------
# lane_logic.sdc : lane logic constraints, ps and fF
# ----------------------------------------------------------------------------
current_design lane_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# clk_tx is the 1.5 GHz clock the word clock is divided from, with a rising
# edge at every word-clock edge. rx_clk is divided from the forwarded strobe,
# mesochronous with both.
create_clock -name clk    -period 1333  [get_ports clk]
create_clock -name clk_tx -period 666.5 [get_ports clk_tx]
create_clock -name rx_clk -period 666.5 [get_ports rx_clk]
set_clock_uncertainty 20 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set word_inputs [get_ports {rst_n train_start idle_request wake_request tx_data* reg_address*
                             reg_write_data* reg_write}]
set word_outputs [get_ports {rx_data* rx_valid reg_read_data* flag_clr stb_toggle stb_park
                              dq_park stb_en rx_reset trained train_fail track_flag idle wake_fail}]
set_input_delay  266 -clock clk $word_inputs
set_output_delay 266 -clock clk $word_outputs
set_input_delay  133 -clock rx_clk [get_ports rx_half*]
set_output_delay 133 -clock clk_tx [get_ports tx_half*]
set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y [all_inputs]

# The DAC codes change while the strobe runs. Each output's two tap trees
# are double-buffered: a new code is written into the idle tree, whose
# bits may pass other taps while skewed since they need only settle within
# their word, and the mux's sel swaps the trees at the next word-clock
# edge, so a step of a line or of VREF lands on sel's edge. Every code
# port, both trees, sel and trim, must reach its port between 40 and
# 350 ps after the word-clock edge at both corners. The loop model counts
# a line's lag after a step from the late end (SEL_LATE_PS in
# nairn/model/loop.py); report.tcl prints the spread within each corner.
set code_ports [get_ports {code_r* code_s* vref_code* trim*}]
set_output_delay -max [expr 1333 - 350] -clock clk $code_ports
set_output_delay -min -40 -clock clk $code_ports

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------
# dec and flag come from the detector's late edge, asynchronous to clk, and
# pass two flops in loop_retime.
set_max_delay 400 -from [get_ports {dec flag}]
set_false_path -hold -from [get_ports {dec flag}]

# FIFO pointers and slip toggles cross between clk and rx_clk through two
# flops, and FIFO data is read two clocks after its pointer, so each such
# path is bounded to one rx_clk period and has no hold relation.
set_max_delay 666 -from [get_clocks rx_clk] -to [get_clocks {clk clk_tx}]
set_max_delay 666 -from [get_clocks {clk clk_tx}] -to [get_clocks rx_clk]
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks {clk clk_tx}]
set_false_path -hold -from [get_clocks {clk clk_tx}] -to [get_clocks rx_clk]
