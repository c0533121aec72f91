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

# command line
test island-cli-clean {one clean cell} {
    cli [case clean]
} {0 {clean ok: 1 island}}

test island-cli-mixed {a failing and an unreadable cell after a clean one} {
    lassign [cli [case clean] [case bottom_past] [case no_bbox]] status output
    list $status [lmap line [split $output \n] {lindex $line 1}]
} {1 {ok: fail: error:}}

test island-cli-usage {no arguments} {
    lindex [cli] 0
} 1

# every drawn cell of the library, failing while mag/ holds none
test island-drawn-cells {every mag/*.mag keeps its islands inside the template bounds} {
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
