# TAPCELL_TCL: the few placements the design fixes before the placer runs.
#  - power channels at the core's left and right ends (placement blockages): the Metal4
#    stripes and their via stacks to the Metal1 rails live there, never over a cell;
#  - the bias cell alone in the top row (the rest of that row blocked): no stripe of the
#    block's VBP / VBN runs there (flow/pdn.tcl), so its VBP / VBN tracks (the bias outputs
#    VBP_I / VBN_I) never touch the block's tracks.
# The taps of the tapless cells follow detailed placement (flow/taps.tcl, flow/pads.tcl).
source $::env(AFCML_PARAMS)
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [$block getCoreArea]
set chan [expr {round($::env(AFCML_CHANNEL_SITES) * $afcml(site_w) * $dbu)}]

proc rows_by_y { block } {
  return [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
}
proc fix { block name x row } {
  set inst [$block findInst $name]
  if { $inst == "NULL" } { utl::error FLW 901 "afcml place.tcl: no instance $name" }
  $inst setOrient [$row getOrient]
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus FIRM
  return [expr {$x + [[$inst getMaster] getWidth]}]
}

set rows [rows_by_y $block]
set top [lindex $rows end]
set x0 [expr {[$core xMin] + $chan}]
set x1 [expr {[$core xMax] - $chan}]

# channels, full height
odb::dbBlockage_create $block [$core xMin] [$core yMin] $x0 [$core yMax]
odb::dbBlockage_create $block $x1 [$core yMin] [$core xMax] [$core yMax]

# bias row
set xb [fix $block bias0 $x0 $top]
odb::dbBlockage_create $block $xb [[$top getBBox] yMin] $x1 [[$top getBBox] yMax]

puts "afcml place.tcl: [llength $rows] rows; bias0 alone in the top row; channels [expr {$chan / double($dbu)}] um"
