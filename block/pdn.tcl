set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# kit rails on Metal1, two straps each on TopMetal1 above the routing layers
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {1.8} -pitch {13.44} -offset {3.36} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
