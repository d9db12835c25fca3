read_liberty $::env(FIDAL_LIBERTY)
read_verilog $::env(FIDAL_NETLIST)
link_design clear_path

create_clock -name clk -period 10 [get_ports CLK]
set_input_transition $::env(FIDAL_SLEW) [get_ports RESET_B]
set_load $::env(FIDAL_LOAD) [get_ports Q]
set_input_delay 0 -clock clk [get_ports {RESET_B D}]
set_output_delay 0 -clock clk [get_ports Q]

# OpenSTA times no clear arc until sta_preset_clear_arcs_enabled is set
puts "=== clear arcs off"
report_checks -from [get_ports RESET_B] -to [get_ports Q] -path_delay max -digits 4
set sta_preset_clear_arcs_enabled 1
puts "=== max"
report_checks -from [get_ports RESET_B] -to [get_ports Q] -path_delay max -digits 4
puts "=== min"
report_checks -from [get_ports RESET_B] -to [get_ports Q] -path_delay min -digits 4
