current_design sorrel_cal

set clk_period 10.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay [expr $clk_period * $io_fraction] -clock clk [get_ports {rst_n start cmp_out}]
set_output_delay [expr $clk_period * $io_fraction] -clock clk [get_ports {code[*] done q_inv det_en}]

# cmp_clk is the comparator's clock, gated from clk, so it carries no output budget
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {rst_n start cmp_out}]
