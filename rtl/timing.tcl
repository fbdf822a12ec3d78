# setup at ss with the arbiters' bits retimed on the falling reference edge
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design hs_logic

create_clock -name refclk -period 20 [get_ports clk]
set_input_delay -clock refclk -clock_fall 1 [get_ports {q[*]}]
set_input_delay -clock refclk 2 [get_ports {valid early late count[*] wrap[*]}]
set_input_delay -clock refclk 2 [get_ports {reg_addr[*] reg_wdata[*] reg_write reg_read}]
set_input_delay -clock refclk 0 [get_ports rst_n]
set_timing_derate -late 1.05
set_load 0.01 [all_outputs]

report_checks -path_delay max -group_path_count 1 -digits 2 -fields {fanout cap slew}
report_checks -path_delay max -from [get_ports {q[*]}] -digits 2
report_checks -path_delay max -group_path_count 400 -format end -digits 2
report_wns -digits 2
report_tns -digits 2
