namespace eval template {
    # site
    variable site_name DoubleHeightSite
    variable site_width 0.48
    variable site_height 7.56
    variable site_symmetry Y

    # rails, Metal1, full width
    variable rail_width 0.44
    variable vss_rail_y {0.0 7.56}
    variable vdd_rail_y 3.78

    # kit ties and implants, as in the lower row of a kit cell and mirrored above
    variable ptap_activ_half 0.15
    variable ntap_activ_half 0.15
    variable psd_tie_half 0.18
    variable psd_bands {{1.76 3.60} {3.96 5.80}}
    variable psd_overhang 0.07

    # farthest reach of any kit cell NWell, both rows
    variable kit_nwell_y {1.595 5.965}
    variable kit_nwell_overhang 0.30

    # upper-supply island (NW.b1 from the kit neighbour's NWell and from the cell's own)
    variable nwell_space_b1 1.80
    variable island_side_margin 2.10
    variable island_band {0.90 6.66}
    variable island_ntap_enclosure 0.24

    # thick oxide, half of TGO.e from a side and TGO.b from tie Activ
    variable tgo_side_inset 0.43
    variable tgo_tie_space 0.27
    variable hv_activ_side 0.70

    # NWell rules of thick-oxide Activ (NW.d1 space to N+, NW.c1 enclosure of P+)
    variable nwell_space_d1 0.62
    variable nwell_enclosure_c1 0.62

    # thick N+ Activ keeps NW.d1 from the kit neighbour's NWell over its whole reach
    variable hv_nactiv_side 0.92
    variable hv_nactiv_y {0.975 6.585}

    # upper-supply pin on Metal2, vertical, clear of the grid's via-stack pads on the rail lines
    variable upper_pin_width 0.30
    variable upper_pin_pitch 0.42
    variable upper_pin_rail_clearance 0.80

    # band in the lower row pair that each pin piece spans, for the block's Metal3 straps
    variable upper_pin_band {0.80 2.98}

    # signal pins on Metal1, under two Metal2 tracks
    variable metal2_pitch 0.42
    variable signal_pin_tracks 2

    # thin-oxide limit of the stress bench
    variable stress_limit 1.32
    variable stress_margin_typ 0.05
}
