source [file join [file dirname [info script]] .. .. spec template.tcl]

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# port numbers follow the cell's .subckt line, given as ::ports
proc pin {name layer use x1 y1 x2 y2} {
    set index [lsearch -exact $::ports $name]
    if {$index < 0} {
        error "pin $name is not in the port list $::ports"
    }
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {$index + 1}]
    port use $use
    port class inout
}

proc cell_frame {width} {
    set half [expr {$::template::rail_width / 2.0}]
    set height $::template::site_height
    set tap $::template::ptap_activ_half

    # rails
    foreach y $::template::vss_rail_y {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        pin VSS metal1 ground 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
    set y $::template::vdd_rail_y
    rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    pin VDD metal1 power 0 [expr {$y - $half}] $width [expr {$y + $half}]

    # ptap under each vss rail, contacts on the kit's 0.48 pitch
    foreach y $::template::vss_rail_y {
        rect psd 0 [expr {$y - $tap}] $width [expr {$y + $tap}]
        for {set x 0.16} {$x + 0.16 <= $width} {set x [expr {$x + 0.48}]} {
            rect psc $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}]
        }
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }

    # pSD at the sides as the kit's, written as mask hints
    set over $::template::psd_overhang
    set hints {}
    foreach band $::template::psd_bands {
        lappend hints [expr {-$over}] [lindex $band 0] [expr {$width + $over}] [lindex $band 1]
    }
    property MASKHINTS_PSD {*}$hints

    # boundary and abstract
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass CORE
    property LEFsite $::template::site_name
    property LEFsymmetry $::template::site_symmetry
}

# upper-supply island with its ntap and the Metal2 pin, centred on a Metal2 track
proc island {name x1 x2} {
    lassign $::template::island_band y1 y2
    set enclosure $::template::island_ntap_enclosure
    rect nwell $x1 $y1 $x2 $y2

    set pitch $::template::upper_pin_pitch
    set xc [expr {$pitch * round(($x1 + $x2) / 2.0 / $pitch)}]
    set tap_top [expr {$y2 - $enclosure - 0.12}]
    set tap_bottom [expr {$tap_top - 0.30}]
    rect nsd [expr {$x1 + $enclosure}] $tap_bottom [expr {$x2 - $enclosure}] $tap_top
    set cy [expr {($tap_bottom + $tap_top) / 2.0}]
    set tap_centre [expr {($x1 + $x2) / 2.0}]
    foreach dx {-0.20 0.20} {
        set cx [expr {$tap_centre + $dx}]
        rect nsc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
    }
    rect metal1 [expr {$tap_centre - 0.33}] [expr {$cy - 0.13}] [expr {$tap_centre + 0.33}] [expr {$cy + 0.13}]
    rect via1 [expr {$xc - 0.10}] [expr {$cy - 0.10}] [expr {$xc + 0.10}] [expr {$cy + 0.10}]

    set clear $::template::upper_pin_rail_clearance
    set w [expr {$::template::upper_pin_width / 2.0}]
    set bottom [expr {$::template::vdd_rail_y + $clear}]
    set top [expr {[lindex $::template::vss_rail_y 1] - $clear}]
    rect metal2 [expr {$xc - $w}] $bottom [expr {$xc + $w}] $top
    pin $name metal2 power [expr {$xc - $w}] $bottom [expr {$xc + $w}] $top
}
