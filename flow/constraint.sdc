# afcml_block: one clock on CK; the divider outputs are generated clocks of the chain.
current_design afcml_block
set clk_period 1.0
create_clock -name ck -period $clk_period [get_ports CK]
set_input_delay [expr $clk_period * 0.2] -clock ck [delete_from_list [all_inputs] [get_ports CK]]
set_output_delay [expr $clk_period * 0.2] -clock ck [all_outputs]
