# Place and route of row4

set flow [file dirname [file normalize [info script]]]
foreach name {ROW4_NETLIST ROW4_LEF ROW4_LIBERTY ROW4_OUT ROW4_UTILISATION PDK_ROOT PDK} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "row4: environment variable $name is not set"
        exit 1
    }
}
set netlist $::env(ROW4_NETLIST)
set lef_folder $::env(ROW4_LEF)
set liberty $::env(ROW4_LIBERTY)
set out $::env(ROW4_OUT)
set utilisation $::env(ROW4_UTILISATION)
set tech_lef $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
file mkdir $out
set_thread_count 2

# Run each step in order
# A step that raises a Tcl error, which is how OpenROAD reports its own errors, stops the run
# with that step's name, so make sees a non-zero exit.
set steps {read floorplan tapcell pins pdn global_place detail_place global_route detail_route fill write}
foreach step $steps {
    puts "row4: step $step"
    if {[catch {source $flow/$step.tcl} message]} {
        puts stderr "row4: step $step failed: $message"
        exit 1
    }
}
puts "row4: done"
