# GLOBAL CONNECTIONS
# The decoder's own vdd and vss ports carry the supply, so the cells' rails join those nets and
# the ring's pins take their names.
add_global_connection -net {vdd} -pin_pattern {^VDD$} -power
add_global_connection -net {vss} -pin_pattern {^VSS$} -ground
global_connect

# VOLTAGE DOMAIN
set_voltage_domain -name {CORE} -power {vdd} -ground {vss}

# STANDARD CELL GRID
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring

# The core is only 40 um wide, so the straps are closer than on a large block.
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {20.0} -offset {8.0} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {20.0} -offset {8.0} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
