# Fillers

filler_placement {gecas16__fill_8 gecas16__fill_4 gecas16__fill_2 gecas16__fill_1}
set violations [check_placement -verbose]
if {$violations > 0} {
    error "$violations placement violations after filling"
}
