# Read the abstracts and the netlist

read_lef $tech_lef
read_lef $lef_folder/gecas16.lef
foreach lef [lsort [glob -nocomplain $lef_folder/gecas16__*.lef]] {
    read_lef $lef
}
read_liberty $liberty
if {![file exists $netlist]} {
    error "missing netlist $netlist"
}
read_verilog $netlist
link_design row4

puts "row4: [llength [[ord::get_db_block] getInsts]] instances in $netlist"
