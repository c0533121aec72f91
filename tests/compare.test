package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl compare.tcl]
set cases [file join $root tests cases compare]
set folder [file join $root build tests compare]
file mkdir $folder

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a copy of a case with pieces of text replaced, each of which must occur exactly once
proc variant {name args} {
    global folder
    set text [read_text [case $name]]
    foreach {from to} $args {
        set first [string first $from $text]
        if {$first < 0 || [string last $from $text] != $first} {
            error "'$from' is not found exactly once in $name"
        }
        set text [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
    }
    set path [file join $folder variant_$name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {value expected {share 1e-9}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

set corner [dict create process tt vdd 1.2 temp 25 res typ cap typ params {vddh 2.4 vddio 3.3}]
set typ_liberty [compare::kit_liberty typ_1p20V_25C]

# Liberty thresholds

test thresholds-case {shares of a header with 20, 80 and 50 % thresholds} -body {
    compare::thresholds [case thresholds.lib]
} -result {low 0.2 high 0.8 input 0.5 output 0.5}

test thresholds-kit {the kit's typical Liberty takes slews from 20 to 80 % and delays at half swing} -body {
    compare::thresholds $typ_liberty
} -result {low 0.2 high 0.8 input 0.5 output 0.5}

test thresholds-ramp {0.1 ns between 20 and 80 % is a full ramp of 0.1667 ns, and 0.125 ns between 10 and 90 %} -body {
    list [format %.4f [expr {[compare::ramp_time [compare::thresholds [case thresholds.lib]]] * 1e9}]] \
        [format %.4f [expr {[compare::ramp_time [compare::thresholds [case thresholds_10_90.lib]]] * 1e9}]]
} -result {0.1667 0.1250}

foreach {name from to pattern} {
    unequal {slew_lower_threshold_pct_fall : 20;} {slew_lower_threshold_pct_fall : 30;}
        {*slew_lower_threshold_pct_rise and slew_lower_threshold_pct_fall differ}
    missing {  slew_upper_threshold_pct_rise : 80;} {}
        {*: no slew_upper_threshold_pct_rise}
    garbled {output_threshold_pct_rise : 50;} {output_threshold_pct_rise : 5O;}
        {*: output_threshold_pct_rise is '5O'}
    crossed {slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;} {slew_upper_threshold_pct_fall : 15;
  slew_upper_threshold_pct_rise : 15;}
        {*: lower slew threshold is not below the upper one}
} {
    test thresholds-fail-$name "a header with $name thresholds fails" -body {
        compare::thresholds [variant thresholds.lib $from $to]
    } -returnCodes error -match glob -result $pattern
}

test thresholds-no-file {a missing Liberty fails} -body {
    compare::thresholds [case no_such.lib]
} -returnCodes error -match glob -result {*no_such.lib: no such file}

# LEF and area

test lef-read {sites and macros of a LEF, a pin's END inside a macro included} -body {
    set lef [compare::read_lef [case cells.lef]]
    list [dict keys [dict get $lef site]] [dict keys [dict get $lef macro]] \
        [lmap key {width height site} {dict get $lef macro CASE_DH $key}] \
        [lmap key {width height} {dict get $lef site CoreSite $key}]
} -result {{DoubleHeightSite CoreSite} {CASE_DH CASE_CORE CASE_OFFGRID CASE_HALFROW CASE_NOSITE CASE_ELSEWHERE} {17.280 7.560 DoubleHeightSite} {0.48 3.78}}

proc area_of {cell} {
    set lef [compare::read_lef [case cells.lef]]
    compare::area [dict get $lef macro $cell] [dict get $lef site]
}

test area-double {17.28 by 7.56 um is 130.6368 um2 and 36 double-height sites} -body {
    lassign [area_of CASE_DH] area sites
    list [format %.4f $area] $sites
} -result {130.6368 36}

test area-core {1.92 by 3.78 um is 7.2576 um2 and 4 core sites} -body {
    lassign [area_of CASE_CORE] area sites
    list [format %.4f $area] $sites
} -result {7.2576 4}

test area-ratio {the double-height cell is 18 times the core cell, and the core cell 1/18 of it} -body {
    set large [lindex [area_of CASE_DH] 0]
    set small [lindex [area_of CASE_CORE] 0]
    list [format %.4f [compare::ratio $large $small]] [format %.6f [compare::ratio $small $large]]
} -result {18.0000 0.055556}

test area-no-site {a macro without a site has an area and no site count} -body {
    lassign [area_of CASE_NOSITE] area sites
    list [format %.4f $area] $sites
} -result {95.1900 {}}

foreach {cell pattern} {
    CASE_OFFGRID {*cells.lef: 17.30 by 7.56 um is no whole number of DoubleHeightSite (0.48 by 7.56 um)}
    CASE_HALFROW {*cells.lef: 1.92 by 5.67 um is no whole number of CoreSite (0.48 by 3.78 um)}
    CASE_ELSEWHERE {*cells.lef: site NokitSite is defined in no LEF read}
} {
    test area-fail-$cell "the area of $cell fails" -body {
        area_of $cell
    } -returnCodes error -match glob -result $pattern
}

test area-ratio-zero {a ratio to an area of zero fails} -body {
    compare::ratio 7.2576 0.0
} -returnCodes error -result {reference area 0.0 is not positive}

foreach {name pattern} {
    lef_nosize.lef {*lef_nosize.lef:4: MACRO CASE_DH has no SIZE}
    lef_open.lef {*lef_open.lef: MACRO CASE_DH has no END}
    lef_garbled.lef {*lef_garbled.lef:3: unreadable SIZE of CASE_DH}
    no_such.lef {*no_such.lef: no such file}
} {
    test lef-fail-[file rootname $name] "reading $name fails" -body {
        compare::read_lef [case $name]
    } -returnCodes error -match glob -result $pattern
}

# netlists

test value-units {SPICE numbers with a scale and with a unit after it} -body {
    lmap text {0.13um 2.75u 57f 0.102p 450.00n 1e-15 3} {format %.4g [compare::value $text]}
} -result {1.3e-07 2.75e-06 5.7e-14 1.02e-13 4.5e-07 1e-15 3}

foreach text {1.5V abc 0.1.2u {}} {
    test value-garbled-[string map {. p} $text] "'$text' is not a number" -body {
        compare::value $text
    } -returnCodes error -result "'$text' is not a number"
}

test netlist-extracted {ports, transistors and capacitance of an extraction, continued line and comment included} -body {
    set netlist [compare::read_netlist [case netlists.spice] CASE_EXT]
    list [dict get $netlist ports] [dict get $netlist devices] [format %.2f [dict get $netlist capacitance]]
} -result {{X A VSS VDD} {{sg13_lv_nmos 0.74 0.13} {sg13_lv_pmos 1.12 0.13} {sg13_lv_pmos 0.84 0.13} {sg13_hv_nmos 0.55 0.45}} 2.00}

test netlist-cdl {a CDL's transistors with their multipliers, and its substrate tie left out} -body {
    set netlist [compare::read_netlist [case kit.cdl] CASE_EXT]
    list [dict get $netlist ports] [lsort [dict get $netlist devices]] [dict get $netlist capacitance]
} -result {{A VDD VSS X} {{sg13_hv_nmos 0.55 0.45} {sg13_lv_nmos 0.74 0.13} {sg13_lv_pmos 0.84 0.13} {sg13_lv_pmos 1.12 0.13}} 0.0}

test netlist-spice {the kit's SPICE netlist, with units after the scale} -body {
    dict get [compare::read_netlist [case kit.spi] sg13g2_LevelUp] devices
} -result {{sg13_lv_nmos 2.75 0.13} {sg13_lv_pmos 4.75 0.13}}

foreach {name path cell pattern} {
    diode netlists.spice CASE_DIODE {*netlists.spice: unsupported line in CASE_DIODE: D0 VSS A dantenna l=0.78u w=0.78u}
    open netlists.spice CASE_OPEN {*netlists.spice: .subckt CASE_OPEN has no .ends}
    absent netlists.spice CASE_ABSENT {*netlists.spice: no .subckt CASE_ABSENT}
    resistor kit.cdl CASE_RES {*kit.cdl: unsupported line in CASE_RES: XR1 A VSS / rppd w=0.5u l=2u}
    calls kit.spi CASE_CALLS {*kit.spi: unsupported line in CASE_CALLS: Xinv a y vdd vss sg13g2_inv_1}
    no-file no_such.spice CASE_EXT {*no_such.spice: no such file}
} {
    test netlist-fail-$name "reading $cell of $path fails" -body {
        compare::read_netlist [case $path] $cell
    } -returnCodes error -match glob -result $pattern
}

proc check_against {cdl_cell} {
    compare::same_devices CASE_EXT [compare::read_netlist [case netlists.spice] CASE_EXT] \
        [compare::read_netlist [case kit.cdl] $cdl_cell]
}

test devices-same {an extraction in another order and with one device as two multipliers matches} -body {
    check_against CASE_EXT
} -result 4

test devices-wider {a transistor 10 nm wider in the kit's netlist fails} -body {
    check_against CASE_WIDE
} -returnCodes error -match glob -result {*not extracted: {{sg13_lv_nmos 0.75 0.13}}, extracted only: {{sg13_lv_nmos 0.74 0.13}}}

test devices-more {a transistor more in the kit's netlist fails} -body {
    check_against CASE_MORE
} -returnCodes error -match glob -result {CASE_EXT: the extraction differs from the kit's netlist, which has 5 transistors to its 4;*}

test devices-ports {a port of another name fails} -body {
    check_against CASE_PORTS
} -returnCodes error -result {CASE_EXT: the extraction has ports {a vdd vss x}, the kit's netlist {a vdd vss z}}

test ports-roles {a netlist's ports against the roles of LS_STK_1 and sg13g2_LevelUp, in any order and case} -body {
    compare::check_ports LS_STK_1 [dict get $compare::cells LS_STK_1] {A Y VDD VDDH VSS}
    compare::check_ports sg13g2_LevelUp [dict get $compare::cells sg13g2_LevelUp] {VDD IOVDD VSS I O}
} -result {}

test ports-missing {LS_UP_HV_1 without VDDIO fails} -body {
    compare::check_ports LS_UP_HV_1 [dict get $compare::cells LS_UP_HV_1] {A Y VDD VSS}
} -returnCodes error -result {LS_UP_HV_1: ports {A Y VDD VSS}, expected {A Y VSS VDD VDDIO}}

test renamed {a subcircuit of the kit's SPICE netlist under a new name, ended by a named .ends} -body {
    compare::renamed_subckt [case kit.spi] sg13g2_LevelUp sg13g2_LevelUp_spice
} -result ".subckt sg13g2_LevelUp_spice vdd iovdd vss i o\nXn_i_inv i_n i vss vss sg13_lv_nmos l=0.13um w=2.75um\nXp_i_inv i_n i vdd vdd sg13_lv_pmos l=0.13um w=4.75um\n.ends"

test renamed-absent {a subcircuit the kit's netlist lacks fails} -body {
    compare::renamed_subckt [case kit.spi] sg13g2_LevelDown sg13g2_LevelDown_spice
} -returnCodes error -match glob -result {*kit.spi: no complete .subckt sg13g2_LevelDown}

test layout-parameter {pre_layout=0 goes on the transistors of Magic's netlist and nowhere else} -body {
    set lines [split [compare::with_layout [case netlists.spice] CASE_EXT] \n]
    list [llength [lsearch -all $lines {* pre_layout=0 pre_layout=0}]] [llength [lsearch -all -regexp $lines {pre_layout=0$}]] \
        [lsearch -all -inline $lines {C* pre_layout=0}] [lindex $lines 0]
} -result {0 6 {} {* CASE_EXT, extracted by Magic from the kit's GDS by tcl/compare.tcl}}

# Magic

test magic-script {each kit cell reads its own GDS copy and is extracted with capacitance and no resistance} -body {
    set lines [split [compare::magic_script {sg13g2_buf_1 sg13g2_LevelUp} /tmp/copies] \n]
    list [lsearch -all -inline $lines {*gds read*}] [llength [lsearch -all $lines {*ext2spice cthresh 0}]] \
        [llength [lsearch -all $lines {*extract no resistance}]] [lindex $lines end-2]
} -result {{{    gds read /tmp/copies/sg13g2_buf_1.gds} {    gds read /tmp/copies/sg13g2_LevelUp.gds}} 2 2 {puts "compare finished"}}

test magic-log {bounding boxes of both kit cells (um)} -body {
    set boxes [compare::magic_log [case magic.log] {sg13g2_buf_1 sg13g2_LevelUp}]
    dict map {cell box} $boxes {lmap value $box {format %.2f $value}}
} -result {sg13g2_buf_1 {2.40 4.45} sg13g2_LevelUp {4.75 20.04}}

foreach {name from to pattern} {
    problem {compare finished} "compare problem sg13g2_LevelUp: no cell sg13g2_LevelUp in the GDS\ncompare finished"
        {*: magic: sg13g2_LevelUp: no cell sg13g2_LevelUp in the GDS}
    unfinished {compare finished} {}
        {*: magic did not finish}
    no-box {compare bbox sg13g2_LevelUp -0.62 -0.77 4.13 19.27} {}
        {*: no bounding box of sg13g2_LevelUp}
    garbled-box {compare bbox sg13g2_buf_1 -0.24 -0.28 2.16 4.17} {compare bbox sg13g2_buf_1 -0.24 -0.28 2.16 4.l7}
        {*: bounding box of sg13g2_buf_1 is garbled}
} {
    test magic-log-fail-$name "a Magic log with $name fails" -body {
        compare::magic_log [variant magic.log $from $to] {sg13g2_buf_1 sg13g2_LevelUp}
    } -returnCodes error -match glob -result $pattern
}

# deck

proc case_instances {} {
    set path [case deck.spice]
    dict create \
        LS_STK_1 [dict create cell LS_STK_1 subckt LS_STK_1 netlist $path tag c1 kind signoff] \
        sg13g2_LevelUp [dict create cell sg13g2_LevelUp subckt sg13g2_LevelUp netlist $path tag c2 kind magic]
}

proc case_deck {} {
    global corner
    compare::deck $corner case_corner [case_instances] [compare::thresholds [case thresholds.lib]]
}

test deck-structure {one .control block with two operating points and one transient} -body {
    set lines [split [string trim [case_deck]] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines .control]] [llength [lsearch -all $lines op]] \
        [llength [lsearch -all $lines {tran *}]] [lrange $lines end-3 end] \
        [llength [lsearch -all $lines {.include *deck.spice"}]]
} -result {{* IFSTACK shifters beside the kit's cells at case_corner} 1 2 1 {rusage quit .endc .end} 1}

test deck-instances {instances follow each subcircuit's port order, with the ground on node 0} -body {
    lsearch -all -inline [split [case_deck] \n] {x*}
} -result {{xc1 c1_a c1_y c1_vdd c1_vddh 0 LS_STK_1} {xc2 c2_o c2_i c2_iovdd 0 c2_vdd sg13g2_LevelUp}}

test deck-supplies {each cell has supplies of its own at the corner's voltages} -body {
    lsearch -all -inline -regexp [split [case_deck] \n] {^v\S+_(vdd|vddh|iovdd) }
} -result {{vc1_vdd c1_vdd 0 1.2} {vc1_vddh c1_vddh 0 2.4} {vc2_vdd c2_vdd 0 1.2} {vc2_iovdd c2_iovdd 0 3.3}}

test deck-thresholds {delay at half and transition at 20 and 80 % of each output's own swing} -body {
    set text [case_deck]
    set found {}
    foreach tag {c1 c2} output {y o} {
        regexp "meas tran ${tag}_delay_rise trig v\\(${tag}_\\w+\\) val=(\\S+) rise=1 targ v\\(${tag}_$output\\) val=(\\S+) rise=1" $text -> in out
        regexp "meas tran ${tag}_low_fall when v\\(${tag}_$output\\)=(\\S+) fall=1" $text -> low
        regexp "meas tran ${tag}_high_fall when v\\(${tag}_$output\\)=(\\S+) fall=1" $text -> high
        lappend found [lmap value [list $in $out $low $high] {format %.4g $value}]
    }
    return $found
} -result {{0.6 1.8 1.44 2.16} {0.6 1.65 0.66 2.64}}

test deck-input {the input ramps over 0.1667 ns at 0.5 ns and falls 150 ns later, into a 20 fF load} -body {
    set lines [split [case_deck] \n]
    list [lindex [lsearch -all -inline $lines {vc1_a *}] 0] [lsearch -all -inline $lines {cc1 *}]
} -result {{vc1_a c1_a 0 pwl(0 0 5e-10 0 6.66667e-10 1.2 1.505e-07 1.2 1.50667e-07 0 3.005e-07 0)} {{cc1 c1_y 0 2e-14}}}

test deck-windows {each edge integrates its own window of 150 ns, and the tail is its last tenth} -body {
    set text [case_deck]
    regexp {meas tran c2_q_rise_iovdd integ i\(vc2_iovdd\) from=(\S+) to=(\S+)} $text -> rise_from rise_to
    regexp {meas tran c2_q_fall_iovdd integ i\(vc2_iovdd\) from=(\S+) to=(\S+)} $text -> fall_from fall_to
    regexp {meas tran c2_tail_fall_iovdd avg i\(vc2_iovdd\) from=(\S+) to=(\S+)} $text -> tail_from tail_to
    lmap value [list $rise_from $rise_to $fall_from $fall_to $tail_from $tail_to] {format %.4g [expr {$value * 1e9}]}
} -result {0 150 150 300 285 300}

test deck-echo {every figure of a cell is printed under its name, and leakage after each operating point} -body {
    set lines [split [case_deck] \n]
    list [llength [lsearch -all $lines {echo "compare LS_STK_1 leak0_VDD $&i_vc1_vdd leak0_VDDH $&i_vc1_vddh"}]] \
        [llength [regexp -all -inline {\$&c2_} [lsearch -inline $lines {echo "compare sg13g2_LevelUp delay_rise*}]]]
} -result {1 16}

test deck-static {the input is held high for the second operating point and ramps again for the transient} -body {
    set lines [split [case_deck] \n]
    set ops [lsearch -all $lines op]
    set static [lsearch $lines {alter @vc2_i\[pwl\] = \[ 0 1.2 1 1.2 \]}]
    set wave [lsearch $lines {alter @vc2_i\[pwl\] = \[ 0 0 5e-10 *}]
    list [expr {[lindex $ops 0] < $static && $static < [lindex $ops 1]}] [expr {[lindex $ops 1] < $wave}]
} -result {1 1}

test deck-ports {a netlist whose ports do not match the cell fails} -body {
    global corner
    compare::deck $corner case_corner [dict create LS_UP_HV_1 [dict create cell LS_UP_HV_1 subckt LS_UP_HV_1 \
        netlist [case deck.spice] tag c1 kind signoff]] [compare::thresholds [case thresholds.lib]]
} -returnCodes error -result {LS_UP_HV_1: ports {A Y VDD VSS}, expected {A Y VSS VDD VDDIO}}

# ngspice output

set expected [compare::expected_keys [dict create LS_STK_1 {cell LS_STK_1} sg13g2_buf_1 {cell sg13g2_buf_1}]]

test log-good {every figure of both cells is read} -body {
    set results [compare::parse_log [case good.log] $expected]
    list [dict size [dict get $results LS_STK_1]] [dict size [dict get $results sg13g2_buf_1]] \
        [dict get $results LS_STK_1 delay_fall] [dict get $results sg13g2_buf_1 delay_fall] \
        [dict get $results LS_STK_1 q_rise_VDDH]
} -result {20 14 1.15116E-09 1.28377E-10 -7.51815E-14}

test log-order {the cells' lines in the other order give each cell the same figures} -body {
    set text [read_text [case good.log]]
    set lines [split $text \n]
    set first [lsearch -all $lines {compare LS_STK_1 *}]
    set second [lsearch -all $lines {compare sg13g2_buf_1 *}]
    foreach a $first b $second {
        set line [lindex $lines $a]
        lset lines $a [lindex $lines $b]
        lset lines $b $line
    }
    set path [file join $folder swapped.log]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    set swapped [compare::parse_log $path $expected]
    set original [compare::parse_log [case good.log] $expected]
    list [lindex [dict keys $swapped] 0] [lindex [dict keys $original] 0] \
        [expr {[dict get $swapped LS_STK_1] eq [dict get $original LS_STK_1]}] \
        [expr {[dict get $swapped sg13g2_buf_1] eq [dict get $original sg13g2_buf_1]}]
} -result {sg13g2_buf_1 LS_STK_1 1 1}

foreach {name from to pattern} {
    measure {No. of Data Rows : 60020} "No. of Data Rows : 60020\nError: measure  c1_delay_fall  TRIG : failed!"
        {*good.log:11: ngspice reports: Error: measure  c1_delay_fall  TRIG : failed!}
    timestep {No. of Data Rows : 60020} "doAnalyses: TRAN:  Timestep too small; time = 1.5e-07"
        {*good.log:10: ngspice reports: doAnalyses: TRAN:  Timestep too small; time = 1.5e-07}
    value {delay_fall 1.28377E-10} {delay_fall $&c2_delay_fall}
        {*good.log:12: sg13g2_buf_1 gives '$&c2_delay_fall' for delay_fall}
    missing {q_fall_VDDH -5.01321E-14 } {}
        {*good.log: no q_fall_VDDH of LS_STK_1}
    twice {compare sg13g2_buf_1 leak1_VDD -6.70407E-11} {compare sg13g2_buf_1 leak1_VDD -6.70407E-11 leak1_VDD -6.7E-11}
        {*good.log:9: sg13g2_buf_1 gives leak1_VDD twice}
    unknown-cell {compare sg13g2_buf_1 leak0_VDD} {compare sg13g2_buf_2 leak0_VDD}
        {*good.log:6: unknown cell sg13g2_buf_2}
    unknown-figure {leak0_VDDH -4.27005E-09} {leak0_VDDIO -4.27005E-09}
        {*good.log:5: unknown figure leak0_VDDIO of LS_STK_1}
    odd {compare sg13g2_buf_1 leak1_VDD -6.70407E-11} {compare sg13g2_buf_1 leak1_VDD -6.70407E-11 final_rise}
        {*good.log:9: unreadable line 'compare sg13g2_buf_1 leak1_VDD -6.70407E-11 final_rise'}
} {
    test log-fail-$name "a log with a $name fails" -body {
        compare::parse_log [variant good.log $from $to] $expected
    } -returnCodes error -match glob -result $pattern
}

test log-no-file {a missing log fails} -body {
    compare::parse_log [case no_such.log] $expected
} -returnCodes error -match glob -result {*no_such.log: no such file}

test log-empty {a log without any figure fails} -body {
    set path [file join $folder empty.log]
    close [open $path w]
    compare::parse_log $path $expected
} -returnCodes error -match glob -result {*empty.log: no leak0_VDD of LS_STK_1}

# figures

# buf_1 at typ: 0.1 and 0.3 nA of leakage, 30 and 5 fC from VDD, each tail at the leakage that
# follows its edge
proc buffer_values {args} {
    dict merge {
        delay_rise 1.3e-10 delay_fall 1.2e-10 low_rise 1.0e-9 high_rise 1.09e-9 low_fall 1.07e-9
        high_fall 1.0e-9 final_rise 1.2 final_fall 0.0 leak0_VDD -1e-10 leak1_VDD -3e-10
        q_rise_VDD -30e-15 q_fall_VDD -5e-15 tail_rise_VDD -3e-10 tail_fall_VDD -1e-10
    } $args
}

proc buffer_figures {args} {
    global corner
    compare::figures $corner [dict get $compare::cells sg13g2_buf_1] [buffer_values {*}$args]
}

test figures-timing {delays and transitions (ps) of each edge, the falling one from its 80 % point} -body {
    set figures [buffer_figures]
    lmap value [list [dict get $figures delay rise] [dict get $figures delay fall] \
        [dict get $figures transition rise] [dict get $figures transition fall]] {format %.1f $value}
} -result {130.0 120.0 90.0 70.0}

test figures-swapped {delays given the other way round are read the other way round} -body {
    set figures [buffer_figures delay_rise 1.2e-10 delay_fall 1.3e-10 low_rise 1.0e-9 high_rise 1.07e-9 \
        low_fall 1.09e-9]
    lmap value [list [dict get $figures delay rise] [dict get $figures delay fall] \
        [dict get $figures transition rise] [dict get $figures transition fall]] {format %.1f $value}
} -result {120.0 130.0 70.0 90.0}

test figures-energy {36 and 6 fJ less 0.2 nA at 1.2 V over 150 ns, 0.036 fJ, and 28.8 fJ of load a cycle} -body {
    set figures [buffer_figures]
    list [format %.3f [dict get $figures energy VDD rise]] [format %.3f [dict get $figures energy VDD fall]] \
        [format %.3f [dict get $figures leakage VDD 0]] [format %.3f [dict get $figures leakage VDD 1]] \
        [format %.2f [dict get $figures load_energy]] [format %.3f [compare::cycle_energy $figures]]
} -result {35.964 5.964 0.100 0.300 28.80 41.928}

# LS_STK_1 at typ: each supply's charge goes with its own voltage, whichever of the two is larger
proc shifter_figures {vdd_rise vddh_rise} {
    global corner
    set values {
        delay_rise 8.9e-10 delay_fall 1.15e-9 low_rise 1.4e-9 high_rise 1.55e-9 low_fall 1.52e-7
        high_fall 1.519e-7 final_rise 2.4 final_fall 1.2 leak0_VDD 0.0 leak1_VDD 0.0 leak0_VDDH 0.0
        leak1_VDDH 0.0 q_fall_VDD 1e-15 q_fall_VDDH -1e-14 tail_rise_VDD 0.0 tail_rise_VDDH 0.0
        tail_fall_VDD 0.0 tail_fall_VDDH 0.0
    }
    dict set values q_rise_VDD $vdd_rise
    dict set values q_rise_VDDH $vddh_rise
    set figures [compare::figures $corner [dict get $compare::cells LS_STK_1] $values]
    list [format %.2f [dict get $figures energy VDD rise]] [format %.2f [dict get $figures energy VDDH rise]] \
        [format %.2f [dict get $figures load_energy]] [dict get $figures swing]
}

test figures-supplies {10 fC from VDD and 50 fC from VDDH, then the other way round} -body {
    list [shifter_figures -1e-14 -5e-14] [shifter_figures -5e-14 -1e-14]
} -result {{12.00 120.00 28.80 {1.2 2.4}} {60.00 24.00 28.80 {1.2 2.4}}}

# the tail current over the leakage that makes one more window add exactly the allowed share
proc excess_at_limit {} {
    set figures [buffer_figures]
    expr {$compare::settle_share * [dict get $figures energy VDD rise] * 1e-15 / (1.2 * $compare::window)}
}

test figures-settled-at {a tail at the allowed share over the leakage passes} -body {
    set tail [expr {-(3e-10 + [excess_at_limit] * 0.999)}]
    format %.3f [expr {100 * [dict get [buffer_figures tail_rise_VDD $tail] settle]}]
} -result 0.999

test figures-settled-past {a tail 1 % past the allowed share fails} -body {
    buffer_figures tail_rise_VDD [expr {-(3e-10 + [excess_at_limit] * 1.01)}]
} -returnCodes error -match glob -result {rise: VDD still draws 2.* nA over its leakage at the end of the window, 1.01 % of the edge's energy in one more window}

test figures-settled-under {a tail below the leakage counts as well} -body {
    buffer_figures tail_fall_VDD [expr {-(1e-10 - [excess_at_limit] * 6.1)}]
} -returnCodes error -match glob -result {fall: VDD still draws * nA over its leakage*}

foreach {name values pattern} {
    final-rise {final_rise 1.0} {rise: the output ends at 1.0 V, not 1.2 V}
    final-fall {final_fall 0.2} {fall: the output ends at 0.2 V, not 0.0 V}
    delay {delay_fall -1e-11} {fall: delay -10.0 ps, transition 70.0 ps}
    transition {high_rise 1.0e-9} {rise: delay 130.0 ps, transition 0.0 ps}
    no-energy {q_rise_VDD 0.0 leak0_VDD 0.0 leak1_VDD 0.0 tail_rise_VDD 0.0} {rise: no energy from any supply}
} {
    test figures-fail-$name "a run with a wrong $name fails" -body {
        buffer_figures {*}$values
    } -returnCodes error -match glob -result $pattern
}

# interpolation

# values rise by 1 along the first index and by 10 along the second
set table [dict create where case label {cell_rise (case)} variables {input_net_transition total_output_net_capacitance} \
    indices {{0.1 0.2 0.4} {0.01 0.03}} values {{1 11} {2 12} {4 14}}]

test interpolate-grid {a grid point gives its own value} -body {
    list [compare::interpolate $table 0.2 0.03] [compare::interpolate $table 0.4 0.01]
} -result {12.0 4.0}

test interpolate-between {a point between four values is bilinear} -body {
    list [format %.4f [compare::interpolate $table 0.15 0.02]] [format %.4f [compare::interpolate $table 0.3 0.025]]
} -result {6.5000 10.5000}

test interpolate-swapped {a table with the load first is read at the same point} -body {
    set swapped [dict create where case label {cell_rise (case)} \
        variables {total_output_net_capacitance input_net_transition} indices {{0.01 0.03} {0.1 0.2 0.4}} \
        values {{1 2 4} {11 12 14}}]
    format %.4f [compare::interpolate $swapped 0.15 0.02]
} -result 6.5000

test interpolate-outside {a point outside the table fails} -body {
    compare::interpolate $table 0.5 0.02
} -returnCodes error -result {case: 0.5 lies outside 0.1 to 0.4}

test interpolate-variable {an unknown variable fails} -body {
    compare::interpolate [dict replace $table variables {related_pin_transition total_output_net_capacitance}] 0.15 0.02
} -returnCodes error -result {case: variable related_pin_transition is not supported}

# the kit's sg13g2_buf_1 at 0.1 ns and 0.02 pF, from the four table values around it:
# u = (0.1 - 0.0966) / (0.174 - 0.0966) and v = (0.02 - 0.001) / (0.0234 - 0.001)
test liberty-buffer {delays and transitions of sg13g2_buf_1 interpolated in the kit's typical Liberty} -body {
    set figures [compare::liberty_figures $typ_liberty sg13g2_buf_1]
    lmap {figure edge} {delay rise delay fall transition rise transition fall} {
        format %.2f [dict get $figures $figure $edge]
    }
} -result {140.11 134.46 91.04 70.81}

test liberty-absent {a cell the Liberty lacks fails} -body {
    compare::liberty_figures $typ_liberty sg13g2_nokit_1
} -returnCodes error -match glob -result {*: no cell sg13g2_nokit_1}

test liberty-arcs {a cell with more than one arc fails} -body {
    compare::liberty_figures $typ_liberty sg13g2_nand2_1
} -returnCodes error -match glob -result {*: sg13g2_nand2_1 has 2 timing arcs, expected one}

# hand check against the kit's Liberty
#
# The bench and the Liberty both come from the kit's models, with extracted or schematic wiring,
# and the kit's own figures differ from such a bench by up to 6 %, so 10 % is allowed. A swapped
# edge is caught on the transitions, which differ by 24 to 27 % between the edges of buf_1, and a
# factor of 2 on every figure.

set liberty_figures [compare::liberty_figures $typ_liberty sg13g2_buf_1]

test hand-committed {the committed report's sg13g2_buf_1 agrees with the kit's Liberty} -body {
    set rows [compare::hand_check [file join $root reports compare.rst] $typ_liberty]
    set largest [tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row 4])}}]]
    list [llength $rows] [expr {$largest <= $compare::check_share}]
} -result {4 1}

test hand-case {the case report passes, with each figure against its own table} -body {
    lmap row [compare::hand_check [case report.rst] $typ_liberty] {
        lassign $row figure edge measured reference deviation
        list $figure $edge $measured [format %.1f $reference] [format %+.1f [expr {100 * $deviation}]]
    }
} -result {{delay rise 134.0 140.1 -4.4} {delay fall 128.4 134.5 -4.5} {transition rise 89.9 91.0 -1.3} {transition fall 69.0 70.8 -2.6}}

# the Liberty's figures with one of them scaled
proc scaled {figure edge factor} {
    set figures $::liberty_figures
    dict set figures $figure $edge [expr {[dict get $figures $figure $edge] * $factor}]
    return $figures
}

foreach {figure edge} {delay rise delay fall transition rise transition fall} {
    foreach {side factor} {over 1.10 under 0.90} {
        test hand-limit-$figure-$edge-$side "$edge $figure at 10 % $side the Liberty passes" -body {
            llength [compare::judge [scaled $figure $edge $factor] $liberty_figures $compare::check_share]
        } -result 4
    }
    foreach {side factor} {over 1.101 under 0.899} {
        test hand-past-$figure-$edge-$side "$edge $figure 10.1 % $side the Liberty fails" -body {
            compare::judge [scaled $figure $edge $factor] $liberty_figures $compare::check_share
        } -returnCodes error -match glob -result "off the kit's Liberty by more than 10 %: $edge $figure *"
    }
}

test hand-double {every figure at twice the Liberty fails on all four} -body {
    set doubled [dict map {figure edges} $liberty_figures {dict map {edge value} $edges {expr {2 * $value}}}]
    catch {compare::judge $doubled $liberty_figures $compare::check_share} message
    regexp -all {\+100\.0 %} $message
} -result 4

test hand-swapped {both edges swapped in the report fail on the transitions} -body {
    compare::hand_check [variant report.rst \
        {sg13g2_buf_1    typ_1p20V_25C    0.00 to 1.20      134.0            128.4            89.9                  69.0} \
        {sg13g2_buf_1    typ_1p20V_25C    0.00 to 1.20      128.4            134.0            69.0                  89.9}] \
        $typ_liberty
} -returnCodes error -match glob -result {off the kit's Liberty by more than 10 %: rise transition 69.0 ps against 91.0 ps (-24.2 %), fall transition 89.9 ps against 70.8 ps (+27.0 %)}

test hand-swapped-transitions {the transitions alone swapped fail} -body {
    compare::hand_check [variant report.rst \
        {134.0            128.4            89.9                  69.0} \
        {134.0            128.4            69.0                  89.9}] \
        $typ_liberty
} -returnCodes error -match glob -result {off the kit's Liberty by more than 10 %: rise transition*fall transition*}

test hand-swapped-delays {the delays alone swapped stay within 10 %, which is why the transitions are held too} -body {
    llength [compare::hand_check [variant report.rst \
        {134.0            128.4            89.9} \
        {128.4            134.0            89.9}] \
        $typ_liberty]
} -result 4

# the case report with the row of sg13g2_buf_1 at typ moved to the first or the last place of its table
proc moved {place} {
    global folder
    set lines [split [read_text [case report.rst]] \n]
    set at [lsearch $lines {sg13g2_buf_1    typ_1p20V_25C    0.00 to 1.20 *}]
    set row [lindex $lines $at]
    set lines [lreplace $lines $at $at]
    set borders [lsearch -all $lines {==============  =*}]
    set target [expr {$place eq "first" ? [lindex $borders 1] + 1 : [lindex $borders 2]}]
    set path [file join $folder moved_$place.rst]
    set handle [open $path w]
    puts -nonewline $handle [join [linsert $lines $target $row] \n]
    close $handle
    return $path
}

test hand-row-order {the row of sg13g2_buf_1 is found first and last among rows of other values} -body {
    set first [compare::report_figures [moved first] sg13g2_buf_1 typ_1p20V_25C]
    set last [compare::report_figures [moved last] sg13g2_buf_1 typ_1p20V_25C]
    list $first [expr {$first eq $last}] [lindex [split [read_text [moved first]] \n] 13] \
        [lindex [split [read_text [moved last]] \n] 18]
} -result {{delay {rise 134.0 fall 128.4} transition {rise 89.9 fall 69.0}} 1 {sg13g2_buf_1    typ_1p20V_25C    0.00 to 1.20      134.0            128.4            89.9                  69.0} {sg13g2_buf_1    typ_1p20V_25C    0.00 to 1.20      134.0            128.4            89.9                  69.0}}

test hand-slow-row {the slow row of the same cell is read on its own} -body {
    compare::report_figures [case report.rst] sg13g2_buf_1 slow_1p08V_125C
} -result {delay {rise 193.1 fall 186.9} transition {rise 139.6 fall 115.0}}

foreach {name from to pattern} {
    no-row {sg13g2_buf_1    typ_1p20V_25C    0.00} {sg13g2_buf_2    typ_1p20V_25C    0.00}
        {*: 0 rows of sg13g2_buf_1 at typ_1p20V_25C in the delay table}
    two-rows {sg13g2_LevelUp  typ_1p20V_25C} {sg13g2_buf_1    typ_1p20V_25C}
        {*: 2 rows of sg13g2_buf_1 at typ_1p20V_25C in the delay table}
    number {89.9                  69.0} {89.9                  6g.0}
        {*: fall transition of sg13g2_buf_1 at typ_1p20V_25C is '6g.0'}
    empty {128.4            89.9} {                 89.9}
        {*: fall delay of sg13g2_buf_1 at typ_1p20V_25C is ''}
    outside {0.00 to 1.20      134.0} {0.00 to 1.20    x 134.0}
        {*report.rst:15: text outside the columns: *}
    column {rise transition (ps)} {rise slew (ps)      }
        {*: the delay table has no column 'rise transition (ps)'}
    section {Delay and output transition} {Delay and output slew      }
        {*: no section 'Delay and output transition'}
    no-table {Rise and fall name the output's edge.} "Rise and fall name the output's edge.\n\nEnergy\n------\n"
        {*: section 'Delay and output transition' has no complete table}
} {
    test hand-fail-$name "a report with a $name fails" -body {
        compare::hand_check [variant report.rst $from $to] $typ_liberty
    } -returnCodes error -match glob -result $pattern
}

test hand-no-report {a missing report fails} -body {
    compare::hand_check [case no_such.rst] $typ_liberty
} -returnCodes error -match glob -result {*no_such.rst: no such file}

test hand-no-liberty {a missing Liberty fails} -body {
    compare::hand_check [case report.rst] [case no_such.lib]
} -returnCodes error -match glob -result {*no_such.lib: no such file}

# tables

test rst-table {a written table reads back as its header and rows} -body {
    set path [file join $folder table.rst]
    set handle [open $path w]
    puts $handle "Case\n----\n\n[compare::rst_table {cell {rise delay (ps)}} {{a 1.0} {long_cell_name 22.5}}]\n"
    close $handle
    compare::rst_section_table $path Case
} -result {{cell {rise delay (ps)}} {{a 1.0} {long_cell_name 22.5}}}

# options

proc run_main {args} {
    set status [catch {compare::main $args} message]
    list $status $message
}

test main-option {an unknown option fails} -body {
    run_main -cell LS_STK_1
} -result {1 {unknown option -cell}}

test main-cell {an unknown cell fails} -body {
    run_main -cells {LS_STK_1 sg13g2_nokit_1}
} -result {1 {unknown cell sg13g2_nokit_1}}

test main-twice {a cell named twice fails} -body {
    run_main -cells {sg13g2_buf_1 sg13g2_buf_1}
} -result {1 {-cells takes a list of distinct cells, not 'sg13g2_buf_1 sg13g2_buf_1'}}

test main-corner {a corner the specification lacks fails} -body {
    run_main -corners {typ_1p20V_25C fast_1p32V_m40C}
} -result {1 {unknown corner fast_1p32V_m40C}}

test main-check-corner {a run without the typical corner, which the hand check reads, fails} -body {
    run_main -corners slow_1p08V_125C
} -result {1 {the hand check needs the corner typ_1p20V_25C}}

test main-netlist {a cell of the library without its extracted netlist fails} -setup {
    set saved $compare::cells
    dict set compare::cells CASE_ABSENT [dict get $compare::cells LS_STK_1]
} -body {
    lassign [run_main -cells {CASE_ABSENT sg13g2_buf_1} -out [file join $folder out]] status message
    list $status [string match "*build/extracted/CASE_ABSENT.spice: no such file (make *)" $message]
} -cleanup {
    set compare::cells $saved
} -result {1 1}

test command-line {the report names the command with a list option quoted} -body {
    compare::command_line {-cells {LS_STK_1 sg13g2_buf_1} -jobs 2}
} -result {tclsh tcl/compare.tcl -cells "LS_STK_1 sg13g2_buf_1" -jobs 2}

cleanupTests
