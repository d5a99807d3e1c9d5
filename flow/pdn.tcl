# PDN of afcml_block. Supplies VDD / VSS on the cells' Metal1 rails (followpins); the bias
# nets VBN, VBP, VREF are special POWER nets laid as Metal3 stripes on the cells' own
# Metal3 tracks, row by row (N and FS rows put a track at mirrored heights). All of them
# join on Metal4 stripes in the two power channels (flow/place.tcl), never over a cell.
# VBP / VBN stripes run over the block rows only: the top row's bias cell drives VBP_I /
# VBN_I on its tracks at the same heights (routed to the sleep driver as ordinary nets).
# SLEEP is an ordinary signal: the logic cells' SLEEP track is a pass-through, not a pin.
# The cells' LEF says which bias pins are on these nets: USE POWER (the logic and sequential
# cells' VBN / VBP / VREF, the bias cell's VREF, the sleep driver's VBP / VBN outputs); the bias
# cell's VBP / VBN and the driver's VBP_I / VBN_I are USE SIGNAL (cell.yaml use bias_signal).
source $::env(AFCML_PARAMS)
set block [ord::get_db_block]
set bias_nets {VBN VBP VREF}

foreach name $bias_nets {
  set net [$block findNet $name]
  $net setSpecial
  $net setSigType POWER
}
# dont_touch (flow/dont_touch.tcl) also stops global connections: lift it while connecting
set insts [$block getInsts]
set nets [$block getNets]
foreach o [concat $insts $nets] { $o setDoNotTouch 0 }
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
foreach name $bias_nets {
  # the bias cell's VBP / VBN are VBP_I / VBN_I (netlist); only u_* cells are on the block's
  add_global_connection -net $name -inst_pattern {^u_} -pin_pattern "^${name}\$"
}
add_global_connection -net VREF -inst_pattern {^bias0$} -pin_pattern {^VREF$}
global_connect
foreach o [concat $insts $nets] { $o setDoNotTouch 1 }
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power $bias_nets

define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer Metal1 -width $afcml(rail_w) -followpins

set h $afcml(row_h)
set w $afcml(track_w)
set nrows [llength [$block getRows]]
# straps per row parity: N rows are 0, 2, 4, ...; FS rows 1, 3, ...
proc straps { rows parity } { expr {($rows - $parity + 1) / 2} }
foreach name $bias_nets {
  set rows [expr {$name eq "VREF" ? $nrows : $nrows - 1}]
  # -offset is the stripe centre, from the core's lower edge
  set yn $afcml(track,$name)
  set yf [expr {$h + $h - $afcml(track,$name)}]
  add_pdn_stripe -grid grid -layer Metal3 -nets $name -width $w -pitch [expr {2 * $h}] \
    -offset $yn -number_of_straps [straps $rows 0]
  add_pdn_stripe -grid grid -layer Metal3 -nets $name -width $w -pitch [expr {2 * $h}] \
    -offset $yf -number_of_straps [straps $rows 1]
}

# Metal4 in the channels: one set of stripes per channel
set core [$block getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core_w [expr {([$core xMax] - [$core xMin]) / double($dbu)}]
set chan [expr {$::env(AFCML_CHANNEL_SITES) * $afcml(site_w)}]
set sw $::env(AFCML_M4_WIDTH)
set sp $::env(AFCML_M4_SPACING)
add_pdn_stripe -grid grid -layer Metal4 -nets [concat VDD VSS $bias_nets] -width $sw -spacing $sp \
  -offset $sp -pitch [expr {$core_w - $chan}]

add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
