# Tracks on the cells' own grid (0.48 um across, 0.42 um up), counted from the first row, in place
# of the platform's, which miss the pins.
set origin [[lindex [[ord::get_db_block] getRows] 0] getOrigin]
set x_offset [expr {fmod([ord::dbu_to_microns [lindex $origin 0]], 0.48)}]
set y_offset [expr {fmod([ord::dbu_to_microns [lindex $origin 1]], 0.42)}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
