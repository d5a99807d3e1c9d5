# Routing tracks on the afcml template: horizontal tracks on the cells' 0.42 um grid (half a
# pitch above the row edge), vertical ones on the 0.48 um site grid, in phase with the core
# origin and covering the die.
# The signal router uses Metal2..Metal5 (platform MIN/MAX_ROUTING_LAYER).
source $::env(AFCML_PARAMS)
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
# first track nearest the die edge, in phase with the core origin
set sw [expr {round($afcml(site_w) * $dbu)}]
set tp [expr {round($afcml(track_pitch) * $dbu)}]
set x0 [expr {([$core xMin] % $sw) / double($dbu)}]
set y0 [expr {(([$core yMin] + round($afcml(track_offset) * $dbu)) % $tp) / double($dbu)}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x0 -x_pitch $afcml(site_w) -y_offset $y0 -y_pitch $afcml(track_pitch)
}
