# PRE_DETAIL_PLACE / PRE_CTS: room for the ties of the tapless cells (afcml(tapless), from each
# cell.yaml). Before flow/taps.tcl has run, a tapless master keeps a tap cell's width free on
# either side besides the global padding (config.mk), so the detailed placer leaves room for the
# taps wherever it puts the cell. Once the taps are in, each tapless cell and its two taps are
# one fixed group, padded on its outside only; every other cell keeps the global padding, so no
# gap between neighbours is narrower than two sites (NWell spacing).
source $::env(AFCML_PARAMS)
set afcml_pad $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
set afcml_tap_sites [expr {round($afcml(tap_w) / $afcml(site_w))}]
set afcml_block [ord::get_db_block]
set afcml_masters {}
foreach name $afcml(tapless) {
  if { [[ord::get_db] findMaster $name] != "NULL" } { lappend afcml_masters $name }
}
if { [llength $afcml_masters] } {
  set_placement_padding -masters $afcml_masters \
    -left [expr {$afcml_tap_sites + $afcml_pad}] -right [expr {$afcml_tap_sites + $afcml_pad}]
}
foreach inst [$afcml_block getInsts] {
  if { [lsearch -exact $afcml_masters [[$inst getMaster] getName]] < 0 } { continue }
  set l [$afcml_block findInst "[$inst getName]_tap_l"]
  set r [$afcml_block findInst "[$inst getName]_tap_r"]
  if { $l == "NULL" || $r == "NULL" } { continue }
  set_placement_padding -instances [get_cells [$inst getName]] -left 0 -right 0
  set_placement_padding -instances [get_cells [$l getName]] -left $afcml_pad -right 0
  set_placement_padding -instances [get_cells [$r getName]] -left 0 -right $afcml_pad
}
