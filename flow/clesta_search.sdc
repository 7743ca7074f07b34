#------------------------------------------------------------------
# clesta_search.sdc  10 MHz control clock and port budgets
#------------------------------------------------------------------
set period 100.0
create_clock -name clk -period $period [get_ports clk]

# comparators latch within 3 ns of the rising edge; the code is read by the level shifters
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {above_hi above_lo rst_n}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {code* alarm}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {above_hi above_lo rst_n}]
set_load 0.01 [get_ports {code* alarm}]
