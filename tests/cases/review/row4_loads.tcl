# Row4 nets against their drivers' max_capacitance
#
# openroad -no_init -exit tests/cases/review/row4_loads.tcl, from the
# project's root after make row4. The wire load is OpenROAD's estimate from
# global routing with the sky130hd platform's layer RC.

read_db build/row4/row4.odb
read_liberty lib/gecas16__tt_027C_1v80.lib
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
estimate_parasitics -global_routing

# Report every net past its limit
report_check_types -max_capacitance -violators -digits 4
