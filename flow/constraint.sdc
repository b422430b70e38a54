# sar_cal timing

current_design sar_cal

# 2 MHz clock from the bench
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and bo form one asynchronous reset whose release is synchronised in two flip-flops, and
# set and clear the loop-open flip-flop directly
set_false_path -from [get_ports {en bo}]

# cmp settles within half a period of the strobe, and moves no sooner than the strobe's own clock-to-output delay
set_input_delay -max 250 -clock clk [get_ports cmp]
set_input_delay -min 1 -clock clk [get_ports cmp]

# outputs drive the analog core's input inverters
set_output_delay 50 -clock clk [get_ports {cal cmp_clk ready ka_on bleed_off trim[*]}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {en bo cmp}]
