package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl verilog.tcl]
set cases tests/cases/verilog
set runs [file join $root build tests verilog]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc lines {pattern text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# runs the generator from the project root, so that the first line names the Liberty as given
proc generate {name library args} {
    global root runs
    set folder [file join $runs $name]
    file delete -force $folder
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] tcl/verilog.tcl {*}$args $library $folder 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output "" output
    set files [lsort [lmap path [glob -nocomplain -directory $folder *.v] {file tail $path}]]
    list $status $output $files
}

# modules

test write-cells {every cell of the Liberty gets its own file} -body {
    generate cells $cases/cells.lib
} -result {0 {} {INV_CASE.v LS_STK_1.v TEMPLATE_DH.v TRISTATE_CASE.v}}

test write-two-pin {a two-pin cell with one positive-unate arc} -body {
    generate cells $cases/cells.lib
    expr {[read_text [file join $runs cells LS_STK_1.v]] eq [read_text [file join $root $cases expected LS_STK_1.v]]}
} -result 1

test write-supplies-only {a cell without signal pins has its supply ports and no specify block} -body {
    generate cells $cases/cells.lib
    expr {[read_text [file join $runs cells TEMPLATE_DH.v]] eq [read_text [file join $root $cases expected TEMPLATE_DH.v]]}
} -result 1

test write-negative-unate {a negative-unate arc gives an inverting assign and its rise and fall delays} -body {
    generate cells $cases/cells.lib
    set text [read_text [file join $runs cells INV_CASE.v]]
    list [lines {^ *assign } $text] [lines {^ *\(} $text]
} -result {{{assign Y = ~A;}} {{(A => Y) = (0.0456, 0.0321);}}}

test write-three-state {a three-state output, several related pins and the six enable delays} -body {
    generate cells $cases/cells.lib
    set text [read_text [file join $runs cells TRISTATE_CASE.v]]
    list [lines {^ *assign } $text] [lines {^ *\(} $text]
} -result {{{assign Y = (~EN) ? 1'bz : ((A ^ B) & C);}} {{(A *> Y) = (0.11, 0.12);} {(B *> Y) = (0.13, 0.14);} {(C *> Y) = (0.13, 0.14);} {(EN => Y) = (0.21, 0.22, 0.31, 0.21, 0.32, 0.22);}}}

# tools

foreach tool {iverilog yosys} {
    foreach define {0 1} {
        test tools-$tool-$define "$tool reads every module, USE_POWER_PINS [expr {$define ? "set" : "unset"}]" -body {
            generate cells $cases/cells.lib
            set failed {}
            foreach path [lsort [glob -directory [file join $runs cells] *.v]] {
                set flags [expr {$define ? "-DUSE_POWER_PINS" : ""}]
                if {$tool eq "iverilog"} {
                    set status [catch {exec iverilog -g2012 {*}$flags -o /dev/null $path 2>@1} output]
                } else {
                    set status [catch {exec yosys -q -p "read_verilog $flags $path; hierarchy -check" 2>@1} output]
                }
                # the three-state assign draws a notice from yosys that is no fault of the module
                regsub -all -line {^.*Warning: Yosys has only limited support for tri-state logic.*$} $output "" output
                if {$status || [string match -nocase *warning* $output]} {
                    lappend failed [file tail $path] $output
                }
            }
            return $failed
        } -result {}
    }
}

test tools-ports {with USE_POWER_PINS the supplies follow the signal ports in Liberty order} -body {
    generate cells $cases/cells.lib
    set path [file join $runs cells LS_STK_1.v]
    set json [file join $runs cells LS_STK_1.json]
    exec yosys -q -p "read_verilog -DUSE_POWER_PINS $path; write_json $json"
    set ports {}
    foreach {-> name direction} [regexp -all -inline {"(\w+)": \{\s*"direction": "(\w+)"} [read_text $json]] {
        lappend ports $name $direction
    }
    return $ports
} -result {A input Y output VDD inout VDDH inout VSS inout}

# translation

foreach {name text verilog} {
    and-or {A B + !C} {(A & B) | ~C}
    xor-and {A ^ B & C} {(A ^ B) & C}
    or-xor {A + B ^ C} {A | (B ^ C)}
    not-group {(A + B)'} {~(A | B)}
    constant {A * 0} {A & 1'b0}
    chain {A B C} {A & B & C}
} {
    test translate-$name "Liberty \"$text\" in Verilog" -body {
        verilog::translate $text {A B C} test
    } -result $verilog
}

# inputs that must fail

test fail-off-grid {a point off the grid fails and writes no file} -body {
    generate off_grid $cases/cells.lib -transition 0.05
} -match glob -result {1 {verilog: *cells.lib:*: 0.05 is not on index_1 of cell_rise (delay_3x2) (0.0186, 0.0966, 0.174)} {}}

test fail-unknown-pin {a function that reads a pin the cell lacks fails} -body {
    generate unknown_pin $cases/unknown_pin.lib
} -match glob -result {1 {verilog: *unknown_pin.lib:*: function "!A + Q" reads Q, which is no input of the cell} {}}

test fail-no-function {an output without a function fails} -body {
    generate no_function $cases/no_function.lib
} -match glob -result {1 {verilog: *no_function.lib:*: output Y has no function} {}}

test fail-missing {a missing Liberty fails} -body {
    generate missing $cases/no_such.lib
} -match glob -result {1 {verilog: *no_such.lib: no such file} {}}

test fail-truncated {a truncated Liberty fails} -body {
    generate truncated tests/cases/liberty/truncated.lib
} -match glob -result {1 {verilog: *truncated.lib:49: file ends inside*} {}}

# committed views

test committed-views {verilog/ holds exactly what the generator writes from the committed typical Liberty} -body {
    lassign [generate committed lib/ifstack_typ_1p20V_25C.lib] status output files
    set committed [lsort [lmap path [glob -nocomplain -directory [file join $root verilog] *.v] {file tail $path}]]
    set differ {}
    foreach name $files {
        if {[read_text [file join $runs committed $name]] ne [read_text [file join $root verilog $name]]} {
            lappend differ $name
        }
    }
    list $status [expr {$files eq $committed}] $differ
} -result {0 1 {}}


cleanupTests
