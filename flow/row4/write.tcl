# Database and DEF

# Count the instances of each cell
set counts {}
foreach inst [[ord::get_db_block] getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
foreach master [lsort [dict keys $counts]] {
    puts [format "row4: %-20s %4d" $master [dict get $counts $master]]
}
puts [format "row4: %-20s %4d" total [llength [[ord::get_db_block] getInsts]]]

write_db $out/row4.odb
write_def $out/row4.def
puts "row4: wrote $out/row4.odb and $out/row4.def"
