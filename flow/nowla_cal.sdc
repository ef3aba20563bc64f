# nowla_cal: 40 MHz calibration clock from the bench, 5% derate on every cell and net.
current_design nowla_cal

set clk_period 25.0
set io_pct 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# cmp comes from the comparator's SR latch, rst_n from the bench: both within the period.
set_input_delay  [expr $clk_period * $io_pct] -clock clk [get_ports {cmp rst_n}]
# Outputs go through kit buffers to the analog blocks.
set_output_delay [expr $clk_period * $io_pct] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate: late paths 5% slower, early paths 5% faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
