source $::env(PLATFORM_DIR)/global_connect.tcl

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# met1 rails on the row edges, 0.48 um wide as in the cells, met4 straps every 30 sites from 5 sites
# in, and met5 straps every 4 rows from half a row in
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {13.800} -offset {2.300}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {9.520} -offset {1.190}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
