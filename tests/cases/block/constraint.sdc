# Purely combinational block: a virtual clock (20 ns, 50 MHz) times the
# input -> output paths, with 20 % of the period outside the block on each side.
current_design if12t_block
set clk_period 20.0
create_clock -name vclk -period $clk_period
set_input_delay  [expr $clk_period * 0.2] -clock vclk [all_inputs]
set_output_delay [expr $clk_period * 0.2] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell if12t__buf_2 -pin X [all_inputs]
