# miyodac_decoder at 100 MHz
current_design miyodac_decoder

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% derate at both flow corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Codes and reset change 1 ns after a rising edge of clk, and the register
# takes them on the falling edge through NOR(clk, pd).
set code_ports [get_ports {code[*]}]
set_input_delay 1.0 -clock clk $code_ports
set_input_delay 1.0 -clock clk [get_ports rst_n]
set_input_transition 0.1 [concat $code_ports [get_ports {clk rst_n pd}]]

# pd is asynchronous. Its release with clk low may let the register take a
# wrong code for one cycle, which the wake time covers, so it is not timed.
set_false_path -from [get_ports pd]

# The driver flip-flops take t and b on the next rising edge of clk. The
# output delay leaves them 1 ns of setup and their own hold.
set driver_inputs [get_ports {t[*] b[*]}]
set_output_delay -max 1.0 -clock clk $driver_inputs
set_output_delay -min 0.0 -clock clk $driver_inputs
set_load 0.01 $driver_inputs
