# halo_ctrl timing constraints

# sampling clock, 10 MHz
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, 5% early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous reset
# RST_N has no phase relation to CLK. Its release gets a bound of a tenth of
# the period to every register, and no removal check, because the synchroniser
# is there to take a release that lands on the clock edge.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs
# SAMPLE_EN gates CLK in the phase generator. It must settle 2 ns before CLK
# rises, and change no sooner than 0.2 ns after CLK falls at the port, once the
# gate has closed. VALID gets the same budget.
set_output_delay 2.0 -max -clock clk [all_outputs]
set_output_delay -0.2 -min -clock clk -clock_fall -add_delay [all_outputs]
