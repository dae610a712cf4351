# Routing tracks on the row grid

# The Wardix pins are one site wide and centred on a site edge, so the vertical tracks
# start at the row origin rather than at the die's. The rows are a whole number of
# horizontal pitches high, so one offset serves rows of either orientation.
set block [ord::get_db_block]
set origin [[lindex [$block getRows] 0] getOrigin]
set dbu [$block getDbUnitsPerMicron]
set site_pitch [expr {round(0.48 * $dbu)}]
set row_pitch [expr {round(0.42 * $dbu)}]
set x_offset [ord::dbu_to_microns [expr {[lindex $origin 0] % $site_pitch}]]
set y_offset [ord::dbu_to_microns [expr {[lindex $origin 1] % $row_pitch}]]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}

make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
