current_design beryl_ctrl

# tck 50 MHz
set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n ok req_sel[*] req_tm req_en req_pd}]
set shifted [get_ports {sel[*] en tm}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# shifter inputs, measured from the netlist, plus wire (pF)
set_load $::env(CTRL_LS_LOAD) $shifted
set_load $::env(CTRL_PDLS_LOAD) [get_ports pd]
# ready: a few core gates and wire
set_load 0.01 [get_ports ready]

# requests come from core registers on clk: 20 % of the period, 0.5 ns clock-to-q
set_input_delay -max 4.0 -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs
# shifters and the core's ready register: 20 % of the period
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous: ok from vdda, rst_n assert; each lands on a two-flop synchroniser
set_false_path -hold -from [get_ports {ok rst_n}]
