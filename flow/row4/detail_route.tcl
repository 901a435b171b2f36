# Detailed routing

detailed_route -output_drc $out/drc.rpt -droute_end_iter 64 -or_seed 42 -verbose 1
set violations [drt::detailed_route_num_drvs]
puts "row4: detailed routing left $violations violations"
if {$violations > 0} {
    error "$violations routing violations, see $out/drc.rpt"
}
