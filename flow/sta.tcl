# OpenSTA on the routed netlist: reads the library's Liberty (logic and sequential cells, typ)
# and a pins-only stub of the rest (bias cell, sleep driver, tie cells, taps), links every
# instance, and times the paths through the logic and sequential cells (clock-to-Q, setup, hold).
# Wire parasitics from the flow's extraction (6_final.spef).
# Environment: AFCML_LIBS, AFCML_NETLIST, AFCML_SDC, AFCML_SPEF.
foreach lib $::env(AFCML_LIBS) { read_liberty $lib }
read_verilog $::env(AFCML_NETLIST)
link_design afcml_block
read_sdc $::env(AFCML_SDC)
read_spef $::env(AFCML_SPEF)
set unlinked 0
# an instance whose cell no Liberty holds is a black box: no library cell
foreach inst [get_cells *] {
  if { [catch { get_property [get_lib_cells -of_objects $inst] name } name] || $name eq "" } { incr unlinked }
}
report_checks -path_delay max -digits 4
puts "afcml sta: libraries [llength [get_libs *]] instances [llength [get_cells *]] unlinked $unlinked worst_slack [format %.4f [sta::worst_slack -max]]"
