# Power grid of a small design: Metal1 rails under the rows, a Metal5/Metal4 ring round the
# core and Metal4 straps tying the rails to it.  The platform's own grid needs
# TopMetal straps 75.6 um apart, wider than such a whole design.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name block -voltage_domains CORE -pins {Metal4 Metal5}
add_pdn_ring -grid block -layers {Metal5 Metal4} -widths 1.6 -spacings 1.0 -core_offsets 1.0
# HAP_PDN_RAILS straps: the rails end at the core and reach the ring through
# the straps only.  Extended to the ring, pdngen's via stacks there came
# 0.175 um apart on Metal3 (M3.b) in wrapper C's 68 um die; the block (the
# default, `ring`) is clean with them.
set ext [expr {[info exists ::env(HAP_PDN_RAILS)] && $::env(HAP_PDN_RAILS) eq "straps" ? {} : {-extend_to_core_ring}}]
add_pdn_stripe -grid block -layer Metal1 -width 0.44 -followpins {*}$ext
add_pdn_stripe -grid block -layer Metal4 -width 1.6 -pitch 15.0 -offset 5.0 -extend_to_core_ring
add_pdn_connect -grid block -layers {Metal1 Metal4}
add_pdn_connect -grid block -layers {Metal4 Metal5}
