# generated part: written by scripts/read_template.tcl from the kit's
# sg13g2_stdcell LEF and GDS, its technology LEF and the platform's
# make_tracks.tcl; regenerate rather than edit, with
#   PDK=ihp-sg13g2 magic -dnull -noconsole
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#     scripts/read_template.tcl
namespace eval ::harc::rules {
    variable row_height 3.78
    variable site_name CoreSite
    variable site_width 0.48
    variable rail_layer Metal1
    variable rail_width 0.44
    variable m1_pitch 0.42
    variable m2_pitch 0.48
    variable m1_track_pitch 0.48
    variable m2_track_pitch 0.42
    variable nwell_y {1.75 4.17}
    variable nwell_overhang 0.24
    variable psd_y {1.76 3.60}
    variable psd_overhang 0.07
    variable subtie_activ_y {-0.15 0.15}
    variable subtie_psd_y {-0.18 0.18}
    variable welltie_activ_y {3.63 3.93}
    variable tie_contact_size 0.16
    variable tie_contact_pitch 0.48
    variable tie_contact_offset 0.24
}
# end of generated part

# hardening rules, limits of the specification
# storage_node_spacing is the least Activ edge-to-edge distance between any
# drain of the storage node and any drain of its complement, of either
# diffusion type, because a strike on the n+ of one and the p+ of the other
# pushes the keeper towards the wrong state
namespace eval ::harc::rules {
    variable storage_node_spacing_min 1.0
    variable guard_ring_width_min 0.30
    variable guard_ring_spacing_max 0.60
}
