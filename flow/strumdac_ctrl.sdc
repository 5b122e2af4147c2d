current_design strumdac_ctrl

# 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]

# Inputs come from registers of the same clock. Half the period is left to the
# driving logic, and a zero minimum makes the macro meet hold at its pins alone.
set input_ports [get_ports {code[*] fast en trim[*] load}]
set_input_delay -max 10.0 -clock clk $input_ports
set_input_delay -min 0.0 -clock clk $input_ports

# rst_n must rise while load is low, when the gate holds the register clock still,
# so recovery and removal are not timed.
set_false_path -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
