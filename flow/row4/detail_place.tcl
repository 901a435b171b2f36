# Detailed placement

detailed_placement
optimize_mirroring
set violations [check_placement -verbose]
if {$violations > 0} {
    error "$violations placement violations"
}
