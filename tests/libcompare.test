package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl libcompare.tcl]
set cases [file join $root tests cases libcompare]
set folder [file join $root build tests libcompare]
file mkdir $folder

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc run_compare {before after} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root tcl libcompare.tcl] $before $after 2>@1} output]
    list $status [string trim [regsub {\nchild process exited abnormally$} $output ""]]
}

# a copy of a case with one piece of text replaced, which must occur exactly once
proc variant {name from to} {
    set text [read_text [case $name]]
    set first [string first $from $text]
    if {$first < 0 || [string last $from $text] != $first} {
        error "'$from' is not found exactly once in $name"
    }
    global folder
    set path [file join $folder variant_$name]
    set handle [open $path w]
    puts -nonewline $handle [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
    close $handle
    return $path
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc lines {args} {
    join $args \n
}

# status, number of lines, whether the first line names the text given, and the summary
proc outcome {before after named} {
    lassign [run_compare $before $after] status output
    set lines [split $output \n]
    list $status [llength $lines] [string match "*$named*" [lindex $lines 0]] [lindex $lines end]
}

# equal files

test equal-base {a file compared with itself passes} -body {
    run_compare [case base.lib] [case base.lib]
} -result {0 {libcompare: 6 tables, 31 values, 0 out of tolerance}}

test equal-written {an area written with a trailing zero passes} -body {
    run_compare [case base.lib] [variant base.lib {area : 7.2576;} {area : 7.25760;}]
} -cleanup {
    file delete [file join $folder variant_base.lib]
} -result {0 {libcompare: 6 tables, 31 values, 0 out of tolerance}}

# table values: cell_rise is the first table and fall_power the last

set summary_pass {libcompare: 6 tables, 31 values, 0 out of tolerance}
set summary_fail {libcompare: 6 tables, 31 values, 1 out of tolerance}

foreach {name from to status description} {
    delay-share-over-up {"0.1, 0.5"} {"0.1, 0.50505"} 1 {0.5 ns in cell_rise 1.01 % larger fails}
    delay-share-over-down {"0.1, 0.5"} {"0.1, 0.49495"} 1 {0.5 ns in cell_rise 1.01 % smaller fails}
    delay-share-under-up {"0.1, 0.5"} {"0.1, 0.50495"} 0 {0.5 ns in cell_rise 0.99 % larger passes}
    delay-share-under-down {"0.1, 0.5"} {"0.1, 0.49505"} 0 {0.5 ns in cell_rise 0.99 % smaller passes}
    delay-floor-over-up {"0.05, 0.2"} {"0.05101, 0.2"} 1 {0.05 ns in cell_rise 1.01 ps larger fails}
    delay-floor-over-down {"0.05, 0.2"} {"0.04899, 0.2"} 1 {0.05 ns in cell_rise 1.01 ps smaller fails}
    delay-floor-under-up {"0.05, 0.2"} {"0.05099, 0.2"} 0 {0.05 ns in cell_rise 0.99 ps larger passes}
    delay-floor-under-down {"0.05, 0.2"} {"0.04901, 0.2"} 0 {0.05 ns in cell_rise 0.99 ps smaller passes}
    energy-floor-over-up {"0.002, 0.0021"} {"0.002101, 0.0021"} 1 {2 fJ in fall_power 0.101 fJ larger fails}
    energy-floor-over-down {"0.002, 0.0021"} {"0.001899, 0.0021"} 1 {2 fJ in fall_power 0.101 fJ smaller fails}
    energy-floor-under-up {"0.002, 0.0021"} {"0.002099, 0.0021"} 0 {2 fJ in fall_power 0.099 fJ larger passes}
    energy-floor-under-down {"0.002, 0.0021"} {"0.001901, 0.0021"} 0 {2 fJ in fall_power 0.099 fJ smaller passes}
    transition-share-over {"0.07, 0.6"} {"0.07, 0.6061"} 1 {0.6 ns in rise_transition 1.02 % larger fails}
    energy-share-over {"0.0045, 0.0046"} {"0.0045, 0.00471"} 1 {4.6 fJ in rise_power 0.11 fJ larger fails}
} {
    set table [lindex [regexp -inline {in (\w+)} $description] 1]
    if {$status} {
        set expected [list 1 2 1 $summary_fail]
    } else {
        set expected [list 0 1 0 $summary_pass]
    }
    test value-$name $description -body {
        outcome [case base.lib] [variant base.lib $from $to] "$table at ("
    } -cleanup {
        file delete [file join $folder variant_base.lib]
    } -result $expected
}

test value-line {the line of a value out of tolerance gives the row, the point and both values} -body {
    lassign [run_compare [case base.lib] [variant base.lib {"0.1, 0.5"} {"0.1, 0.506"}]] status output
    lindex [split $output \n] 0
} -cleanup {
    file delete [file join $folder variant_base.lib]
} -match glob -result {*variant_base.lib:31: cell (CASE_BUF) pin (Y) timing (related_pin A, timing_sense positive_unate)\
    cell_rise at (0.0966, 0.0234): 0.5 before, 0.506 after, off by +0.006 (+1.2 %), allowed 0.005}

# scalars

foreach {name from to status description} {
    capacitance-over {capacitance : 0.0028;} {capacitance : 0.002829;} 1 {a pin capacitance 1.04 % larger fails}
    capacitance-under {capacitance : 0.0028;} {capacitance : 0.002773;} 0 {a pin capacitance 0.96 % smaller passes}
    leakage-over {value : 150;} {value : 148.4;} 1 {a leakage_power value 1.07 % smaller fails}
    cell-leakage-over {cell_leakage_power : 150;} {cell_leakage_power : 151.6;} 1 {cell_leakage_power 1.07 % larger fails}
    leakage-zero {value : 0;} {value : 0.001;} 1 {a leakage of 0 that moves at all fails}
    area-changed {area : 7.2576;} {area : 7.2577;} 1 {an area that moves at all fails}
} {
    test scalar-$name $description -body {
        lassign [run_compare [case base.lib] [variant base.lib $from $to]] status output
        list $status [lindex [split $output \n] end]
    } -cleanup {
        file delete [file join $folder variant_base.lib]
    } -result [list $status [expr {$status ? $summary_fail : $summary_pass}]]
}

# units

foreach {name from to status description} {
    delay-over-up {"50, 200"} {"51.01, 200"} 1 {50 ps in a library in ps 1.01 ps larger fails}
    delay-over-down {"50, 200"} {"48.99, 200"} 1 {50 ps in a library in ps 1.01 ps smaller fails}
    delay-within {"50, 200"} {"49.01, 200"} 0 {50 ps in a library in ps 0.99 ps smaller passes}
    energy-over {"2, 2.1"} {"2.101, 2.1"} 1 {2 fJ in a library in fF and V 0.101 fJ larger fails}
    energy-within {"2, 2.1"} {"2.099, 2.1"} 0 {2 fJ in a library in fF and V 0.099 fJ larger passes}
} {
    test units-$name $description -body {
        lassign [run_compare [case units.lib] [variant units.lib $from $to]] status output
        list $status [lindex [split $output \n] end]
    } -cleanup {
        file delete [file join $folder variant_units.lib]
    } -result [list $status "libcompare: 2 tables, 9 values, $status out of tolerance"]
}

test units-differ {libraries in different units fail} -body {
    run_compare [case base.lib] [case units.lib]
} -match glob -result {1 {libcompare: *units.lib: time unit is not that of *base.lib}}

# structure

test cell-missing-after {a cell that the new file lacks fails} -body {
    run_compare [case base.lib] [case no_tie.lib]
} -match glob -result [list 1 [lines {*base.lib:44: cell (CASE_TIE) is missing from *no_tie.lib} \
    {libcompare: 6 tables, 28 values, 0 out of tolerance, 1 not matched}]]

test cell-missing-before {a cell that only the new file has fails} -body {
    run_compare [case no_tie.lib] [case base.lib]
} -match glob -result [list 1 [lines {*base.lib:44: cell (CASE_TIE) is missing from *no_tie.lib} \
    {libcompare: 6 tables, 28 values, 0 out of tolerance, 1 not matched}]]

test table-missing-after {a table that the new file lacks fails} -body {
    run_compare [case base.lib] [case no_fall_power.lib]
} -match glob -result [list 1 [lines {*base.lib:40: cell (CASE_BUF) pin (Y) internal_power (related_pin A,\
    related_pg_pin VDD) fall_power is missing from *no_fall_power.lib} \
    {libcompare: 5 tables, 27 values, 0 out of tolerance, 1 not matched}]]

test table-missing-before {a table that only the new file has fails} -body {
    run_compare [case no_fall_power.lib] [case base.lib]
} -match glob -result [list 1 [lines {*base.lib:40: * fall_power is missing from *no_fall_power.lib} \
    {libcompare: 5 tables, 27 values, 0 out of tolerance, 1 not matched}]]

test pin-missing {a pin that the new file lacks fails} -body {
    run_compare [case base.lib] [variant base.lib {pin (A) { direction : input; capacitance : 0.0028; }} {}]
} -cleanup {
    file delete [file join $folder variant_base.lib]
} -match glob -result [list 1 [lines {*base.lib:24: cell (CASE_BUF) pin (A) is missing from *variant_base.lib} \
    {libcompare: 6 tables, 30 values, 0 out of tolerance, 1 not matched}]]

test arc-missing {an arc of another timing_sense fails on both sides} -body {
    lassign [run_compare [case base.lib] [variant base.lib positive_unate negative_unate]] status output
    set pattern {timing \(related_pin A, timing_sense \w+\) is missing}
    list $status [lmap line [split $output \n] {regexp $pattern $line}]
} -cleanup {
    file delete [file join $folder variant_base.lib]
} -result {1 {1 1 0}}

test axes-differ {a table with another index_2 fails and names both axes} -body {
    run_compare [case base.lib] [case axes.lib]
} -match glob -result [list 1 [lines {*axes.lib:31: cell (CASE_BUF) pin (Y) timing (related_pin A, timing_sense\
    positive_unate) cell_rise index_2 (0.001, 0.0234) in *base.lib, (0.001, 0.03) in *axes.lib} \
    {libcompare: 5 tables, 27 values, 0 out of tolerance, 1 not matched}]]

test axes-rounding {an index that differs in the eighth digit is the same axis} -body {
    run_compare [case base.lib] [variant axes.lib {"0.001, 0.03"} {"0.001, 0.02340001"}]
} -cleanup {
    file delete [file join $folder variant_axes.lib]
} -result {0 {libcompare: 6 tables, 31 values, 0 out of tolerance}}

test group-unknown {a table kind the check does not compare fails} -body {
    lassign [run_compare [case base.lib] [variant base.lib {timing_sense : positive_unate;} \
        {timing_sense : positive_unate; rise_constraint (delay_2x2) { values ("1, 1", "1, 1"); }}]] status output
    list $status [lindex [split $output \n] 0]
} -cleanup {
    file delete [file join $folder variant_base.lib]
} -match glob -result {1 {*variant_base.lib:30: * rise_constraint (delay_2x2) is not compared}}

test corner-differs {another operating condition fails} -body {
    lassign [run_compare [case base.lib] [variant base.lib typ_case slow_case]] status output
    list $status [lindex [split $output \n] 0]
} -cleanup {
    file delete [file join $folder variant_base.lib]
} -match glob -result {1 {*variant_base.lib: operating conditions 'slow_case', not 'typ_case' as in *base.lib}}

# unreadable files

foreach {name before after pattern} {
    missing-after base.lib no_such.lib {libcompare: *no_such.lib: no such file}
    missing-before no_such.lib base.lib {libcompare: *no_such.lib: no such file}
    empty empty.lib base.lib {libcompare: *empty.lib: not one library group}
    garbled base.lib garbled.lib {libcompare: *garbled.lib:31: 'O.5' is not a number}
    truncated base.lib truncated.lib {libcompare: *truncated.lib:30: file ends inside timing () opened on line 28}
} {
    test file-$name "comparing $before with $after fails" -body {
        run_compare [case $before] [case $after]
    } -match glob -result [list 1 $pattern]
}

test arguments {one file alone fails} -body {
    catch {exec [info nameofexecutable] [file join $root tcl libcompare.tcl] [case base.lib] 2>@1} output
} -result 1

# before and after the faster characterisation: the committed libraries against build/lib

foreach corner {typ_1p20V_25C slow_1p08V_125C} name {typ slow} {
    test before-after-$name "build/lib/ifstack_$corner.lib is within tolerance of the library before" -body {
        lassign [run_compare [file join $root tests cases char before ifstack_$corner.lib] \
            [file join $root build lib ifstack_$corner.lib]] status output
        list $status [regexp {^libcompare: [1-9]\d* tables, \d+ values, 0 out of tolerance$} $output]
    } -result {0 1}
}

cleanupTests
