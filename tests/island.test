package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl island.tcl]
set cases [file join $root tests cases island]

proc case {name} {
    return [file join $::cases $name.mag]
}

# islands, then the number of violations and the first of them
proc outcome {name} {
    set result [island::check [case $name]]
    set violations [dict get $result violations]
    return [list [dict get $result islands] [llength $violations] [lindex $violations 0]]
}

proc cli {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tcl island.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# clean cells
test island-clean {one island inside every bound} {
    outcome clean
} {1 0 {}}

test island-none {VDD NWell only} {
    outcome no_island
} {0 0 {}}

# island band
test island-bottom-past {bottom at 0.89 um} {
    outcome bottom_past
} {1 1 {island 1 (2.800 0.890 4.400 6.000) bottom 0.890 below the island band 0.900}}

test island-bottom-at {bottom at 0.90 um} {
    outcome bottom_at
} {1 0 {}}

test island-top-past {top at 6.67 um} {
    outcome top_past
} {1 1 {island 1 (2.800 1.500 4.400 6.670) top 6.670 above the island band 6.660}}

test island-top-at {top at 6.66 um} {
    outcome top_at
} {1 0 {}}

# sides
test island-left-past {2.09 um from the left side} {
    outcome left_past
} {1 1 {island 1 (2.090 1.500 3.690 6.000) 2.090 from the left side, under 2.100}}

test island-left-at {2.10 um from the left side} {
    outcome left_at
} {1 0 {}}

test island-right-past {2.09 um from the right side} {
    outcome right_past
} {1 1 {island 1 (3.030 1.500 4.630 6.000) 2.090 from the right side, under 2.100}}

test island-right-at {2.10 um from the right side} {
    outcome right_at
} {1 0 {}}

# own VDD NWell
test island-vdd-past {1.79 um from the VDD NWell} {
    outcome vdd_past
} {1 1 {island 1 (2.590 1.500 4.190 6.000) 1.790 from the VDD NWell, under 1.800}}

test island-vdd-at {1.80 um from the VDD NWell} {
    outcome vdd_at
} {1 0 {}}

test island-vdd-corner-past {1.27 um apart in x and in y, 1.796 um across the corner} {
    outcome vdd_corner_past
} {1 1 {island 1 (2.170 5.270 3.770 6.500) 1.796 from the VDD NWell, under 1.800}}

test island-vdd-corner-clear {1.28 um apart in x and in y} {
    outcome vdd_corner_clear
} {1 0 {}}

test island-vdd-near-first {nearer of two VDD NWells listed first} {
    outcome vdd_near_first
} {1 1 {island 1 (2.590 1.500 4.190 6.000) 1.790 from the VDD NWell, under 1.800}}

test island-vdd-near-last {nearer of two VDD NWells listed last} {
    outcome vdd_near_last
} {1 1 {island 1 (2.590 1.500 4.190 6.000) 1.790 from the VDD NWell, under 1.800}}

# VDD NWell tied to the rail through Metal1
test island-rail-tie {VDD NWell at the left side, its tie joined to the rail by a strap} {
    outcome rail_tie
} {1 0 {}}

test island-rail-tie-space-past {island 1.79 um from a VDD NWell tied through Metal1} {
    outcome rail_tie_space_past
} {1 1 {island 1 (2.590 1.500 4.190 6.000) 1.790 from the VDD NWell, under 1.800}}

test island-rail-tie-short {strap 0.01 um short of the rail} {
    outcome rail_tie_short
} {2 1 {island 1 (0.000 4.800 0.800 6.600) 0.000 from the left side, under 2.100}}

test island-rail-tie-two-first {strap of two rects, the one on the rail listed first} {
    outcome rail_tie_two_first
} {1 0 {}}

test island-rail-tie-two-last {strap of two rects, the one on the rail listed last} {
    outcome rail_tie_two_last
} {1 0 {}}

test island-rail-tie-no-contact {strap on tie Activ without a contact} {
    outcome rail_tie_no_contact
} {2 1 {island 1 (0.000 4.800 0.800 6.600) 0.000 from the left side, under 2.100}}

test island-rail-tie-rail-short {rail 0.01 um short of the left side} {
    outcome rail_tie_rail_short
} {2 1 {island 1 (0.000 4.800 0.800 6.600) 0.000 from the left side, under 2.100}}

test island-rail-tie-rail-parts {rail of Metal1 pieces around a via, out of order} {
    outcome rail_tie_rail_parts
} {1 0 {}}

test island-rail-tie-sub {strap in a mirrored subcell, tie on ntap} {
    outcome rail_tie_sub
} {1 0 {}}

test island-rail-tie-pin {island tie strapped to the pin's via, 0.01 um short of the rail} {
    outcome rail_tie_pin
} {1 0 {}}

# several islands and several rects
test island-two-fail-first {failing island listed first} {
    outcome two_fail_first
} {2 1 {island 1 (2.800 0.890 3.300 6.000) bottom 0.890 below the island band 0.900}}

test island-two-fail-last {failing island listed last} {
    outcome two_fail_last
} {2 1 {island 2 (2.800 0.890 3.300 6.000) bottom 0.890 below the island band 0.900}}

test island-parts-low-first {island of two rects, low one first} {
    outcome parts_low_first
} {1 1 {island 1 (2.800 0.890 4.400 6.000) bottom 0.890 below the island band 0.900}}

test island-parts-low-last {island of two rects, low one last} {
    outcome parts_low_last
} {1 1 {island 1 (2.800 0.890 4.400 6.000) bottom 0.890 below the island band 0.900}}

# scale and subcells
test island-scaled-past {magscale 1 2, bottom at 0.895 um} {
    outcome scaled_past
} {1 1 {island 1 (2.800 0.895 4.400 6.000) bottom 0.895 below the island band 0.900}}

test island-scaled-at {magscale 1 2, bottom at 0.90 um} {
    outcome scaled_at
} {1 0 {}}

test island-sub-past {island in a mirrored subcell, bottom at 0.89 um} {
    outcome sub_past
} {1 1 {island 1 (2.800 0.890 4.400 5.390) bottom 0.890 below the island band 0.900}}

test island-sub-at {island in a mirrored subcell, bottom at 0.90 um} {
    outcome sub_at
} {1 0 {}}

# upper-supply pin
test island-pin-band-at {pin exactly over the band, 0.80 um from the bottom VSS and VDD lines} {
    outcome pin_low_at
} {1 0 {}}

test island-pin-upper {pin in the upper row pair, 0.80 um from the VDD and top VSS lines} {
    outcome pin_upper
} {1 1 {VDDH pin 1 (3.210 4.580 3.510 6.760) does not span the pin band y = 0.800 to 2.980}}

test island-pin-band-bottom-short {pin bottom 0.01 um above the band} {
    outcome pin_band_bottom_short
} {1 1 {VDDH pin 1 (3.210 0.810 3.510 2.980) does not span the pin band y = 0.800 to 2.980}}

test island-pin-band-top-short {pin top 0.01 um below the band} {
    outcome pin_band_top_short
} {1 1 {VDDH pin 1 (3.210 0.800 3.510 2.970) does not span the pin band y = 0.800 to 2.980}}

test island-pin-lower-bottom-past {pin bottom 0.79 um above the bottom VSS line} {
    outcome pin_low_bottom_past
} {1 1 {VDDH pin 1 (3.210 0.790 3.510 2.980) 0.790 from the rail line y = 0.000, under 0.800}}

test island-pin-lower-top-past {pin top 0.79 um below the VDD line} {
    outcome pin_low_top_past
} {1 1 {VDDH pin 1 (3.210 0.800 3.510 2.990) 0.790 from the rail line y = 3.780, under 0.800}}

test island-pin-full-height {one piece over both row pairs} {
    outcome pin_full_height
} {1 1 {VDDH pin 1 (3.210 0.800 3.510 6.760) crosses the rail line y = 3.780}}

test island-pin-track-right {centre 0.01 um right of a track} {
    outcome pin_track_right
} {1 1 {VDDH pin 1 (3.220 0.800 3.520 2.980) centred at x = 3.370, off the Metal2 track at 3.360}}

test island-pin-track-left {centre 0.01 um left of a track} {
    outcome pin_track_left
} {1 1 {VDDH pin 1 (3.200 0.800 3.500 2.980) centred at x = 3.350, off the Metal2 track at 3.360}}

test island-pin-narrow {magscale 1 2, pin 0.29 um wide} {
    outcome pin_narrow
} {1 1 {VDDH pin 1 (3.215 0.800 3.505 2.980) 0.290 wide, not 0.300}}

test island-pin-wide {magscale 1 2, pin 0.31 um wide} {
    outcome pin_wide
} {1 1 {VDDH pin 1 (3.205 0.800 3.515 2.980) 0.310 wide, not 0.300}}

test island-pin-horizontal {pin 0.30 um wide and 0.20 um tall, short of the band too} {
    outcome pin_horizontal
} {1 2 {VDDH pin 1 (3.210 5.000 3.510 5.200) 0.300 wide and 0.200 tall, not vertical}}

test island-pin-square {pin 0.30 um wide and tall, short of the band too} {
    outcome pin_square
} {1 2 {VDDH pin 1 (3.210 5.000 3.510 5.300) 0.300 wide and 0.300 tall, not vertical}}

test island-pin-metal1 {pin label on metal1} {
    outcome pin_metal1
} {1 1 {VDDH pin 1 (3.210 0.800 3.510 2.980) on metal1, not metal2}}

test island-pin-missing {island without a pin} {
    outcome pin_missing
} {1 1 {no VDDH or VDDIO pin for the upper-supply island}}

test island-pin-not-port {VDDH label without a port line} {
    outcome pin_not_port
} {1 1 {no VDDH or VDDIO pin for the upper-supply island}}

test island-pin-in-subcell {VDDH port only inside a subcell} {
    outcome pin_in_subcell
} {1 1 {no VDDH or VDDIO pin for the upper-supply island}}

test island-pin-vddio {VDDIO pin of a thick-oxide cell} {
    outcome pin_vddio
} {1 0 {}}

test island-pin-vddio-upper {VDDIO pin in the upper row pair} {
    outcome pin_vddio_upper
} {1 1 {VDDIO pin 1 (3.210 4.580 3.510 6.760) does not span the pin band y = 0.800 to 2.980}}

test island-pin-flabel {sticky flabel} {
    outcome pin_flabel
} {1 0 {}}

test island-pin-two-bad-first {two pieces, failing one listed first} {
    outcome pin_two_bad_first
} {1 1 {VDDH pin 1 (3.210 0.790 3.510 2.980) 0.790 from the rail line y = 0.000, under 0.800}}

test island-pin-two-bad-last {two pieces, failing one listed last} {
    outcome pin_two_bad_last
} {1 1 {VDDH pin 2 (3.210 0.790 3.510 2.980) 0.790 from the rail line y = 0.000, under 0.800}}

test island-pin-count {both pieces counted} {
    dict get [island::check [case pin_two_bad_last]] pins
} 2

# thick N+ Activ beside the kit neighbour's NWell
test island-hvn-left-at {thick N+ 0.92 um from the left side} {
    outcome hvn_left_at
} {1 0 {}}

test island-hvn-left-past {thick N+ 0.91 um from the left side} {
    outcome hvn_left_past
} {1 1 {hvnmos (0.910 3.000 1.400 4.000) 0.910 from the left side, under 0.920 between y = 0.975 and 6.585}}

test island-hvn-right-at {thick N+ 0.92 um from the right side} {
    outcome hvn_right_at
} {1 0 {}}

test island-hvn-right-past {thick N+ 0.91 um from the right side} {
    outcome hvn_right_past
} {1 1 {hvnmos (5.320 3.000 5.810 4.000) 0.910 from the right side, under 0.920 between y = 0.975 and 6.585}}

test island-hvn-below-at {thick N+ 0.80 um from the side, top at the window's bottom} {
    outcome hvn_below_at
} {1 0 {}}

test island-hvn-below-past {thick N+ 0.80 um from the side, top 0.005 um into the window} {
    outcome hvn_below_past
} {1 1 {hvndiff (0.800 0.300 1.400 0.980) 0.800 from the left side, under 0.920 between y = 0.975 and 6.585}}

test island-hvn-above-at {thick N+ 0.80 um from the side, bottom at the window's top} {
    outcome hvn_above_at
} {1 0 {}}

test island-hvn-above-past {thick N+ 0.80 um from the side, bottom 0.005 um into the window} {
    outcome hvn_above_past
} {1 1 {hvndiff (5.320 6.580 5.920 7.000) 0.800 from the right side, under 0.920 between y = 0.975 and 6.585}}

test island-hvn-near-first {nearer of two thick N+ rects listed first} {
    outcome hvn_near_first
} {1 1 {hvnmos (0.910 4.000 1.400 5.000) 0.910 from the left side, under 0.920 between y = 0.975 and 6.585}}

test island-hvn-near-last {nearer of two thick N+ rects listed last} {
    outcome hvn_near_last
} {1 1 {hvnmos (0.910 4.000 1.400 5.000) 0.910 from the left side, under 0.920 between y = 0.975 and 6.585}}

test island-hvn-types {every thick N+ type, one of them by its alias} {
    lmap violation [dict get [island::check [case hvn_types]] violations] {lindex $violation 0}
} {hvndiff hvndiffc hvnmosesd hvndiffres hvnfet}

test island-hvn-both {thick N+ 0.69 um from the side breaks both bounds} {
    dict get [island::check [case hvn_inside_side_past]] violations
} {{hvnmos (0.690 3.000 1.400 4.000) 0.690 from the left side, under 0.700} {hvnmos (0.690 3.000 1.400 4.000) 0.690 from the left side, under 0.920 between y = 0.975 and 6.585}}

test island-hvn-sub-past {thick N+ in a mirrored subcell, 0.91 um from the right side} {
    outcome hvn_sub_past
} {1 1 {hvnmos (5.330 3.000 5.810 4.000) 0.910 from the right side, under 0.920 between y = 0.975 and 6.585}}

# every thick Activ from a side
test island-hv-side-left-at {thick tie 0.70 um from the left side} {
    outcome hv_side_left_at
} {1 0 {}}

test island-hv-side-left-past {thick tie 0.69 um from the left side} {
    outcome hv_side_left_past
} {1 1 {hvpsubdiff (0.690 0.300 1.200 0.600) 0.690 from the left side, under 0.700}}

test island-hv-side-right-at {thick tie 0.70 um from the right side} {
    outcome hv_side_right_at
} {1 0 {}}

test island-hv-side-right-past {thick tie 0.69 um from the right side} {
    outcome hv_side_right_past
} {1 1 {hvpsubdiff (5.530 0.300 6.030 0.600) 0.690 from the right side, under 0.700}}

test island-hv-side-near-first {nearer of two thick ties listed first} {
    outcome hv_side_near_first
} {1 1 {hvpsubdiff (0.690 6.900 1.200 7.200) 0.690 from the left side, under 0.700}}

test island-hv-side-near-last {nearer of two thick ties listed last} {
    outcome hv_side_near_last
} {1 1 {hvpsubdiff (0.690 6.900 1.200 7.200) 0.690 from the left side, under 0.700}}

test island-hv-side-n-outside {thick N+ below the window keeps 0.70 um only} {
    outcome hv_side_n_outside
} {1 1 {hvndiff (0.690 0.300 1.200 0.900) 0.690 from the left side, under 0.700}}

test island-hv-side-ties {every thick tie type} {
    lmap violation [dict get [island::check [case hv_side_ties]] violations] {lindex $violation 0}
} {hvnsubdiff hvnsubdiffcont hvntapdiff hvntapdiffcont hvpsubdiff hvpsubdiffcont hvptapdiff hvptapdiffcont}

test island-hv-side-p-at {thick P+ in the VDD NWell 0.70 um from the side} {
    outcome hv_side_p_at
} {1 0 {}}

test island-hv-side-p-past {thick P+ in the VDD NWell 0.69 um from the side} {
    outcome hv_side_p_past
} {1 1 {hvpmos (0.690 2.500 1.300 3.000) 0.690 from the left side, under 0.700}}

# thick P+ Activ in its NWell
test island-hvp-at {thick P+ enclosed 0.62 um} {
    outcome hvp_at
} {1 0 {}}

test island-hvp-left-past {thick P+ enclosed 0.61 um on the left} {
    outcome hvp_left_past
} {1 1 {hvpmos (3.410 2.120 3.780 5.380) enclosed 0.610 by NWell, under 0.620}}

test island-hvp-top-past {thick P+ enclosed 0.61 um at the top} {
    outcome hvp_top_past
} {1 1 {hvpmos (3.420 2.120 3.780 5.390) enclosed 0.610 by NWell, under 0.620}}

test island-hvp-union-at {island of two rects enclosing 0.62 um only together} {
    outcome hvp_union_at
} {1 0 {}}

test island-hvp-union-past {island of two rects enclosing 0.61 um on the right} {
    outcome hvp_union_past
} {1 1 {hvpmos (3.420 2.120 3.790 5.380) enclosed 0.610 by NWell, under 0.620}}

test island-hvp-worst-left {0.61 um on the left and 0.615 um on the right} {
    outcome hvp_worst_left
} {1 1 {hvpmos (3.410 2.120 3.780 5.380) enclosed 0.610 by NWell, under 0.620}}

test island-hvp-worst-right {0.615 um on the left and 0.61 um on the right} {
    outcome hvp_worst_right
} {1 1 {hvpmos (3.415 2.120 3.790 5.380) enclosed 0.610 by NWell, under 0.620}}

test island-hvp-outside {thick P+ outside any NWell} {
    outcome hvp_outside
} {1 1 {hvpmos (5.000 3.000 5.400 3.500) not inside NWell}}

test island-hvp-partly {thick P+ across the island's edge} {
    outcome hvp_partly
} {1 1 {hvpmos (4.200 3.000 4.600 3.500) not inside NWell}}

test island-hvp-edge {thick P+ up to the island's edge} {
    outcome hvp_edge
} {1 1 {hvpmos (2.800 2.120 3.400 5.380) enclosed 0.000 by NWell, under 0.620}}

test island-hvp-types {every thick P+ type, one of them by its alias} {
    lmap violation [dict get [island::check [case hvp_types]] violations] {lindex $violation 0}
} {hvpdiff hvpdiffc hvpmosesd hvpfet}

# rect components
test island-components-bridge {two rects joined by a third listed after them} {
    island::component_roots {{0 0 10 10} {50 0 60 10} {10 0 50 10}}
} {0 0 0}

test island-components-corner {rects meeting at a corner only} {
    island::component_roots {{0 0 10 10} {10 10 20 20} {20 0 30 10}}
} {0 1 2}

# type lists and rule values against the kit's Magic tech files
proc kit_tech {name} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [island::slurp [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic $name]]
}

# lines of one section, from its name alone on a line to the next 'end'
proc tech_section {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {!$inside} {
            set inside [expr {$line eq $name}]
        } elseif {$line eq "end"} {
            return $lines
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    error "no section $name ending in 'end'"
}

# every name of each tile type, the contacts over each type, and the aliases
proc kit_types {} {
    set text [kit_tech ihp-sg13g2.tech]
    set names [dict create]
    foreach line [tech_section $text types] {
        if {![regexp {^-?\S+\s+(\S+)$} $line -> list]} {
            error "unparsed type line: $line"
        }
        set group [split $list ,]
        foreach name $group {
            dict set names $name $group
        }
    }
    set contacts [dict create]
    foreach line [tech_section $text contact] {
        if {[llength $line] < 2} {
            continue
        }
        set contact [lindex [dict get $names [lindex $line 0]] 0]
        foreach residue [lrange $line 1 end] {
            if {[dict exists $names $residue]} {
                dict lappend contacts [lindex [dict get $names $residue] 0] $contact
            }
        }
    }
    set aliases [dict create]
    foreach line [tech_section $text aliases] {
        if {[llength $line] != 2} {
            error "unparsed alias line: $line"
        }
        dict set aliases {*}$line
    }
    return [dict create names $names contacts $contacts aliases $aliases]
}

# canonical names of a Magic type list, *name adding the contacts over that type
proc expand {kit list} {
    set result {}
    foreach item [split $list ,] {
        set star [string match {\**} $item]
        set item [string trimleft $item *]
        if {[dict exists $kit aliases $item]} {
            lappend result {*}[expand $kit [dict get $kit aliases $item]]
            continue
        }
        if {![dict exists $kit names $item]} {
            error "unknown type $item"
        }
        set type [lindex [dict get $kit names $item] 0]
        lappend result $type
        if {$star && [dict exists $kit contacts $type]} {
            lappend result {*}[dict get $kit contacts $type]
        }
    }
    return [lsort -unique $result]
}

proc canonical {kit types} {
    return [lsort -unique [lmap name $types {lindex [dict get $kit names $name] 0}]]
}

# type list and distance in nm of the rule that the deck's message names
proc deck_rule {kind rule} {
    set text [kit_tech ihp-sg13g2-drc.tech]
    set pattern "\\n\\s*$kind\\s+(\\S+)\\s+allnwell\\s+(\\d+)\\s+\\S+\\s*\\\\\\s*\\n\\s*\"\[^\"\]*\\($rule\\)\""
    if {![regexp $pattern $text -> types distance]} {
        error "no $kind rule ($rule) against allnwell in the kit's DRC deck"
    }
    return [list $types $distance]
}

test island-kit-aliases {each type list holds every name of each of its types} {
    set kit [kit_types]
    set missing {}
    foreach list {tie_types tie_contact_types metal1_types thick_n_types thick_p_types thick_tie_types} {
        set types [set island::$list]
        foreach name $types {
            foreach other [dict get $kit names $name] {
                if {$other ni $types} {
                    lappend missing $list $other
                }
            }
        }
    }
    set missing
} {}

test island-kit-ties {tie types are the kit's thin N taps, tie contacts those over them} {
    set kit [kit_types]
    set ties [expand $kit {*nsd,*ntap}]
    set contacts [lmap type $ties {expr {$type in [expand $kit nsd,ntap] ? [continue] : $type}}]
    list [expr {[canonical $kit $island::tie_types] eq $ties}] \
        [expr {[canonical $kit $island::tie_contact_types] eq $contacts}]
} {1 1}

test island-kit-metal1 {Metal1 types are those that the kit's connect section joins to *m1} {
    set kit [kit_types]
    set joined {}
    foreach line [tech_section [kit_tech ihp-sg13g2.tech] connect] {
        if {[lindex [split [lindex $line 0] ,] 0] eq "*m1"} {
            set joined [lindex $line 0]
        }
    }
    if {$joined eq ""} {
        error "no connect line of *m1 in the kit's tech file"
    }
    list [expr {[canonical $kit $island::metal1_types] eq [expand $kit $joined]}] \
        [lmap type {metal1 via1 nsubdiffcont ntapdiffcont polycont rmetal1 obsm1} {
            expr {$type in $island::metal1_types}}]
} {1 {1 1 1 1 1 0 0}}

test island-kit-thick {all thick types are the kit's alldiffhv} {
    set kit [kit_types]
    set ours [canonical $kit [concat $island::thick_n_types $island::thick_p_types $island::thick_tie_types]]
    expr {$ours eq [expand $kit alldiffhv]}
} 1

test island-kit-thick-n {thick N+ types are the kit's allndiffhv less its ties, and hold the NW.d1 types} {
    set kit [kit_types]
    set ties [expand $kit {*hvnsd,*hvntap}]
    set kit_n [lmap type [expand $kit allndiffhv] {expr {$type in $ties ? [continue] : $type}}]
    set ours [canonical $kit $island::thick_n_types]
    lassign [deck_rule spacing NW.d1] types distance
    list [expr {$ours eq $kit_n}] [lmap type [expand $kit $types] {expr {$type in $ours ? [continue] : $type}}] \
        [expr {$distance == [island::nm $::template::nwell_space_d1]}]
} {1 {} 1}

test island-kit-thick-p {thick P+ types and distance are the NW.c1 rule's} {
    set kit [kit_types]
    lassign [deck_rule surround NW.c1] types distance
    list [expr {[canonical $kit $island::thick_p_types] eq [expand $kit $types]}] \
        [expr {$distance == [island::nm $::template::nwell_enclosure_c1]}]
} {1 1}

test island-kit-expand {aliases, contacts and plain names expanded} {
    set kit [kit_types]
    list [expand $kit {*hvpdif,hvpfet}] [expand $kit allpfets]
} {{hvpdiff hvpdiffc hvpmos} {hvpmos hvpmosesd pmos}}

test island-kit-no-rule {a rule the deck does not hold is an error} -body {
    deck_rule surround NW.x9
} -returnCodes error -result {no surround rule (NW.x9) against allnwell in the kit's DRC deck}

test island-kit-no-section {a section the tech file does not hold is an error} -body {
    tech_section "tech\nfoo\nend\n" types
} -returnCodes error -result {no section types ending in 'end'}

# inputs that cannot be checked
test island-missing {missing file} -body {
    island::check [case no_such_cell]
} -returnCodes error -match glob -result {*no_such_cell.mag: no such file}

test island-no-bbox {no FIXED_BBOX} -body {
    island::check [case no_bbox]
} -returnCodes error -match glob -result {*no_bbox.mag: no FIXED_BBOX property}

test island-garbled-rect {rect with three numbers} -body {
    island::check [case garbled_rect]
} -returnCodes error -match glob -result {*garbled_rect.mag:6: garbled rect: rect 280 150 440}

test island-rail-tie-garbled {metal1 rect with three numbers} -body {
    island::check [case rail_tie_garbled]
} -returnCodes error -match glob -result {*rail_tie_garbled.mag:14: garbled rect: rect 30 400 50}

test island-reversed-rect {rect with its corners swapped} -body {
    island::check [case reversed_rect]
} -returnCodes error -match glob -result {*reversed_rect.mag:6: garbled rect, empty or reversed: *}

test island-unparsed-line {unknown line in a paint section} -body {
    island::check [case unparsed_line]
} -returnCodes error -match glob -result {*unparsed_line.mag:6: unparsed line in a paint section: paint 280 150 440 600}

test island-not-magic {first line is not magic} -body {
    island::check [case not_magic]
} -returnCodes error -match glob -result {*not a Magic layout*}

test island-wrong-height {FIXED_BBOX of a single row} -body {
    island::check [case wrong_height]
} -returnCodes error -match glob -result {*FIXED_BBOX runs from y = 0.000 to 3.780, not 0 to 7.560}

test island-sub-missing {subcell file missing} -body {
    island::check [case sub_missing]
} -returnCodes error -match glob -result {*subcell no_such_subcell not found at *}

test island-pin-garbled {rlabel with three numbers} -body {
    island::check [case pin_garbled]
} -returnCodes error -match glob -result {*pin_garbled.mag:14: garbled rlabel: rlabel metal2 321 80 351 0 VDDH}

test island-pin-port-first {port line ahead of its label} -body {
    island::check [case pin_port_first]
} -returnCodes error -match glob -result {*pin_port_first.mag:14: port line with no label before it}

test island-pin-port-twice {two port lines for one label} -body {
    island::check [case pin_port_twice]
} -returnCodes error -match glob -result {*pin_port_twice.mag:16: second port line for one label}

# command line
test island-cli-clean {one clean cell} {
    cli [case clean]
} {0 {clean ok: 1 island, 1 upper-supply pin piece}}

test island-cli-mixed {a failing and an unreadable cell after a clean one} {
    lassign [cli [case clean] [case bottom_past] [case no_bbox]] status output
    list $status [lmap line [split $output \n] {lindex $line 1}]
} {1 {ok: fail: error:}}

test island-cli-pin-fail {a clean cell and one with a broken pin} {
    lassign [cli [case clean] [case pin_metal1]] status output
    list $status [lmap line [split $output \n] {lindex $line 1}]
} {1 {ok: fail:}}

test island-cli-usage {no arguments} {
    lindex [cli] 0
} 1

# every drawn cell of the library, failing while mag/ holds none
test island-drawn-cells {every mag/*.mag keeps its islands, upper-supply pins and thick-oxide Activ inside the template bounds} {
    set paths [lsort [glob -nocomplain -directory [file join $root mag] *.mag]]
    if {[llength $paths] == 0} {
        return "no mag/*.mag drawn yet"
    }
    set problems {}
    foreach path $paths {
        if {[catch {island::check $path} result]} {
            lappend problems $result
        } elseif {[llength [dict get $result violations]] > 0} {
            lappend problems {*}[dict get $result violations]
        }
    }
    set problems
} {}

cleanupTests
