# POST_DETAIL_ROUTE: every supply and bias net must reach its grid from every cell pin. A route
# with 0 violations says nothing about power; this prints one verdict line per net.
foreach name {VDD VSS VBN VBP VREF} {
  set ok [expr {![catch {check_power_grid -net $name -dont_require_terminals -error_file $::env(REPORTS_DIR)/grid_$name.rpt} msg]}]
  if { $ok && [file exists $::env(REPORTS_DIR)/grid_$name.rpt] && [file size $::env(REPORTS_DIR)/grid_$name.rpt] > 0 } {
    set ok 0
  }
  puts "afcml check_power_grid $name: [expr {$ok ? "ok" : "FAIL"}] $msg"
}
