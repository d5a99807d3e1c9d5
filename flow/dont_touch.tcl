# PRE_FLOORPLAN: the netlist is the design (hand-written ECL): no resizing, buffering or
# dead-logic removal may change it, and the LVS reference is made from the same Verilog.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
