# Power grid

# Tie every supply and body pin, taps included, to one net each
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

# Join the rails into one grid
# The followpin width equals the cells' own rails, 0.96 um centred on each row edge. Met4 straps
# join every row's VPWR and VGND, and carry the block's supply pins.
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.96 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 27.6 -offset 6.9
add_pdn_connect -grid core -layers {met1 met4}
pdngen
