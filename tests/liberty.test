package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liberty.tcl]
set cases [file join $root tests cases liberty]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc output_table {library cell pin kind} {
    set group [liberty::group [liberty::cell $library $cell] pin $pin]
    set timing [lindex [liberty::groups $group timing] 0]
    lindex [liberty::groups $timing $kind] 0
}

# reading

test read-good {groups, attributes, complex attributes and the pin order of a good file} -body {
    set library [liberty::read_library [case good.lib]]
    set cell [liberty::cell $library CASE_1]
    list [liberty::corner $library] [liberty::voltages $library] \
        [lmap pin [liberty::groups $cell pin] {lindex [dict get $pin value] 0}] \
        [liberty::attribute $library comment] [dict get [lindex [liberty::complex $library define] 0] value] \
        [liberty::attribute [liberty::group $cell pin Y] function] \
        [liberty::attribute [lindex [liberty::groups $cell leakage_power] 0] when]
} -result {typ_reader {VDD 1.2 VSS 0} {A B Y} {a string with spaces, commas; and a colon: here} {stage pin string} {(A * !B) + A' B} {!A B}}

test read-lines {a statement keeps its line after a comment over two lines} -body {
    set library [liberty::read_library [case good.lib]]
    dict get [liberty::group [liberty::cell $library CASE_1] pin Y] where
} -match glob -result {*good.lib:52}

test read-continued {values continued over lines with backslashes are read row by row} -body {
    set library [liberty::read_library [case good.lib]]
    dict get [liberty::table $library [output_table $library CASE_1 Y cell_rise]] values
} -result {{10 11} {20 21} {30 31}}

test read-units {units are scaled to ns, pF, V, pW and pJ} -body {
    liberty::units [liberty::read_library [case good.lib]]
} -result {time 0.001 voltage 1.0 leakage 1000.0 capacitance 0.001 energy 0.001}

foreach {name pattern} {
    truncated.lib {*truncated.lib:49: file ends inside pin (A) opened on line 39}
    garbled_values.lib {*garbled_values.lib:61: '20 21' is not a number}
    missing_comma.lib {*missing_comma.lib:62: expected , or ) in values on line 59, found '30, 31'}
    long_row.lib {*long_row.lib:61: cell_rise (delay_3x2) has a row of 3 values, expected 2}
    missing_semicolon.lib {*missing_semicolon.lib:32: expected ; in area on line 31, found 'pg_pin'}
    open_comment.lib {*open_comment.lib:1: comment is never closed}
    no_such.lib {*no_such.lib: no such file}
} {
    test fail-[file rootname $name] "reading $name fails and names the line" -body {
        liberty::read_library [case $name]
    } -returnCodes error -match glob -result $pattern
}

test cell-missing {a cell that the library lacks fails} -body {
    liberty::cell [liberty::read_library [case good.lib]] CASE_2
} -returnCodes error -match glob -result {*good.lib: no cell CASE_2}

# grid lookup

test lookup-on-grid {a point of the grid gives its own entry} -body {
    set library [liberty::read_library [case good.lib]]
    set table [liberty::table $library [output_table $library CASE_1 Y cell_rise]]
    list [liberty::lookup $table 96.6 23.4] [liberty::lookup $table 174 1] [liberty::lookup $table 18.6 1.0]
} -result {21 30 10}

test lookup-off-grid {a point between grid points fails rather than being interpolated} -body {
    set library [liberty::read_library [case good.lib]]
    liberty::lookup [liberty::table $library [output_table $library CASE_1 Y cell_rise]] 96.6 12
} -returnCodes error -match glob -result {*good.lib:58: 12 is not on index_2 of cell_rise (delay_3x2) (1, 23.4)}

test lookup-units {a point in ns and pF is found on a grid in ps and fF} -body {
    set library [liberty::read_library [case good.lib]]
    liberty::at $library [output_table $library CASE_1 Y cell_rise] 0.0966 0.0234
} -result 21

test lookup-swapped {a template with the load as its first variable is read the right way round} -body {
    set library [liberty::read_library [case good.lib]]
    liberty::at $library [output_table $library CASE_1 Y cell_fall] 0.174 0.001
} -result 42

test lookup-one-index {one-index and scalar tables} -body {
    set library [liberty::read_library [case good.lib]]
    set power [lindex [liberty::groups [liberty::group [liberty::cell $library CASE_1] pin A] internal_power] 0]
    list [liberty::at $library [lindex [liberty::groups $power rise_power] 0] 0.0966 0.0234] \
        [liberty::at $library [lindex [liberty::groups $power fall_power] 0] 0.0966 0.0234]
} -result {1.2 0.7}

# functions

foreach {name text tree} {
    single A {pin A}
    not-prefix !A {not {pin A}}
    not-postfix A' {not {pin A}}
    space-and {A B} {and {pin A} {pin B}}
    and-over-or {A * B + C} {or {and {pin A} {pin B}} {pin C}}
    xor-over-and {A ^ B & C} {and {xor {pin A} {pin B}} {pin C}}
    xor-juxtaposed {A^B C} {and {xor {pin A} {pin B}} {pin C}}
    brackets {!(A | B)'} {not {not {or {pin A} {pin B}}}}
    constant {A + 1} {or {pin A} {constant 1}}
} {
    test function-$name "function \"$text\"" -body {
        liberty::function $text
    } -result $tree
}

foreach {name text pattern} {
    dangling {A +} {*ends where an operand is expected}
    open {(A B} {*'(' is never closed}
    character {A $ B} {*unexpected '$'}
} {
    test function-fail-$name "function \"$text\" fails" -body {
        liberty::function $text
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
