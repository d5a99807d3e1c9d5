# POST_DETAIL_PLACE: the well and substrate ties of the tapless cells. The library's tapless cells
# (cell.yaml tapless: true; afcml(tapless)) have no ptap / ntap of their own and are verified
# between two tap cells; here every placed tapless cell gets a tap cell (afcml(tap_cell)) against
# either side, in the room flow/pads.tcl kept free, in the row's orientation (a cell the detailed
# placer put against a placement blockage or a fixed cell moves to the nearest sites where the
# group fits; the movable cells then make room around the fixed groups). The run between
# the two taps is the cell's width; afcml(tap_run_max) is the longest run whose every site lies
# within the kit's latch-up reach of both kinds of tie (LU_a, LU_b of the rule table, measured
# from the tap's ties: afcml/block.py tap_rule). A wider tapless master is refused. The cell and
# its taps are then fixed as one group; the block's report measures the reach again on the
# routed DEF (afcml/block.py tap_reach).
source $::env(AFCML_PARAMS)
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set tap [[ord::get_db] findMaster $afcml(tap_cell)]
if { $tap == "NULL" } { utl::error FLW 910 "afcml taps.tcl: no master $afcml(tap_cell) (config.mk ADDITIONAL_LEFS)" }
set tw [$tap getWidth]
set run_max [expr {round($afcml(tap_run_max) * $dbu)}]

# what a group (tap | cell | tap) in this row must keep clear of: placement blockages and the
# instances already fixed (the bias cell, other groups); movable cells make room afterwards
proc afcml_obstacles { block y0 y1 skip } {
  set out {}
  foreach k [$block getBlockages] {
    set b [$k getBBox]
    if { [$b yMin] < $y1 && $y0 < [$b yMax] } { lappend out [list [$b xMin] [$b xMax] blockage] }
  }
  foreach i [$block getInsts] {
    if { $i == $skip || ![$i isPlaced] || [$i getPlacementStatus] in {PLACED SUGGESTED} } { continue }
    set b [$i getBBox]
    if { [$b yMin] < $y1 && $y0 < [$b yMax] } { lappend out [list [$b xMin] [$b xMax] cell] }
  }
  return $out
}

# the site-aligned x nearest to x where the group lies in its row, clear of the obstacles and at
# least `gap` from a fixed cell (both paddings); "" if the row has no such place
proc afcml_group_x { x w tw site gap row obstacles } {
  set rb [$row getBBox]
  set n [expr {([$rb xMax] - [$rb xMin]) / $site}]
  for { set k 0 } { $k <= $n } { incr k } {
    foreach nx [lsort -unique [list [expr {$x - $k * $site}] [expr {$x + $k * $site}]]] {
      set gx0 [expr {$nx - $tw}]
      set gx1 [expr {$nx + $w + $tw}]
      if { $gx0 < [$rb xMin] || $gx1 > [$rb xMax] } { continue }
      set ok 1
      foreach o $obstacles {
        lassign $o ox0 ox1 kind
        if { $gx0 < $ox1 && $ox0 < $gx1 } { set ok 0; break }
        set d [expr {$ox0 >= $gx1 ? $ox0 - $gx1 : $gx0 - $ox1}]
        if { $kind eq "cell" && $d < $gap } { set ok 0; break }
      }
      if { $ok } { return $nx }
    }
  }
  return ""
}

proc afcml_row_at { block y } {
  foreach r [$block getRows] { if { [[$r getBBox] yMin] == $y } { return $r } }
  return "NULL"
}

set tapless {}
foreach inst [$block getInsts] {
  if { [lsearch -exact $afcml(tapless) [[$inst getMaster] getName]] >= 0 } { lappend tapless $inst }
}
set site [expr {round($afcml(site_w) * $dbu)}]
set gap [expr {2 * $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) * $site}]
set vdd [$block findNet VDD]
set vss [$block findNet VSS]
foreach net [list $vdd $vss] { $net setDoNotTouch 0 }
set n 0
set moved 0
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $tapless] {
  set m [$inst getMaster]
  set w [$m getWidth]
  if { $w > $run_max } {
    utl::error FLW 911 "afcml taps.tcl: [$m getName] is [expr {$w / double($dbu)}] um wide, past the run of $afcml(tap_run_max) um two taps keep within the latch-up reach"
  }
  set b [$inst getBBox]
  set y0 [$b yMin]
  set row [afcml_row_at $block $y0]
  set x [afcml_group_x [$b xMin] $w $tw $site $gap $row [afcml_obstacles $block $y0 [$b yMax] $inst]]
  if { $row == "NULL" || $x eq "" } {
    utl::error FLW 912 "afcml taps.tcl: no room in its row for [$inst getName] between two taps"
  }
  if { $x != [$b xMin] } {
    $inst setLocation $x $y0
    incr moved
  }
  foreach side {l r} tx [list [expr {$x - $tw}] [expr {$x + $w}]] {
    set t [odb::dbInst_create $block $tap "[$inst getName]_tap_$side"]
    $t setOrient [$row getOrient]
    $t setLocation $tx $y0
    $t setPlacementStatus FIRM
    # supply pins as the global connections of flow/pdn.tcl made them: special, not routed
    foreach it [$t getITerms] {
      set name [[$it getMTerm] getName]
      if { $name eq "VDD" } { $it connect $vdd } elseif { $name eq "VSS" } { $it connect $vss } else { continue }
      $it setSpecial
    }
    $t setDoNotTouch 1
    incr n
  }
  $inst setPlacementStatus FIRM
}
foreach net [list $vdd $vss] { $net setDoNotTouch 1 }
puts "afcml taps.tcl: $n taps for [llength $tapless] tapless cells, $moved moved clear of an obstacle (run <= $afcml(tap_run_max) um)"
# the groups' padding from now on (outside only); the movable cells make room for the groups
source [file join [file dirname [info script]] pads.tcl]
if { $n } { detailed_placement }
utl::info FLW 913 "Placement violations after the taps [check_placement -verbose]."
