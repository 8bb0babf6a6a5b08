# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground

# global_connect skips an instance marked do-not-touch, so the lane's mark
# is lifted while its supply pins are joined.
unset_dont_touch [get_cells u_lane]
global_connect
set_dont_touch [get_cells u_lane]

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Standard cell grid, as the platform draws it, but with TopMetal2 stripes
# on 18.9 um, VDD and VSS half a pitch apart. With the 22.68 um lane height,
# a whole stripe of each net then crosses the lane wherever it is placed.
# The offset keeps every stripe clear of the lane's edges where it is now; a
# stripe across an edge would get no via there.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
    -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
    -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -spacing {7.250} -pitch {18.9} \
    -offset {6.6} -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# TopMetal1 stripes across the lane, landing on its two inner Metal5 straps
# and on the core grid's TopMetal2 stripes. The stripes end at the lane's
# outline, inside which the edge straps are only 0.6 um high, too little for
# a TopVia1, so pdngen warns there (PDN-0110). The lane's rails feed them.
define_pdn_grid -macro -name {lane} -instances {u_lane} -voltage_domains {CORE} \
    -starts_with POWER
add_pdn_stripe -grid {lane} -layer {TopMetal1} -width {2.200} -spacing {2.360} \
    -pitch {22.2} -offset {5.0}
add_pdn_connect -grid {lane} -layers {Metal5 TopMetal1}
add_pdn_connect -grid {lane} -layers {TopMetal1 TopMetal2}
