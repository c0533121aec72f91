package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spec template.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_fixture {path} {
    set lines [split [read_text $path] \n]
    if {![string match "# written by spec/measure_kit.py*" [lindex $lines 0]]} {
        error "$path does not start with its generator line"
    }
    set fixture [dict create]
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {lassign $line key value} problem] || [llength $line] != 2} {
            error "$path: unparsed line: $line"
        }
        dict set fixture $key $value
    }
    return $fixture
}

proc kit {key} {
    global fixture
    if {![dict exists $fixture $key]} {
        error "kit fixture has no $key"
    }
    return [dict get $fixture $key]
}

# rule values of the kit's KLayout deck that the fixture does not carry
proc json_rule {text name} {
    if {![regexp "\"$name\"\\s*:\\s*(\[0-9.\]+)\\s*\[,\}\]" $text -> value]} {
        error "rule $name is not in the kit's DRC rule values"
    }
    return $value
}

proc kit_rule {name} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    return [json_rule [read_text $path] $name]
}

proc to_nm {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

# equal to the nanometre, element by element for lists
proc near {actual expected} {
    set actual [join $actual]
    set expected [join $expected]
    if {[llength $actual] != [llength $expected]} {
        return "$actual has [llength $actual] values, $expected has [llength $expected]"
    }
    foreach a $actual e $expected {
        if {![string is double -strict $a] || ![string is double -strict $e]} {
            return "not numbers: $actual against $expected"
        }
        if {abs($a - $e) >= 0.0005} {
            return "$actual against $expected"
        }
    }
    return ok
}

proc half {band} {
    lassign $band low high
    return [expr {($high - $low) / 2.0}]
}

proc middle {band} {
    lassign $band low high
    return [expr {($high + $low) / 2.0}]
}

# mirror about the top of the lower row, as the upper kit row is placed MX
proc mirror {band} {
    lassign $band low high
    set height [expr {2 * [kit row_height]}]
    return [list [expr {$height - $high}] [expr {$height - $low}]]
}

# max of every stress_vgs, stress_vgd and stress_vds row of the limits file
proc stress_maxima {text} {
    set rows {}
    set name ""
    set limit ""
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[regexp {^stress_(vgs|vgd|vds)_} $name]} {
                if {$limit eq ""} {
                    error "row $name has no max"
                }
                lappend rows $name $limit
            }
            set name ""
            set limit ""
            continue
        }
        regexp {^name\s*=\s*"([^"]*)"} $line -> name
        regexp {^max\s*=\s*(\S+)} $line -> limit
    }
    if {[llength $rows] == 0} {
        error "no stress_vgs, stress_vgd or stress_vds row found"
    }
    return $rows
}

set fixture [read_fixture [file join $root tests fixtures kit_geometry.tcl]]

test template-site-width {site width is the kit fill_1 width} {
    near $::template::site_width [kit site_width]
} ok

test template-site-height {double height is two kit rows} {
    near $::template::site_height [expr {2 * [kit row_height]}]
} ok

test template-rail-width {rail width is the kit's on both rails} {
    list [near $::template::rail_width [kit vss_rail_width]] \
        [near $::template::rail_width [kit vdd_rail_width]]
} {ok ok}

test template-vss-rails {VSS rails at the kit VSS centre and its mirror} {
    near $::template::vss_rail_y [list [kit vss_rail_y] [expr {2 * [kit row_height] - [kit vss_rail_y]}]]
} ok

test template-vdd-rail {VDD rail at the kit VDD centre, shared by both rows} {
    list [near $::template::vdd_rail_y [kit vdd_rail_y]] \
        [near [kit vdd_rail_y] [kit row_height]]
} {ok ok}

test template-ptap-half {ptap Activ half height, centred on VSS} {
    list [near $::template::ptap_activ_half [half [kit ptap_activ_y]]] \
        [near [middle [kit ptap_activ_y]] [kit vss_rail_y]]
} {ok ok}

test template-ntap-half {ntap Activ half height, centred on VDD} {
    list [near $::template::ntap_activ_half [half [kit ntap_activ_y]]] \
        [near [middle [kit ntap_activ_y]] [kit vdd_rail_y]]
} {ok ok}

test template-psd-tie {pSD over the VSS tie} {
    list [near $::template::psd_tie_half [half [kit psd_tie_y]]] \
        [near [middle [kit psd_tie_y]] [kit vss_rail_y]]
} {ok ok}

test template-psd-bands {pSD bands of the lower row and the mirrored upper row} {
    near $::template::psd_bands [list [kit psd_band_y] [mirror [kit psd_band_y]]]
} ok

test template-psd-overhang {pSD overhang past both sides} {
    list [near $::template::psd_overhang [kit psd_overhang_left]] \
        [near $::template::psd_overhang [kit psd_overhang_right]]
} {ok ok}

test template-kit-nwell {kit NWell reach over both rows, from the lowest and highest library edges} {
    set low [kit library_nwell_bottom]
    set high [kit library_nwell_top]
    set height [expr {2 * [kit row_height]}]
    near $::template::kit_nwell_y [list [expr {min($low, $height - $high)}] [expr {max($high, $height - $low)}]]
} ok

test template-nwell-overhang {kit NWell overhang is the widest of the library} {
    near $::template::kit_nwell_overhang [kit library_nwell_overhang]
} ok

test template-nwell-space {NW.b1 as in the kit rules} {
    near $::template::nwell_space_b1 [kit rule_NW_b1]
} ok

test template-island-side-margin {island side margin is the widest kit NWell overhang plus NW.b1} {
    near $::template::island_side_margin [expr {[kit library_nwell_overhang] + [kit rule_NW_b1]}]
} ok

test template-island-side-margin-past {a margin 1 nm under fails} {
    near [expr {$::template::island_side_margin - 0.001}] [expr {[kit library_nwell_overhang] + [kit rule_NW_b1]}]
} {2.099 against 2.1}

test template-island-band {island band keeps half of NW.b1 from each outer edge} {
    set edge [expr {[kit rule_NW_b1] / 2.0}]
    near $::template::island_band [list $edge [expr {2 * [kit row_height] - $edge}]]
} ok

test template-island-enclosure {island ntap enclosure is NW.e} {
    near $::template::island_ntap_enclosure [kit rule_NW_e]
} ok

test template-thick-oxide {ThickGateOx inset, tie space and hv Activ distance} {
    set inset [expr {[kit rule_TGO_e] / 2.0}]
    list [near $::template::tgo_side_inset $inset] \
        [near $::template::tgo_tie_space [kit rule_TGO_b]] \
        [near $::template::hv_activ_side [expr {$inset + [kit rule_TGO_a]}]]
} {ok ok ok}

test template-thick-nwell-rules {NW.d1 and NW.c1 as in the kit rules} {
    list [near $::template::nwell_space_d1 [kit_rule NW_d1]] \
        [near $::template::nwell_enclosure_c1 [kit_rule NW_c1]]
} {ok ok}

test template-hv-nactiv-side {thick N+ side distance is the widest kit NWell overhang plus NW.d1} {
    near $::template::hv_nactiv_side [to_nm [expr {[kit library_nwell_overhang] + [kit_rule NW_d1]}]]
} ok

test template-hv-nactiv-side-past {a side distance 1 nm under fails} {
    near [to_nm [expr {$::template::hv_nactiv_side - 0.001}]] [to_nm [expr {[kit library_nwell_overhang] + [kit_rule NW_d1]}]]
} {0.919 against 0.92}

proc pin_band {} {
    set clearance $::template::upper_pin_rail_clearance
    return [list [to_nm [expr {[kit vss_rail_y] + $clearance}]] [to_nm [expr {[kit vdd_rail_y] - $clearance}]]]
}

proc nactiv_window {} {
    set low [kit library_nwell_bottom]
    set high [kit library_nwell_top]
    set height [expr {2 * [kit row_height]}]
    set space [kit_rule NW_d1]
    return [list [to_nm [expr {min($low, $height - $high) - $space}]] [to_nm [expr {max($high, $height - $low) + $space}]]]
}

test template-hv-nactiv-y {thick N+ window is the kit NWell reach over both rows widened by NW.d1} {
    near $::template::hv_nactiv_y [nactiv_window]
} ok

test template-hv-nactiv-y-past {a window 1 nm narrower at either end fails} {
    lassign $::template::hv_nactiv_y low high
    list [near [list [to_nm [expr {$low + 0.001}]] $high] [nactiv_window]] \
        [near [list $low [to_nm [expr {$high - 0.001}]]] [nactiv_window]]
} {{0.976 6.585 against 0.975 6.585} {0.975 6.584 against 0.975 6.585}}

test template-pin-band {pin band is the lower row pair less the rail clearance} {
    near $::template::upper_pin_band [pin_band]
} ok

test template-pin-band-past {a band 1 nm longer at either end fails} {
    lassign $::template::upper_pin_band low high
    list [near [list [to_nm [expr {$low - 0.001}]] $high] [pin_band]] \
        [near [list $low [to_nm [expr {$high + 0.001}]]] [pin_band]]
} {{0.799 2.98 against 0.8 2.98} {0.80 2.981 against 0.8 2.98}}

test template-kit-rule-missing {a rule the kit's values do not hold is an error} -body {
    json_rule "{\"drc_rules\": {\"NW_d1\": 0.62}}" NW_c1
} -returnCodes error -result {rule NW_c1 is not in the kit's DRC rule values}

test template-kit-rule-read {a rule read from the values, last in its object or not} {
    list [json_rule "{\"NW_c1\": 0.62, \"NW_d1\": 0.61}" NW_d1] [json_rule "{\"NW_d1\": 0.61, \"NW_d10\": 1}" NW_d1]
} {0.61 0.61}

test template-stress-limit {stress limit equals every locked thin-oxide stress row} {
    set rows [stress_maxima [read_text [file join $root signoff ifstack.limits.toml]]]
    set wrong {}
    foreach {name limit} $rows {
        if {[near $limit $::template::stress_limit] ne "ok"} {
            lappend wrong $name $limit
        }
    }
    list [expr {[llength $rows] / 2 > 0}] $wrong
} {1 {}}

# the helpers themselves
test template-near-past {a nanometre apart is not equal} {
    list [near 2.041 2.04] [near 2.04 2.041] [near {1.75 5.81} {1.75 5.811}]
} {{2.041 against 2.04} {2.04 against 2.041} {1.75 5.81 against 1.75 5.811}}

test template-near-count {unequal lengths and non-numbers are not equal} {
    list [near {1 2} 1] [near abc 1]
} {{1 2 has 2 values, 1 has 1} {not numbers: abc against 1}}

test template-stress-none {limits text with no stress rows is an error} -body {
    stress_maxima "\[\[spec\]\]\nname = \"leak_vdd_na_LS_STK_1\"\nmax = 10\n"
} -returnCodes error -result {no stress_vgs, stress_vgd or stress_vds row found}

test template-stress-no-max {stress row without max is an error} -body {
    stress_maxima "\[\[spec\]\]\nname = \"stress_vgs_X\"\nunit = \"V\"\n\[\[spec\]\]\nname = \"stress_vds_X\"\nmax = 1.32\n"
} -returnCodes error -result {row stress_vgs_X has no max}

test template-stress-rows {both rows read in file order} {
    stress_maxima "\[\[spec\]\]\nname = \"stress_vds_X\"\nmax = 1.4\n\[\[spec\]\]\nname = \"stress_vgd_X\"\nmax = 1.32\n"
} {stress_vds_X 1.4 stress_vgd_X 1.32}

test template-fixture-missing {missing fixture is an error} -body {
    read_fixture [file join $root tests fixtures no_such_fixture.tcl]
} -returnCodes error -match glob -result {couldn't open*}

test template-fixture-garbled {fixture without its generator line is an error} -setup {
    set channel [file tempfile path fixture.tcl]
    puts $channel "site_width 0.48"
    close $channel
} -body {
    read_fixture $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*does not start with its generator line}

# the measurement script
proc measure {pdk_root out} {
    global env root
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set saved [array get env PDK_ROOT]
    if {$pdk_root eq ""} {
        unset -nocomplain env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $pdk_root
    }
    set status [catch {exec $env(PYTHON_EXE) [file join $root spec measure_kit.py] $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    unset -nocomplain env(PDK_ROOT)
    array set env $saved
    return [list $status [string trim $output]]
}

# library extremes on made-up cells
proc measure_python {code args} {
    global env root
    set script "import sys\nsys.path.insert(0, sys.argv\[1\])\nimport measure_kit\n$code"
    set status [catch {exec $env(PYTHON_EXE) -c $script [file join $root spec] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$status} {
        error [lindex [split [string trim $output] \n] end]
    }
    return [split [string trim $output] \n]
}

proc pick {outlines} {
    measure_python {
import json
for key, (value, cell) in measure_kit.extremes(json.loads(sys.argv[2])).items():
    print(key, value, cell)
} $outlines
}

test template-pick-first {greatest and least picked, worst cell listed first} {
    pick {{"cell_a": {"nwell_overhang": 300, "nwell_bottom": 1595, "nwell_top": 4170, "psd_overhang": 70},
           "cell_b": {"nwell_overhang": 240, "nwell_bottom": 1750, "nwell_top": 4160, "psd_overhang": 300}}}
} {{nwell_overhang 300 cell_a} {nwell_bottom 1595 cell_a} {nwell_top 4170 cell_a} {psd_overhang 300 cell_b}}

test template-pick-last {greatest and least picked, worst cell listed last} {
    pick {{"cell_a": {"nwell_overhang": 240, "nwell_bottom": 1750, "nwell_top": 4160, "psd_overhang": 300},
           "cell_b": {"nwell_overhang": 300, "nwell_bottom": 1595, "nwell_top": 4170, "psd_overhang": 70}}}
} {{nwell_overhang 300 cell_b} {nwell_bottom 1595 cell_b} {nwell_top 4170 cell_b} {psd_overhang 300 cell_a}}

test template-pick-tie {a tie goes to the first cell by name} {
    pick {{"cell_b": {"nwell_overhang": 300, "nwell_bottom": 1595, "nwell_top": 4170, "psd_overhang": 300},
           "cell_a": {"nwell_overhang": 300, "nwell_bottom": 1595, "nwell_top": 4170, "psd_overhang": 300}}}
} {{nwell_overhang 300 cell_a} {nwell_bottom 1595 cell_a} {nwell_top 4170 cell_a} {psd_overhang 300 cell_a}}

test template-pick-side {overhang is the wider of the two sides, either way round} {
    measure_python {
print(measure_kit.outline(480, (-300, 1750, 720, 4170), (-70, -180, 550, 3600)))
print(measure_kit.outline(480, (-240, 1750, 780, 4170), (-300, -180, 550, 3600)))
}
} {{{'nwell_overhang': 300, 'nwell_bottom': 1750, 'nwell_top': 4170, 'psd_overhang': 70}} {{'nwell_overhang': 300, 'nwell_bottom': 1750, 'nwell_top': 4170, 'psd_overhang': 300}}}

test template-pick-none {no cell to pick from is an error} -body {
    pick {{}}
} -returnCodes error -result {measure_kit.MeasureError: no cell to measure}

test template-pick-no-nwell {no cell with NWell is an error} -body {
    pick {{"cell_a": {"psd_overhang": 70}}}
} -returnCodes error -result {measure_kit.MeasureError: no cell has a nwell_overhang}

test template-measure-again {measuring the kit again gives the committed fixture} -setup {
    close [file tempfile out kit.tcl]
} -body {
    list [measure $env(PDK_ROOT) $out] [expr {[read_text $out] eq [read_text [file join $root tests fixtures kit_geometry.tcl]]}]
} -cleanup {
    file delete $out
} -result {{0 {}} 1}

test template-measure-no-root {PDK_ROOT unset} -setup {
    close [file tempfile out kit.tcl]
} -body {
    measure "" $out
} -cleanup {
    file delete $out
} -result {1 {measure_kit: PDK_ROOT is not set}}

test template-measure-no-gds {PDK_ROOT without the kit} -setup {
    set empty [file join [file dirname [file tempfile out kit.tcl]] nokit_[pid]]
    file mkdir $empty
} -body {
    measure $empty $out
} -cleanup {
    file delete -force $empty $out
} -match glob -result {1 {measure_kit: no libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds under*}}

test template-measure-garbled-gds {kit GDS that is not a GDS} -setup {
    set fake [file join [file dirname [file tempfile out kit.tcl]] nokit_[pid]]
    set gds [file join $fake ihp-sg13g2 libs.ref sg13g2_stdcell gds]
    file mkdir $gds
    set channel [open [file join $gds sg13g2_stdcell.gds] w]
    puts $channel "not a layout"
    close $channel
} -body {
    measure $fake $out
} -cleanup {
    file delete -force $fake $out
} -match glob -result {1 {measure_kit: cannot read the kit GDS:*}}

test template-measure-no-boundary {kit cell without a prBoundary} -setup {
    set fake [file join [file dirname [file tempfile out kit.tcl]] nokit_[pid]]
    set gds [file join $fake ihp-sg13g2 libs.ref sg13g2_stdcell gds]
    file mkdir $gds
    exec $env(PYTHON_EXE) -c {
import sys
import klayout.db as db
layout = db.Layout()
cell = layout.create_cell("nokit_cell")
cell.shapes(layout.layer(31, 0)).insert(db.Box(-240, 1750, 720, 4170))
layout.write(sys.argv[1])
} [file join $gds sg13g2_stdcell.gds]
} -body {
    measure $fake $out
} -cleanup {
    file delete -force $fake $out
} -result {1 {measure_kit: nokit_cell: no prBoundary}}

cleanupTests
