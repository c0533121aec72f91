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
test island-pin-upper-at {pin 0.80 um from the VDD and top VSS lines} {
    outcome clean
} {1 0 {}}

test island-pin-lower-at {pin 0.80 um from the bottom VSS and VDD lines} {
    outcome pin_low_at
} {1 0 {}}

test island-pin-lower-bottom-past {pin bottom 0.79 um above the bottom VSS line} {
    outcome pin_low_bottom_past
} {1 1 {VDDH pin 1 (3.210 0.790 3.510 2.980) 0.790 from the rail line y = 0.000, under 0.800}}

test island-pin-lower-top-past {pin top 0.79 um below the VDD line} {
    outcome pin_low_top_past
} {1 1 {VDDH pin 1 (3.210 0.800 3.510 2.990) 0.790 from the rail line y = 3.780, under 0.800}}

test island-pin-upper-bottom-past {pin bottom 0.79 um above the VDD line} {
    outcome pin_high_bottom_past
} {1 1 {VDDH pin 1 (3.210 4.570 3.510 6.760) 0.790 from the rail line y = 3.780, under 0.800}}

test island-pin-upper-top-past {pin top 0.79 um below the top VSS line} {
    outcome pin_high_top_past
} {1 1 {VDDH pin 1 (3.210 4.580 3.510 6.770) 0.790 from the rail line y = 7.560, under 0.800}}

test island-pin-full-height {one piece over both row pairs} {
    outcome pin_full_height
} {1 1 {VDDH pin 1 (3.210 0.800 3.510 6.760) crosses the rail line y = 3.780}}

test island-pin-track-right {centre 0.01 um right of a track} {
    outcome pin_track_right
} {1 1 {VDDH pin 1 (3.220 4.580 3.520 6.760) centred at x = 3.370, off the Metal2 track at 3.360}}

test island-pin-track-left {centre 0.01 um left of a track} {
    outcome pin_track_left
} {1 1 {VDDH pin 1 (3.200 4.580 3.500 6.760) centred at x = 3.350, off the Metal2 track at 3.360}}

test island-pin-narrow {magscale 1 2, pin 0.29 um wide} {
    outcome pin_narrow
} {1 1 {VDDH pin 1 (3.215 4.580 3.505 6.760) 0.290 wide, not 0.300}}

test island-pin-wide {magscale 1 2, pin 0.31 um wide} {
    outcome pin_wide
} {1 1 {VDDH pin 1 (3.205 4.580 3.515 6.760) 0.310 wide, not 0.300}}

test island-pin-horizontal {pin 0.30 um wide and 0.20 um tall} {
    outcome pin_horizontal
} {1 1 {VDDH pin 1 (3.210 5.000 3.510 5.200) 0.300 wide and 0.200 tall, not vertical}}

test island-pin-square {pin 0.30 um wide and tall} {
    outcome pin_square
} {1 1 {VDDH pin 1 (3.210 5.000 3.510 5.300) 0.300 wide and 0.300 tall, not vertical}}

test island-pin-metal1 {pin label on metal1} {
    outcome pin_metal1
} {1 1 {VDDH pin 1 (3.210 4.580 3.510 6.760) on metal1, not metal2}}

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

test island-pin-vddio-past {VDDIO pin bottom 0.79 um above the VDD line} {
    outcome pin_vddio_past
} {1 1 {VDDIO pin 1 (3.210 4.570 3.510 6.760) 0.790 from the rail line y = 3.780, under 0.800}}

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
} -returnCodes error -match glob -result {*pin_garbled.mag:14: garbled rlabel: rlabel metal2 321 458 351 0 VDDH}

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
test island-drawn-cells {every mag/*.mag keeps its islands and upper-supply pins inside the template bounds} {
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
