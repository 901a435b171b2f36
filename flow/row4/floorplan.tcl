# Floorplan and routing tracks

# Make rows of gecas16 sites
# The margin leaves room for the rails, which reach 0.48 um past the outer rows, and for the pins.
# It is one row high and 12 sites wide, so the core's corner lies on the site grid.
initialize_floorplan -site gecas16 -utilization $utilisation -aspect_ratio 1 -core_space {5.44 5.44 5.52 5.52}

# Make the tracks
# The technology LEF's pitches and offsets, with li1 and met2 on the site centres.
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
set_routing_layers -signal met1-met5

# Report the floorplan
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set um2 [expr {double($dbu) * $dbu}]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $um2}]
}
set core_area [expr {double([$core dx]) * [$core dy] / $um2}]
puts [format "row4: die %.3f by %.3f um, core %.3f by %.3f um in %d rows, cells %.1f of %.1f um2" \
    [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}] \
    [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}] \
    [llength [$block getRows]] $cell_area $core_area]

# Stop where the rows cannot hold the cells
# The placer would stop later on the same fault, with a message that names no floorplan.
if {$cell_area > $core_area} {
    error [format "the core of %.1f um2 cannot hold the cells' %.1f um2 at utilisation %s" \
        $core_area $cell_area $utilisation]
}
