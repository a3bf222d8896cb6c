# Kedrin decoder constraints

create_clock -name clk -period 5.0 [get_ports clk]

# Inputs
# The codes and the reset change 0.5 ns after the rising edge at clk, as in the
# DAC's benches, so both the earliest and the latest arrival are 0.5 ns.
set data_inputs [get_ports {code[*] rst_n}]
set_input_delay -clock clk -max 0.5 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs

# Outputs
# Each output drives one latch (2 fF at its input) and the wiring across the array.
# The latch masters are open while the clock is high and close on its falling edge,
# 2.5 ns after the rising edge. The outputs must be settled 1 ns before that edge so
# that every master has 1 ns to settle.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -clock_fall -max 1.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
