# if12t_sync: one clock, 10 ns (100 MHz); inputs and outputs have 20 % of the
# period outside the block. rst_n is asynchronous (recovery/removal are timed by
# the flip-flops' Liberty arcs); rx goes through a two-flop synchroniser.
current_design if12t_sync
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set non_clock_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay  [expr $clk_period * 0.2] -clock clk $non_clock_inputs
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell if12t__buf_2 -pin X $non_clock_inputs
