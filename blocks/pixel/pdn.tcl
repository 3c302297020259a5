# Power grid of the pixel. pre_pdn.tcl has taken the double-height rows away,
# so the Metal1 followpins lie on the CoreSite rows only: VSS at even and VDD
# at odd multiples of 3.78 um from the core's origin. They end on a ring of
# Metal4 and Metal5 in the core margin, which carries the block's supply pins.
# No via stack stands over a row, because the double-height cells wire in
# Metal2 right beside their middle rail.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}
add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {1.0} -spacings {0.6} -core_offsets {0.6}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
