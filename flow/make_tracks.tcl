# Routing tracks on the cells' pin grid

# The platform's own tracks miss the cells' grid, which slows routing. The cells' pins lie on
# 0.48 um in x and 0.42 um in y from each row's origin, so every layer up to Metal5 takes that
# grid, counted from the core's corner.
set block [ord::get_db_block]
set core [$block getCoreArea]
set die [$block getDieArea]
set microns [$block getDbUnitsPerMicron]
set x_pitch [expr {round(0.48 * $microns)}]
set y_pitch [expr {round(0.42 * $microns)}]
set x_offset [expr {double(([$core xMin] - [$die xMin]) % $x_pitch) / $microns}]
set y_offset [expr {double(([$core yMin] - [$die yMin]) % $y_pitch) / $microns}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
