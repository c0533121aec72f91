package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl char.tcl]
source [file join $root tcl liberty.tcl]
set cases [file join $root tests cases char]

proc case {name} {
    global cases
    return [file join $cases $name]
}

set corner [dict create process tt vdd 1.2 temp 25 res typ cap typ params {vddh 2.4 vddio 3.3}]
set char::corners_read [dict create case_corner $corner]

# case cells

# a shifter from VDD up to the domain between VDD and VDDH
proc shifter {} {
    set pins {A {power VDD ground VSS} Y {power VDDH ground VDD function A}}
    dict create cell CASE_SHIFT ports {A Y VDD VDDH VSS} supplies {VDD VDDH VSS} inputs A outputs Y \
        pins $pins entry [dict create pins $pins shifter {type LH data A input {1.08 1.22} output {2.16 2.44}}]
}

proc logic {inputs function} {
    set pins {}
    foreach input $inputs {
        dict set pins $input {power VDD ground VSS}
    }
    dict set pins Y [dict create power VDD ground VSS function $function]
    dict create cell CASE_LOGIC ports [concat $inputs Y VDD VSS] supplies {VDD VSS} inputs $inputs \
        outputs Y pins $pins entry [dict create pins $pins]
}

proc tie {} {
    dict create cell CASE_TIE ports {VDD VSS} supplies {VDD VSS} inputs {} outputs {} pins {} \
        entry {pins {}}
}

# the two log lines of one edge run of the shifter, with keys replaced as given
proc values {rising args} {
    dict merge [dict create delay 5e-10 t20 6e-10 t80 7e-10 final [expr {$rising ? 2.4 : 1.2}] \
        window 4e-8 q_in -3e-15 q_vvdd 1e-14 q_vvddh -5e-14 q_vvss 4e-14] $args
}

proc edge {id rising args} {
    dict merge [dict create id $id kind edge state [list A [expr {!$rising}]] input A output Y \
        sense positive_unate rising $rising slew 0.0966 load 0.0234 timing 1 energy 1] $args
}

# an entry ready to finish on a two by two grid. Delay grows with slew and load, every supply
# draws 1 nA at rest except VDD, which draws none, and every edge takes 10 fC from each supply.
proc synthetic {description} {
    global corner
    set slews {0.0186 0.0966}
    set loads {0.001 0.0234}
    set arcs [char::arcs $description]
    set id 0
    set runs [char::leak_runs $description id]
    lappend runs {*}[char::edge_runs $arcs [char::grid $slews $loads] id]
    set voltages {}
    foreach supply [dict get $description supplies] {
        dict set voltages $supply [char::voltage $corner $supply]
    }
    set results {}
    foreach run $runs {
        set values {}
        if {[dict get $run kind] eq "leak"} {
            foreach supply [dict get $description supplies] {
                dict set values current_$supply [expr {$supply eq "VDD" ? 0.0 : -1e-9}]
            }
        } else {
            lassign [char::levels $corner $description [dict get $run output]] low high
            set out_rising [expr {[dict get $run rising] == ([dict get $run sense] eq "positive_unate")}]
            set delay [expr {(0.5 + [dict get $run slew] + [dict get $run load]) * 1e-9}]
            set values [dict create delay $delay t20 $delay t80 [expr {$delay + 1e-10}] \
                final [expr {$out_rising ? $high : $low}] window 4e-8 q_in -3e-15]
            foreach supply [dict get $description supplies] {
                dict set values q_[char::source_name $supply] -1e-14
            }
        }
        dict set results [dict get $run id] $values
    }
    dict create cell [dict get $description cell] corner_name case_corner description $description \
        arcs $arcs slews $slews loads $loads voltages $voltages area 12.0 runs $runs \
        results $results sessions {} next $id
}

# the entry with one more edge run at the point of an existing one, placed first or last
proc with_side {entry like order values} {
    set runs [dict get $entry runs]
    set run [lindex $runs [lsearch -exact -index 1 $runs $like]]
    set id [expr {[dict get $entry next] + 1}]
    dict set run id $id
    dict set run state A 0
    set runs [expr {$order eq "first" ? [linsert $runs 0 $run] : [concat $runs [list $run]]}]
    dict set entry runs $runs
    dict set entry results $id [dict merge [dict get $entry results $like] $values]
    dict set entry next $id
    return $entry
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# groups of one kind in Liberty text, as name and body lines
proc groups {text kind} {
    set found {}
    set name ""
    foreach line [split $text \n] {
        if {$name eq "" && [regexp "^\\s*$kind \\((\[^)\]*)\\) \\x7b\$" $line -> name]} {
            set body {}
            set depth 1
            continue
        }
        if {$name eq ""} continue
        incr depth [regexp -all {\{} $line]
        incr depth -[regexp -all {\}} $line]
        if {$depth == 0} {
            dict set found $name $body
            set name ""
        } else {
            lappend body $line
        }
    }
    if {$name ne ""} {
        error "$kind ($name) is never closed"
    }
    return $found
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# supplies, shifter cells, pins without related pins and negative zeros of a library
proc structure {text} {
    set maps [regexp -all -inline -line {^  voltage_map \((\w+), (\S+)\);$} $text]
    set voltages {}
    foreach {-> supply value} $maps {
        dict set voltages $supply $value
    }
    set used {}
    set shifters {}
    set unrelated {}
    dict for {cell body} [groups $text cell] {
        set body [join $body \n]
        lappend used {*}[dict keys [groups $body pg_pin]]
        if {[regexp -line {^\s*is_level_shifter : true;$} $body]} {
            lappend shifters $cell
        }
        dict for {pin lines} [groups $body pin] {
            foreach key {related_power_pin related_ground_pin} {
                if {![regexp -line "^\\s*$key : \\w+;\$" [join $lines \n]]} {
                    lappend unrelated $cell/$pin/$key
                }
            }
        }
    }
    list $voltages [lsort -unique $used] $shifters $unrelated [regexp -all {(^|[^\w.])-0([^.\d]|$)} $text]
}

proc run_char {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root tcl char.tcl] {*}$args 2>@1} output]
    list $status [string trim [regsub {\nchild process exited abnormally$} $output ""]]
}

# corners

test corners-read {two corners among other tables are read with their defaults and parameters} -body {
    set corners [char::read_corners [case corners.toml]]
    list [dict keys $corners] [lmap key {process vdd temp res cap params} {dict get $corners fast_1p32V_m40C $key}] \
        [lmap key {process vdd temp res cap params} {dict get $corners slow_1p08V_125C $key}]
} -result {{fast_1p32V_m40C slow_1p08V_125C} {ff 1.32 -40 typ typ {vddh 2.64 vddio 3.6}} {ss 1.08 125 wcs wcs {}}}

test corners-locked {the locked limits give exactly the typical and slow corners} -body {
    set corners [char::read_corners [file join $root signoff ifstack.limits.toml]]
    list [dict keys $corners] [lmap name [dict keys $corners] {dict get $corners $name params vddh}] \
        [lmap name [dict keys $corners] {dict get $corners $name process}]
} -result {{typ_1p20V_25C slow_1p08V_125C} {2.4 2.16} {tt ss}}

foreach {name pattern} {
    corner_no_vdd.toml {*corner_no_vdd.toml:7: corner without vdd}
    corner_temp_garbled.toml {*corner_temp_garbled.toml:1: temp is not a number}
    corner_process_nokit.toml {*corner_process_nokit.toml:1: unknown process 'nokit'}
    corner_unreadable.toml {*corner_unreadable.toml:4: unreadable line 'vdd 1.2'}
    corner_none.toml {*corner_none.toml: no \[\[corner\]\]}
    corner_single.toml {*corner_single.toml: no \[\[corner\]\]}
    corner_twice.toml {*corner_twice.toml:7: *typ_1p20V_25C*}
    no_such.toml {*no_such.toml: no such file}
} {
    test corners-fail-[file rootname $name] "reading $name fails" -body {
        char::read_corners [case $name]
    } -returnCodes error -match glob -result $pattern
}

test corners-temp-bare {a temperature with a unit and no quotes fails} -body {
    set path [file join [temporaryDirectory] temp_bare.toml]
    set handle [open $path w]
    puts $handle "\[\[corner\]\]\nname = \"typ_1p20V_25C\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25C"
    close $handle
    char::read_corners $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*temp_bare.toml:5: unreadable value '25C'}

test corners-supply-missing {a supply whose parameter the corner lacks fails} -body {
    char::voltage {vdd 1.2 params {vddh 2.4}} VDDIO
} -returnCodes error -result {corner has no parameter vddio for VDDIO}

# ports and directions

test ports-continued {the ports of a .subckt line continued over two lines} -body {
    list [char::read_ports [case cells.spice] CASE_BUF] [char::read_ports [case cells.spice] CASE_SHIFT]
} -result {{A Y VDD VSS} {A Y VDD VDDH VSS}}

test ports-missing {a cell without a .subckt fails} -body {
    char::read_ports [case cells.spice] CASE_ABSENT
} -returnCodes error -match glob -result {*cells.spice: no .subckt CASE_ABSENT}

test ports-no-file {a missing netlist fails} -body {
    char::read_ports [case no_such.spice] CASE_BUF
} -returnCodes error -match glob -result {*no_such.spice*}

test directions-read {directions of a *.PININFO line continued over two lines} -body {
    list [char::read_directions [case cells.cdl] CASE_BUF] [char::read_directions [case cells.cdl] CASE_SHIFT]
} -result {{A input Y output VDD inout VSS inout} {A input Y output VDD inout VDDH inout VSS inout}}

test directions-missing {a cell without *.PININFO fails} -body {
    char::read_directions [case cells.cdl] CASE_NOINFO
} -returnCodes error -match glob -result {*cells.cdl: no \*.PININFO for CASE_NOINFO}

test directions-garbled {a pin word with an unknown direction fails} -body {
    char::read_directions [case cells.cdl] CASE_GARBLED
} -returnCodes error -match glob -result {*cells.cdl: unreadable pin 'Y:X' of CASE_GARBLED}

test directions-absent-cell {a cell the schematic lacks fails} -body {
    char::read_directions [case cells.cdl] CASE_ABSENT
} -returnCodes error -match glob -result {*no \*.PININFO for CASE_ABSENT}

# cell description

set buffer_pins {A {power VDD ground VSS} Y {power VDD ground VSS function A}}

proc describe {cell pins} {
    dict set cells::cells $cell [dict create pins $pins]
    char::describe $cell [case cells.spice] [case cells.cdl]
}

test describe-shifter {a shifter's supplies, inputs and outputs} -setup {
    set saved $cells::cells
} -body {
    set description [describe CASE_SHIFT {A {power VDD ground VSS} Y {power VDDH ground VDD function A}}]
    lmap key {ports supplies inputs outputs} {dict get $description $key}
} -cleanup {
    set cells::cells $saved
} -result {{A Y VDD VDDH VSS} {VDD VDDH VSS} A Y}

test describe-not-described {a cell absent from spec/cells.tcl fails} -body {
    char::describe CASE_BUF [case cells.spice] [case cells.cdl]
} -returnCodes error -result {CASE_BUF is not described in spec/cells.tcl}

foreach {name cell pins pattern} [list \
    port-undescribed CASE_BUF {Y {power VDD ground VSS function A}} {CASE_BUF: pin A is not described in spec/cells.tcl} \
    pin-not-port CASE_BUF [concat $buffer_pins {Z {power VDD ground VSS function A}}] {CASE_BUF: spec/cells.tcl describes pins that are not ports} \
    power-not-port CASE_BUF {A {power VDDH ground VSS} Y {power VDD ground VSS function A}} {CASE_BUF: power pin of A is not a port} \
    inout CASE_INOUT $buffer_pins {CASE_INOUT: pin A is inout, which is not characterised} \
    no-function CASE_BUF {A {power VDD ground VSS} Y {power VDD ground VSS}} {CASE_BUF: output Y has no function} \
    no-direction CASE_NODIR $buffer_pins {CASE_NODIR: port Y has no direction in *cells.cdl} \
] {
    test describe-fail-$name "a description that does not match the netlist fails: $name" -setup {
        set saved $cells::cells
    } -body {
        describe $cell $pins
    } -cleanup {
        set cells::cells $saved
    } -returnCodes error -match glob -result $pattern
}

test describe-restored {the case cells leave spec/cells.tcl as it was} -body {
    lsort [dict keys $cells::cells]
} -result {LS_STK_1 LS_UP_HV_1 TEMPLATE_DH}

# functions and arcs

test arcs-buffer {a buffer has one positive unate arc without side inputs} -body {
    char::arcs [logic A A]
} -result {{input A output Y sense positive_unate sides {{}}}}

test arcs-inverter {an inverter is negative unate} -body {
    char::arcs [logic A !A]
} -result {{input A output Y sense negative_unate sides {{}}}}

test arcs-and {each input of an AND follows with the other one high, its only side state} -body {
    char::arcs [logic {A B} A*B]
} -result {{input A output Y sense positive_unate sides {{B 1}}} {input B output Y sense positive_unate sides {{A 1}}}}

test arcs-or-nand {sides of an OR and a NAND written with the other operators} -body {
    list [lmap arc [char::arcs [logic {A B} A|B]] {dict get $arc sides}] \
        [lmap arc [char::arcs [logic {A B} !(A&B)]] {dict get $arc sense}]
} -result {{{{B 0}} {{A 0}}} {negative_unate negative_unate}}

test arcs-xor {a non-unate XOR fails} -body {
    char::arcs [logic {A B} A^B]
} -returnCodes error -result {CASE_LOGIC: A to Y is not unate}

test arcs-unknown-pin {a function naming a pin that is no input fails} -body {
    char::arcs [logic {A B} A*C]
} -returnCodes error -result {function 'A*C' names C, which is no input}

test function-adjacent {two names without an operator fail} -body {
    char::evaluate {A B} {A 1 B 1}
} -returnCodes error -result {function 'A B': write the AND of A and B as *}

test function-symbol {an unknown symbol fails} -body {
    char::evaluate {A'} {A 1}
} -returnCodes error -result {function 'A'': unknown symbol '''}

test function-precedence {NOT binds before AND and AND before OR} -body {
    list [lmap assignment {{A 1 B 1 C 1} {A 1 B 1 C 0} {A 0 B 1 C 0}} {char::evaluate {!A*B+C*A} $assignment}] \
        [char::evaluate {A+B*C} {A 1 B 0 C 0}] [char::evaluate {(A+B)*C} {A 1 B 0 C 0}]
} -result {{1 0 1} 1 0}

# input ramp and decks

test ramp-full {a 0.0966 ns transition is a full ramp of 0.161 ns} -body {
    lassign [char::ramp 0.0 1.2 1 0.0966] wave end
    set points [string trim $wave {[ ]}]
    list [format %.4g [expr {([lindex $points 4] - [lindex $points 2]) * 1e9}]] \
        [format %.4g [expr {($end - $char::edge_start) * 1e9}]] [lmap index {1 3 5 7} {lindex $points $index}]
} -result {0.161 0.161 {0.0 0.0 1.2 1.2}}

test ramp-falling {a falling ramp starts at the high rail} -body {
    lassign [char::ramp 1.2 2.4 0 0.0966] wave
    lmap index {1 3 5 7} {lindex [string trim $wave {[ ]}] $index}
} -result {2.4 2.4 1.2 1.2}

test deck-thresholds {an edge run measures at half and at 20 and 80 % of each pin's own swing} -body {
    global corner
    set lines [char::run_lines $corner [shifter] [edge 3 1]]
    set found {}
    foreach pattern {
        {trig v\(a\) val=(\S+) rise=1 targ v\(y\) val=(\S+) rise=1}
        {t20 when v\(y\)=(\S+) rise=1}
        {t80 when v\(y\)=(\S+) rise=1}
        {(?n)^alter cy = (\S+)$}
    } {
        foreach value [lrange [regexp -inline $pattern [join $lines \n]] 1 end] {
            lappend found [format %.4g $value]
        }
    }
    return $found
} -result {0.6 1.8 1.44 2.16 2.34e-14}

test deck-falling {an input falling through a positive arc measures the output falling} -body {
    global corner
    set lines [char::run_lines $corner [shifter] [edge 3 0]]
    regexp -all -line {^meas tran \w+ .* fall=1$} [join $lines \n]
} -result 3

test deck-leak-time {a leakage run ends with its analysis time} -body {
    global corner
    lindex [char::run_lines $corner [shifter] {id 2 kind leak state {A 1}}] end
} -result {rusage time}

test deck-leak {a leakage run prints the current of every supply} -body {
    global corner
    set lines [char::run_lines $corner [shifter] {id 2 kind leak state {A 1}}]
    lsearch -all -inline -regexp $lines {^echo}
} -result {{echo "char 2 current_VDD $&i_vvdd"} {echo "char 2 current_VDDH $&i_vvddh"} {echo "char 2 current_VSS $&i_vvss"}}

test deck-text {a deck opens with its title and holds its runs inside one .control block} -body {
    global corner
    set text [char::deck $corner case_corner [shifter] [case cells.spice] [list {id 1 kind leak state {A 0}} [edge 3 1]]]
    set lines [split [string trim $text] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines .control]] [llength [lsearch -all $lines .endc]] \
        [lrange $lines end-2 end] [llength [lsearch -all -regexp $lines {^echo "char 3 }]]
} -result {{* characterisation of CASE_SHIFT at case_corner} 1 1 {quit .endc .end} 2}

test deck-stop {a timing run stops at 90 % of the output's swing, past its last threshold} -body {
    global corner
    lmap rising {1 0} {
        set line [lsearch -inline -regexp [char::run_lines $corner [shifter] [edge 3 $rising]] {^stop when}]
        regexp {^stop when v\(y\) ([<>]) (\S+)$} $line -> sense value
        list $sense [format %.4g $value]
    }
} -result {{> 2.28} {< 1.32}}

test deck-stop-cleared {the stop and the saved vectors are cleared after each analysis, and its time printed} -body {
    global corner
    set lines [char::run_lines $corner [shifter] [edge 3 1]]
    list [lsearch -all -regexp $lines {^tran }] [lsearch -all -exact $lines {delete all}] [llength $lines] \
        [lsearch -all -exact $lines {rusage time}]
} -result {{4 13} {10 21} 23 {11 22}}

test deck-saves {timing saves the input and output, energy the output and every source it integrates} -body {
    global corner
    lsearch -all -inline -regexp [char::run_lines $corner [shifter] [edge 3 1]] {^save }
} -result {{save v(a) v(y)} {save v(y) i(va) i(vvdd) i(vvddh) i(vvss)}}

test deck-timing-only {a run without its energy window has one analysis and prints no charge} -body {
    global corner
    set lines [char::run_lines $corner [shifter] [edge 3 1 energy 0]]
    list [llength [lsearch -all -regexp $lines {^tran }]] [llength [lsearch -all -regexp $lines {integ}]] \
        [lindex $lines end-3] [lindex $lines end]
} -result {1 0 {echo "char 3 delay $&delay t20 $&t20 t80 $&t80"} {rusage time}}

test deck-solver {the deck asks for gear and a tight reltol, and leaves KLU out} -body {
    global corner
    set text [char::deck $corner case_corner [shifter] [case cells.spice] [list [edge 3 1]]]
    lsearch -all -inline -regexp [split $text \n] {^\.option}
} -result {{.option method=gear reltol=1e-4}}

# log parsing

set log_runs [list {id 1 kind leak state {A 0}} {id 2 kind leak state {A 1}} [edge 3 1] [edge 4 0]]

test log-good {every run of a good log gives its values} -body {
    set results [char::parse_log [case good.log] $log_runs]
    list [dict keys $results] [dict get $results 2 current_VDDH] [dict keys [dict get $results 3]] \
        [dict get $results 4 final]
} -result {{1 2 3 4} -4.57453E-09 {delay t20 t80 window final q_in q_vvdd q_vvddh q_vvss} 1.2}

foreach {name pattern} {
    run_missing.log {*run_missing.log: no result for run 4}
    failed_measure.log {*failed_measure.log:20: unreadable line 'char 3 window *final  q_in *'}
    shifted.log {*shifted.log:21: run 4 gives 't20' for delay}
    unknown_run.log {*unknown_run.log:21: unknown run 7}
    repeated_key.log {*repeated_key.log:23: run 4 gives window twice}
    no_such.log {*no_such.log: no such file}
} {
    test log-fail-[file rootname $name] "parsing $name fails" -body {
        char::parse_log [case $name] $log_runs
    } -returnCodes error -match glob -result $pattern
}

test log-fail-timestep {a log in which a transient stopped on its time step fails} -body {
    char::parse_log [case timestep.log] $log_runs
} -returnCodes error -match glob -result {*timestep.log:19: ngspice reports: Error: Transient op failed, timestep too small}

# session time

test session-time {the session's time is ngspice's own elapsed time} -body {
    char::session_time [case elapsed.log]
} -result 100.875

test session-time-missing {a log without the elapsed time fails} -body {
    char::session_time [case no_elapsed.log]
} -returnCodes error -match glob -result {*no_elapsed.log: no elapsed time}

test split-kinds {each step of ngspice's analysis time goes to the kind of run printed before it} -body {
    lmap {kind seconds} [char::session_split [case split.log]] {list $kind [format %.3g $seconds]}
} -result {{timing 0.2} {energy 0.4} {leakage 0.05}}

foreach {name pattern} {
    split_unowned.log {*split_unowned.log:5: analysis time that follows no run}
    split_garbled.log {*split_garbled.log:12: unreadable analysis time '0.2.5'}
    split_backwards.log {*split_backwards.log:12: unreadable analysis time '0.02'}
    split_none.log {*split_none.log: no analysis time}
} {
    test split-fail-[file rootname $name] "reading the split of $name fails" -body {
        char::session_split [case $name]
    } -returnCodes error -match glob -result $pattern
}

test budget-limit {a cell and corner just past its budget is marked over, one at it is not} -body {
    set entry [dict create cell CASE_SHIFT corner_name case_corner arcs [char::arcs [shifter]]]
    lmap times {{{first 148 70.0} {second 22 10.0}} {{first 148 70.0} {second 22 10.1}}} {
        char::budget_line [dict set entry sessions $times]
    }
} -result {{char: CASE_SHIFT   case_corner      total   170 runs   80.0 s of 80 s} {char: CASE_SHIFT   case_corner      total   170 runs   80.1 s of 80 s, over}}

test budget-sides {each side state of a path gets its own budget} -body {
    set entry [dict create cell CASE_LOGIC corner_name case_corner arcs [char::arcs [logic {A B} A*B]] \
        sessions {{first 10 150.0}}]
    char::budget_line $entry
} -result {char: CASE_LOGIC   case_corner      total    10 runs  150.0 s of 160 s}

test budget-no-arcs {a cell without arcs still gets one budget} -body {
    char::budget_line [dict create cell CASE_TIE corner_name case_corner arcs {} sessions {{first 1 0.3}}]
} -result {char: CASE_TIE     case_corner      total     1 runs    0.3 s of 80 s}

# figures of one edge

test edge-figures {delay and transition in ns, supply charge drawn is positive energy} -body {
    global corner
    set figures [char::edge_figures $corner [shifter] [edge 3 1] [values 1 q_vvddh -5e-14 q_vvdd 1e-14]]
    list [format %.4g [dict get $figures delay]] [format %.4g [dict get $figures transition]] \
        [format %.4g [dict get $figures energy VDDH]] [format %.4g [dict get $figures energy VDD]] \
        [char::number [dict get $figures energy VSS]] [format %.4g [dict get $figures charge]] [dict get $figures out_rising]
} -result {0.5 0.1 1.2e-13 -1.2e-14 0 3e-15 1}

test edge-final-limit {an output ending just past 10 % of its swing from the rail fails, just inside passes} -body {
    global corner
    set outcome {}
    foreach {rising final} {1 2.281 1 2.279 1 2.519 1 2.521 0 1.081 0 1.079 0 1.319 0 1.321} {
        set run [edge 3 $rising]
        lappend outcome [catch {char::edge_figures $corner [shifter] $run [values $rising final $final]}]
    }
    return $outcome
} -result {0 1 0 1 0 1 0 1}

test edge-final-message {a wrong end names the output and both voltages} -body {
    global corner
    char::edge_figures $corner [shifter] [edge 3 0] [values 0 final 2.4]
} -returnCodes error -result {run 3: Y ends at 2.4 V, not 1.2 V}

test edge-negative-unate {an inverter's rising input expects the output low} -body {
    global corner
    set run [edge 3 1 sense negative_unate output Y]
    list [catch {char::edge_figures $corner [shifter] $run [values 1 final 1.2]}] \
        [catch {char::edge_figures $corner [shifter] $run [values 1 final 2.4]}]
} -result {0 1}

foreach {name changes} {
    delay-zero {delay 0}
    delay-negative {delay -1e-12}
    transition-zero {t20 7e-10 t80 7e-10}
} {
    test edge-fail-$name "an edge with $changes fails" -body {
        global corner
        char::edge_figures $corner [shifter] [edge 3 1] [values 1 {*}$changes]
    } -returnCodes error -match glob -result {run 3: delay * ns, transition * ns}
}

test edge-fail-missing {an edge without its energy line fails} -body {
    global corner
    char::edge_figures $corner [shifter] [edge 3 1] {delay 5e-10 t20 6e-10 t80 7e-10}
} -returnCodes error -result {run 3 has no final}

test edge-fail-supply {an edge without the charge of one supply fails} -body {
    global corner
    char::edge_figures $corner [shifter] [edge 3 1] [dict remove [values 1] q_vvddh]
} -returnCodes error -result {run 3 has no q_vvddh}

test edge-timing-only {a run without its energy window gives delay and transition only} -body {
    global corner
    set figures [char::edge_figures $corner [shifter] [edge 3 1 energy 0] {delay 5e-10 t20 6e-10 t80 7e-10}]
    list [lsort [dict keys $figures]] [format %.4g [dict get $figures delay]] [format %.4g [dict get $figures transition]]
} -result {{delay out_rising transition} 0.5 0.1}

test edge-timing-only-missing {a run without its energy window still needs both thresholds} -body {
    global corner
    char::edge_figures $corner [shifter] [edge 3 1 energy 0] {delay 5e-10 t20 6e-10}
} -returnCodes error -result {run 3 has no t80}

# leakage

test leak-power {the power of each supply is -V times its current} -body {
    global corner
    set power [char::leak_figures $corner [shifter] {id 1 kind leak state {A 0}} \
        {current_VDD -1e-9 current_VDDH 2e-9 current_VSS -1e-9}]
    lmap supply {VDD VDDH VSS} {format %.4g [dict get $power $supply]}
} -result {1.2e-09 -4.8e-09 0}

test leak-missing {a supply without its current fails} -body {
    global corner
    char::leak_figures $corner [shifter] {id 1 kind leak state {A 0}} {current_VDD -1e-9 current_VSS 1e-9}
} -returnCodes error -result {run 1 has no current from VDDH}

# bends

# a table on slews 0.1 0.3 and loads 0.01 0.03, linear at every midpoint unless a value is given
proc bend_table {low_load high_load args} {
    lassign $low_load a b
    lassign $high_load c d
    set table [dict create {0.1 0.01} $a {0.3 0.01} $b {0.1 0.03} $c {0.3 0.03} $d \
        {0.2 0.01} [expr {($a + $b) / 2.0}] {0.2 0.03} [expr {($c + $d) / 2.0}] \
        {0.1 0.02} [expr {($a + $c) / 2.0}] {0.3 0.02} [expr {($b + $d) / 2.0}]]
    dict merge $table $args
}

proc bends {args} {
    char::bends [list [bend_table {*}$args]] {0.1 0.3} {0.01 0.03}
}

test bends-slew {a slew midpoint 2.01 % off joins the slews, 1.99 % off does not} -body {
    list [bends {1.0 1.0402} {1.0 1.0402} {0.2 0.01} 1.0] [bends {1.0 1.0398} {1.0 1.0398} {0.2 0.01} 1.0] \
        [bends {1.0 1.0} {1.0 1.0} {0.2 0.03} 1.0205] [bends {1.0 1.0} {1.0 1.0} {0.2 0.03} 1.0203]
} -result {{0.2 {}} {{} {}} {0.2 {}} {{} {}}}

test bends-load {a load midpoint 2.01 % off joins the loads, 1.99 % off does not} -body {
    list [bends {1.0 1.0} {1.0402 1.0402} {0.1 0.02} 1.0] [bends {1.0 1.0} {1.0398 1.0398} {0.1 0.02} 1.0] \
        [bends {1.0 1.0} {1.0 1.0} {0.3 0.02} 1.0205] [bends {1.0 1.0} {1.0 1.0} {0.3 0.02} 1.0203]
} -result {{{} 0.02} {{} {}} {{} 0.02} {{} {}}}

test bends-picosecond {a small figure must also miss by more than 1 ps} -body {
    list [bends {0.04 0.0422} {0.04 0.0422} {0.2 0.01} 0.04] [bends {0.04 0.0418} {0.04 0.0418} {0.2 0.01} 0.04]
} -result {{0.2 {}} {{} {}}}

test bends-any-table {a bend in any one of several tables counts} -body {
    char::bends [list [bend_table {1.0 1.0} {1.0 1.0}] [bend_table {1.0 1.0} {1.0402 1.0402} {0.1 0.02} 1.0]] \
        {0.1 0.3} {0.01 0.03}
} -result {{} 0.02}

test bends-missing {a table without a midpoint value fails} -body {
    char::bends [list [dict remove [bend_table {1.0 1.0} {1.0 1.0}] {0.2 0.03}]] {0.1 0.3} {0.01 0.03}
} -returnCodes error -result {no value at midpoint 0.2 0.03}

test midpoints-axes {midpoints run along the first and last value of the other axis} -body {
    char::midpoints {0.1 0.3 0.7} {0.01 0.03}
} -result {{0.2 0.01} {0.5 0.01} {0.2 0.03} {0.5 0.03} {0.1 0.02} {0.7 0.02}}

# an entry on three slews and three loads with its midpoints run for timing only, every figure
# linear in slew and load, and the slew midpoint between the first two slews at the first load
# off by the share given
proc refine_entry {share} {
    global corner
    set description [shifter]
    set slews {0.0186 0.0966 0.174}
    set loads {0.001 0.0234 0.039}
    set arcs [char::arcs $description]
    set id 0
    set runs [char::leak_runs $description id]
    lappend runs {*}[char::edge_runs $arcs [char::grid $slews $loads] id]
    lappend runs {*}[char::edge_runs $arcs [char::midpoints $slews $loads] id 0]
    set results {}
    foreach run $runs {
        if {[dict get $run kind] eq "leak"} continue
        set delay [expr {(0.5 + [dict get $run slew] + [dict get $run load]) * 1e-9}]
        if {[dict get $run slew] == 0.0576 && [dict get $run load] == 0.001} {
            set delay [expr {$delay * (1 + $share)}]
        }
        set timing [dict create delay $delay t20 $delay t80 [expr {$delay + 1e-10}]]
        if {[dict get $run energy]} {
            set timing [dict merge [values [dict get $run rising]] $timing]
        }
        dict set results [dict get $run id] $timing
    }
    dict create cell [dict get $description cell] corner_name case_corner description $description \
        arcs $arcs slews $slews loads $loads runs $runs results $results sessions {} next $id
}

proc points {runs} {
    set edges [lsearch -all -inline -exact -index 3 $runs edge]
    lsort -unique [lmap run $edges {list [dict get $run slew] [dict get $run load] [dict get $run energy]}]
}

test refine-midpoint-energy {a midpoint that joins the grid runs its energy window under its own id} -body {
    set before [refine_entry 0.05]
    set entry [char::refine $before]
    set pending [dict get $entry pending]
    set ids {}
    foreach run [lsearch -all -inline -exact -index 3 [dict get $before runs] edge] {
        if {[dict get $run slew] == 0.0576} {
            lappend ids [dict get $run id]
        }
    }
    list [dict get $entry slews] [llength $pending] [points $pending] \
        [lsort -unique [lmap run $pending {list [dict get $run slew] [dict get $run load] [dict get $run timing]}]] \
        [expr {[lsort -integer [lmap run [lrange $pending 0 3] {dict get $run id}]] eq [lsort -integer $ids]}] \
        [llength [lsearch -all -exact [points [dict get $entry runs]] {0.0576 0.001 0}]]
} -result {{0.0186 0.0576 0.0966 0.174} 6 {{0.0576 0.001 1} {0.0576 0.0234 1} {0.0576 0.039 1}} {{0.0576 0.001 0} {0.0576 0.0234 1} {0.0576 0.039 0}} 1 0}

test deck-energy-only {a midpoint that joined the grid runs its energy window alone} -body {
    global corner
    set lines [char::run_lines $corner [shifter] [edge 3 1 timing 0]]
    list [llength [lsearch -all -regexp $lines {^tran }]] [llength [lsearch -all -regexp $lines {^stop }]] \
        [string match {echo "char 3 window *} [lindex $lines end-3]]
} -result {1 0 1}

test refine-midpoints-kept {midpoints off the new grid stay timing runs and are not run again} -body {
    set entry [char::refine [refine_entry 0.05]]
    list [llength [dict get $entry runs]] [lsearch -all -inline -index 2 [points [dict get $entry runs]] 0]
} -result {32 {{0.0186 0.0122 0} {0.0186 0.0312 0} {0.1353 0.001 0} {0.1353 0.039 0} {0.174 0.0122 0} {0.174 0.0312 0}}}

test refine-no-bend {without a bend nothing runs again} -body {
    set entry [char::refine [refine_entry 0.0]]
    list [dict exists $entry pending] [llength [dict get $entry runs]]
} -result {0 36}

# worst of the side states

proc sides_table {order} {
    set runs [list [edge 3 1 state {A 0 B 1}] [edge 4 1 state {A 0 B 0}]]
    set results [dict create 3 [values 1 delay 6e-10 t80 9e-10] 4 [values 1 delay 5e-10 t80 8e-10]]
    if {$order eq "last"} {
        set runs [lreverse $runs]
    }
    set entry [dict create corner_name case_corner description [shifter] runs $runs results $results]
    set tables [char::edge_tables $entry]
    list [dict keys $tables] [format %.4g [dict get $tables A Y rise delay {0.0966 0.0234}]] \
        [format %.4g [dict get $tables A Y rise transition {0.0966 0.0234}]]
}

test sides-tables-first {the slower side is kept when it comes first} -body {
    sides_table first
} -result {A 0.6 0.3}

test sides-tables-last {the slower side is kept when it comes last} -body {
    sides_table last
} -result {A 0.6 0.3}

foreach order {first last} {
    test sides-finish-$order "finish keeps the slower side and its larger energy when it comes $order" -body {
        global corner
        set entry [with_side [synthetic [shifter]] 6 $order {delay 2e-9 t20 2e-9 t80 2.3e-9 q_vvddh -2e-14}]
        set point [list 0.0966 0.0234]
        set rise [dict get [char::finish $corner $entry] tables A Y rise]
        list [dict get [lindex [dict get $entry runs] [expr {$order eq "first" ? 0 : "end"}]] id] \
            [format %.4g [dict get $rise delay $point]] [format %.4g [dict get $rise transition $point]] \
            [near [dict get $rise energy VDDH $point] [expr {(4.8e-14 - 2.4e-9 * 4e-8 - 0.0234e-12 * 1.2 * 2.4) * 1e12}]]
    } -result [list 11 2 0.3 1]
}

# finishing

test finish-energy {internal energy leaves out leakage over the window and the load's own share} -body {
    global corner
    set cell [char::finish $corner [synthetic [shifter]]]
    set point {0.0186 0.001}
    list [near [dict get $cell tables A Y rise energy VDDH $point] [expr {(2.4e-14 - 2.4e-9 * 4e-8 - 1e-15 * 1.2 * 2.4) * 1e12}]] \
        [near [dict get $cell tables A Y fall energy VDD $point] [expr {(1.2e-14 + 1e-15 * 1.2 * 1.2) * 1e12}]] \
        [near [dict get $cell tables A Y rise energy VDD $point] 0.012]
} -result {1 1 1}

test finish-capacitance {input capacitance is the input charge over the input swing, in pF} -body {
    global corner
    set cell [char::finish $corner [synthetic [shifter]]]
    lmap edge {rise fall} {format %.4g [dict get $cell capacitance A $edge]}
} -result {0.0025 0.0025}

test finish-leakage {leakage of each state and powered supply, in pW} -body {
    global corner
    set cell [char::finish $corner [synthetic [shifter]]]
    list [lmap entry [dict get $cell leakage] {lrange $entry 0 1}] \
        [lmap entry [dict get $cell leakage] {char::number [lindex $entry 2]}] [char::number [dict get $cell leakage_mean]]
} -result {{{!A VDD} {!A VDDH} {A VDD} {A VDDH}} {0 2400 0 2400} 2400}

test finish-two-inputs {a two-input cell finds the leakage of each side state} -body {
    global corner
    set cell [char::finish $corner [synthetic [logic {A B} A*B]]]
    list [lsort [dict keys [dict get $cell tables]]] [llength [dict get $cell leakage]] \
        [dict size [dict get $cell tables A Y rise delay]]
} -result {{A B} 4 4}

test finish-partial {a table with a grid point missing fails} -body {
    global corner
    set entry [synthetic [shifter]]
    dict set entry runs [lrange [dict get $entry runs] 0 end-1]
    char::finish $corner $entry
} -returnCodes error -result {CASE_SHIFT: A to Y fall delay is not a full table}

test finish-timing-only {a grid point whose run had no energy window fails} -body {
    global corner
    set entry [synthetic [shifter]]
    set runs [dict get $entry runs]
    dict set entry runs [lreplace $runs end end [dict merge [lindex $runs end] {energy 0}]]
    char::finish $corner $entry
} -returnCodes error -result {CASE_SHIFT: run 10 on the grid has no energy window}

test finish-no-leakage {a cell without a leakage run fails} -body {
    global corner
    set entry [synthetic [shifter]]
    dict set entry runs [lrange [dict get $entry runs] 2 end]
    char::finish $corner $entry
} -returnCodes error -result {CASE_SHIFT: no leakage run}

test finish-off-axis {runs off the final axes are left out of the tables} -body {
    global corner
    set entry [with_side [synthetic [shifter]] 6 last {delay 2e-9}]
    set runs [dict get $entry runs]
    lset runs end [dict replace [lindex $runs end] slew 0.0576]
    dict set entry runs $runs
    set cell [char::finish $corner $entry]
    list [dict keys [dict get $cell tables A Y rise delay]] [format %.4g [dict get $cell tables A Y rise delay {0.0966 0.0234}]]
} -result {{{0.0186 0.001} {0.0186 0.0234} {0.0966 0.001} {0.0966 0.0234}} 0.62}

# Liberty text

proc synthetic_library {} {
    global corner
    set cells [dict create CASE_TIE [char::finish $corner [synthetic [tie]]] \
        CASE_SHIFT [char::finish $corner [synthetic [shifter]]]]
    char::library_text case_corner $corner $cells
}

test liberty-structure {voltage maps of the used supplies, a shifter, related pins everywhere and no -0} -body {
    structure [synthetic_library]
} -result {{VDD 1.2 VDDH 2.4 VSS 0} {VDD VDDH VSS} CASE_SHIFT {} 0}

test liberty-pg-pins {every cell has a pg_pin for each of its own supplies} -body {
    set cells [groups [synthetic_library] cell]
    lmap cell {CASE_TIE CASE_SHIFT} {dict keys [groups [join [dict get $cells $cell] \n] pg_pin]}
} -result {{VDD VSS} {VDD VDDH VSS}}

test liberty-shifter {the shifter's ranges and data pin} -body {
    set cells [groups [synthetic_library] cell]
    set pattern {level_shifter|voltage_range|signal_level}
    list [lmap line [lsearch -all -inline -regexp [dict get $cells CASE_SHIFT] $pattern] {string trim $line}] \
        [llength [lsearch -all -regexp [dict get $cells CASE_TIE] $pattern]]
} -result {{{is_level_shifter : true;} {level_shifter_type : LH;} {input_voltage_range (1.08, 1.22);} {output_voltage_range (2.16, 2.44);} {level_shifter_data_pin : true;} {input_signal_level : VDD;}} 0}

test liberty-zero-leakage {a supply that draws nothing prints 0} -body {
    regexp -all -line {^\s*value : 0;$} [synthetic_library]
} -result 3

test liberty-readback {the text reads back with the project's Liberty reader} -body {
    set path [file join [temporaryDirectory] case_corner.lib]
    set handle [open $path w]
    puts -nonewline $handle [synthetic_library]
    close $handle
    set library [liberty::read_library $path]
    list [lmap cell [liberty::cells $library] {lindex [dict get $cell value] 0}] [liberty::voltages $library] \
        [liberty::corner $library]
} -cleanup {
    file delete $path
} -result {{CASE_TIE CASE_SHIFT} {VDD 1.2 VDDH 2.4 VSS 0} case_corner}

test liberty-built {the built typical library has the structure, supplies and voltages of its corner} -body {
    set text [read_text [file join $root build lib ifstack_typ_1p20V_25C.lib]]
    lassign [structure $text] voltages used shifters unrelated zeros
    set corner [dict get [char::read_corners [file join $root signoff ifstack.limits.toml]] typ_1p20V_25C]
    set spec_shifters {}
    dict for {cell entry} $cells::cells {
        if {[dict exists $entry shifter]} {
            lappend spec_shifters $cell
        }
    }
    list [expr {[lsort [dict keys $voltages]] eq $used}] \
        [lmap {supply value} $voltages {expr {$value == [char::voltage $corner $supply]}}] \
        [expr {$shifters eq $spec_shifters}] $unrelated $zeros [lsort [dict keys [groups $text cell]]]
} -result {1 {1 1 1 1} 1 {} 0 {LS_STK_1 LS_UP_HV_1 TEMPLATE_DH}}

test liberty-built-log {every run of the built typical session gives its figures} -body {
    set corner [dict get [char::read_corners [file join $root signoff ifstack.limits.toml]] typ_1p20V_25C]
    set options [dict create -netlists [file join $root build extracted] -out [file join $root build char]]
    set entry [char::prepare_cell $options $corner typ_1p20V_25C LS_STK_1]
    set runs [dict get $entry pending]
    set log [file join [dict get $entry folder] first run.log]
    set results [char::parse_log $log $runs]
    set kinds {}
    foreach run $runs {
        set values [dict get $results [dict get $run id]]
        if {[dict get $run kind] eq "leak"} {
            char::leak_figures $corner [dict get $entry description] $run $values
        } else {
            char::edge_figures $corner [dict get $entry description] $run $values
        }
        dict incr kinds [dict get $run kind]
    }
    expr {[dict get $kinds leak] == 2 && [dict get $kinds edge] == [llength $runs] - 2}
} -result 1

# command line

foreach {name arguments pattern} {
    corner-unknown {-corners nokit_corner} {char: unknown corner nokit_corner}
    options-odd {-corners nokit_corner -jobs} {char: options come in pairs: *}
    option-unknown {-corners nokit_corner -nokit 1} {char: unknown option -nokit}
    jobs-zero {-corners nokit_corner -jobs 0} {char: -jobs takes a count, not '0'}
    jobs-garbled {-corners nokit_corner -jobs two} {char: -jobs takes a count, not 'two'}
    cell-unknown {-corners typ_1p20V_25C -cells CASE_ABSENT} {char: CASE_ABSENT is not described in spec/cells.tcl}
} {
    test main-$name "char.tcl stops before any run: $arguments" -body {
        run_char {*}$arguments
    } -match glob -result [list 1 $pattern]
}

cleanupTests
