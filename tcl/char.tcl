#!/usr/bin/env tclsh
# usage: tclsh tcl/char.tcl ?-corners LIST? ?-cells LIST? ?-netlists DIR? ?-out DIR? ?-lib DIR? ?-jobs N?

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable jobs 4
    variable corners_read {}

    # the kit's index grids, input transition (ns) and load (pF)
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # a midpoint that linear interpolation misses by more than this joins the grid
    variable bend_share 0.02
    variable bend_ns 0.001

    # input edge from the run's start, and time left for the output after the input ramp
    variable edge_start 0.1e-9
    variable settle 80e-9
    variable timing_settle 40e-9

    # a timing run stops once its output is this share of its swing from the final rail
    variable timing_stop 0.1

    # largest time step, fine enough for the fastest output transition
    variable step 10e-12

    # ngspice seconds a cell and corner may take for each arc and side state, both sessions
    # together, so that the library characterises within the CI budget on two cores
    variable budget 80

    # slew thresholds as a share of each pin's swing, delay at half swing
    variable slew_low 0.2
    variable slew_high 0.8

    # reading

    proc read_file {path} {
        if {![file readable $path]} {
            error "$path: no such file"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        return $text
    }

    # the [[corner]] tables of a TOML file: name, process, vdd, temp, res, cap and params
    proc read_corners {path} {
        set corners {}
        set current ""
        set number 0
        foreach line [split [read_file $path] \n] {
            incr number
            set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
            if {$line eq ""} continue
            if {[regexp {^\[\[([^\]]+)\]\]$|^\[([^\]]+)\]$} $line -> array table]} {
                if {$current ne ""} {
                    set corners [add_corner $path $corners $current]
                }
                set current [expr {$array eq "corner" ? [dict create line $number] : ""}]
                continue
            }
            if {$current eq ""} continue
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                error "$path:$number: unreadable line '$line'"
            }
            dict set current $key [toml_value $path $number $value]
        }
        if {$current ne ""} {
            set corners [add_corner $path $corners $current]
        }
        if {![dict size $corners]} {
            error "$path: no \[\[corner\]\]"
        }
        return $corners
    }

    proc add_corner {path corners corner} {
        set line [dict get $corner line]
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path:$line: corner without $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path:$line: $key is not a number"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$path:$line: unknown process '[dict get $corner process]'"
        }
        set defaults {res typ cap typ params {}}
        set name [dict get $corner name]
        if {[dict exists $corners $name]} {
            error "$path:$line: corner $name is given twice"
        }
        dict unset corner name
        dict unset corner line
        dict set corners $name [dict merge $defaults $corner]
        return $corners
    }

    proc toml_value {path number text} {
        if {[regexp {^"([^"]*)"$} $text -> string]} {
            return $string
        }
        if {[string is double -strict $text]} {
            return $text
        }
        if {[regexp {^\{(.*)\}$} $text -> inside]} {
            set table {}
            foreach pair [split $inside ,] {
                if {[string trim $pair] eq ""} continue
                if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $pair -> key value]} {
                    error "$path:$number: unreadable entry '$pair'"
                }
                dict set table $key [toml_value $path $number $value]
            }
            return $table
        }
        if {[regexp {^\[.*\]$} $text]} {
            return $text
        }
        error "$path:$number: unreadable value '$text'"
    }

    # ports of the cell's own .subckt line
    proc read_ports {path cell} {
        foreach line [study::logical_lines $path] {
            set words [regexp -all -inline {\S+} $line]
            if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
                return [lrange $words 2 end]
            }
        }
        error "$path: no .subckt $cell"
    }

    # pin directions of the schematic's *.PININFO line
    proc read_directions {path cell} {
        set inside 0
        foreach line [study::logical_lines $path] {
            set words [regexp -all -inline {\S+} $line]
            set head [string toupper [lindex $words 0]]
            if {$head eq ".SUBCKT"} {
                set inside [expr {[lindex $words 1] eq $cell}]
            } elseif {$inside && $head eq "*.PININFO"} {
                set directions {}
                foreach word [lrange $words 1 end] {
                    if {![regexp {^(\S+):([IOB])$} $word -> pin kind]} {
                        error "$path: unreadable pin '$word' of $cell"
                    }
                    dict set directions $pin [dict get {I input O output B inout} $kind]
                }
                return $directions
            }
        }
        error "$path: no *.PININFO for $cell"
    }

    # cell description

    # pins, supplies and arcs of a cell, from spec/cells.tcl and its schematic
    proc describe {cell netlist schematic} {
        if {![dict exists $cells::cells $cell]} {
            error "$cell is not described in spec/cells.tcl"
        }
        set entry [dict get $cells::cells $cell]
        set ports [read_ports $netlist $cell]
        set directions [read_directions $schematic $cell]

        set supplies {}
        set inputs {}
        set outputs {}
        foreach port $ports {
            if {![dict exists $directions $port]} {
                error "$cell: port $port has no direction in $schematic"
            }
            if {[dict exists $cells::supplies $port]} {
                lappend supplies $port
                continue
            }
            if {![dict exists $entry pins $port]} {
                error "$cell: pin $port is not described in spec/cells.tcl"
            }
            set pin [dict get $entry pins $port]
            foreach key {power ground} {
                if {[dict get $pin $key] ni $ports} {
                    error "$cell: $key pin of $port is not a port"
                }
            }
            switch [dict get $directions $port] {
                input {lappend inputs $port}
                output {
                    if {![dict exists $pin function]} {
                        error "$cell: output $port has no function"
                    }
                    lappend outputs $port
                }
                default {error "$cell: pin $port is inout, which is not characterised"}
            }
        }
        if {[dict size [dict get $entry pins]] != [llength $inputs] + [llength $outputs]} {
            error "$cell: spec/cells.tcl describes pins that are not ports"
        }
        return [dict create cell $cell ports $ports supplies $supplies inputs $inputs \
            outputs $outputs pins [dict get $entry pins] entry $entry]
    }

    # a Liberty function as a Tcl expression over the variables of values
    proc expression {function names} {
        set tokens [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*|[!*&+|^()]|\S} $function]
        set result ""
        set previous ""
        foreach token $tokens {
            if {[regexp {^[A-Za-z_]} $token]} {
                if {$token ni $names} {
                    error "function '$function' names $token, which is no input"
                }
                if {[regexp {^[A-Za-z_)]} $previous]} {
                    error "function '$function': write the AND of $previous and $token as *"
                }
                append result "\$values($token)"
            } else {
                switch -- $token {
                    ! {append result "!"}
                    * - & {append result " && "}
                    + - | {append result " || "}
                    ^ {append result " ^ "}
                    ( - ) {append result $token}
                    default {error "function '$function': unknown symbol '$token'"}
                }
            }
            set previous $token
        }
        return $result
    }

    proc evaluate {function assignment} {
        array set values $assignment
        expr "([expression $function [array names values]]) ? 1 : 0"
    }

    # every input and side state that makes the output follow the input, with its sense
    proc arcs {description} {
        set inputs [dict get $description inputs]
        set arcs {}
        foreach output [dict get $description outputs] {
            set function [dict get $description pins $output function]
            foreach input $inputs {
                set others [lsearch -all -inline -exact -not $inputs $input]
                set sides {}
                set senses {}
                for {set code 0} {$code < (1 << [llength $others])} {incr code} {
                    set side {}
                    foreach other $others position [lrange {0 1 2 3 4 5 6 7} 0 [llength $others]-1] {
                        if {$other eq ""} continue
                        dict set side $other [expr {($code >> $position) & 1}]
                    }
                    set low [evaluate $function [dict merge $side [list $input 0]]]
                    set high [evaluate $function [dict merge $side [list $input 1]]]
                    if {$low == $high} continue
                    lappend sides $side
                    lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                }
                if {![llength $sides]} continue
                if {[llength [lsort -unique $senses]] > 1} {
                    error "[dict get $description cell]: $input to $output is not unate"
                }
                lappend arcs [dict create input $input output $output \
                    sense [lindex $senses 0] sides $sides]
            }
        }
        return $arcs
    }

    # voltage of a supply pin at a corner
    proc voltage {corner pin} {
        set name [dict get $cells::supplies $pin voltage]
        if {$name eq "0"} {
            return 0.0
        }
        if {$name eq "vdd"} {
            return [dict get $corner vdd]
        }
        if {![dict exists $corner params $name]} {
            error "corner has no parameter $name for $pin"
        }
        return [dict get $corner params $name]
    }

    proc levels {corner description pin} {
        set pins [dict get $description pins]
        list [voltage $corner [dict get $pins $pin ground]] [voltage $corner [dict get $pins $pin power]]
    }

    # decks

    proc header {corner} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
        set process [dict get $corner process]
        set diode [dict get {tt tt ss ss ff ff sf tt fs tt} $process]
        set lines {}
        lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
        lappend lines ".lib $models/cornerMOShv.lib mos_$process"
        lappend lines ".lib $models/cornerRES.lib res_[dict get $corner res]"
        lappend lines ".lib $models/cornerCAP.lib cap_[dict get $corner cap]"
        lappend lines ".lib $models/cornerDIO.lib dio_$diode"
        lappend lines ".temp [dict get $corner temp]"
        return [join $lines \n]
    }

    proc source_name {pin} {
        return v[string tolower $pin]
    }

    proc pwl {points} {
        return "\[ [join $points { }] \]"
    }

    # input ramp from rail to rail, the Liberty transition being the slew thresholds' share of it
    proc ramp {low high rising slew} {
        variable edge_start
        variable slew_low
        variable slew_high
        set full [expr {$slew * 1e-9 / ($slew_high - $slew_low)}]
        lassign [expr {$rising ? [list $low $high] : [list $high $low]}] from to
        set end [expr {$edge_start + $full}]
        return [list [pwl [list 0 $from $edge_start $from $end $to 1 $to]] $end]
    }

    proc static {value} {
        return [pwl [list 0 $value 1 $value]]
    }

    # one run: an input edge with the side inputs held, or a static state for leakage
    # runs are dicts: id, kind (edge or leak), state (input values), and for edges input,
    # output, rising (input), slew, load, and timing and energy (1 where that window runs)
    proc run_lines {corner description run} {
        variable settle
        variable timing_settle
        variable timing_stop
        variable step
        variable slew_low
        variable slew_high
        set lines {}
        set id [dict get $run id]
        foreach input [dict get $description inputs] {
            lassign [levels $corner $description $input] low high
            set value [expr {[dict get $run state $input] ? $high : $low}]
            if {[dict get $run kind] eq "edge" && $input eq [dict get $run input]} {
                lassign [ramp $low $high [dict get $run rising] [dict get $run slew]] wave end
                lappend lines "alter @[source_name $input]\[pwl\] = $wave"
            } else {
                lappend lines "alter @[source_name $input]\[pwl\] = [static $value]"
            }
        }

        if {[dict get $run kind] eq "leak"} {
            lappend lines "op"
            foreach supply [dict get $description supplies] {
                set name [source_name $supply]
                lappend lines "let i_$name = $name#branch"
                lappend lines "echo \"char $id current_$supply \$&i_$name\""
            }
            lappend lines "destroy all" "rusage time"
            return $lines
        }

        foreach output [dict get $description outputs] {
            set load [expr {$output eq [dict get $run output] ? [dict get $run load] : 0.001}]
            lappend lines "alter c[string tolower $output] = [expr {$load * 1e-12}]"
        }
        set input [dict get $run input]
        set output [dict get $run output]
        lassign [levels $corner $description $input] in_low in_high
        lassign [levels $corner $description $output] out_low out_high
        set in_edge [expr {[dict get $run rising] ? "rise" : "fall"}]
        set out_rising [expr {[dict get $run rising] == ([dict get $run sense] eq "positive_unate")}]
        set out_edge [expr {$out_rising ? "rise" : "fall"}]
        set in_mid [expr {($in_low + $in_high) / 2.0}]
        set out_mid [expr {($out_low + $out_high) / 2.0}]
        set out_20 [expr {$out_low + $slew_low * ($out_high - $out_low)}]
        set out_80 [expr {$out_low + $slew_high * ($out_high - $out_low)}]
        set in_node [string tolower $input]
        set out_node [string tolower $output]

        # timing with fine steps, shortly after the ramp. The run stops past the last threshold,
        # which leaves every step before it as in a run to the end of the window.
        if {[dict get $run timing]} {
            if {$out_rising} {
                set stop_when "v($out_node) > [expr {$out_high - $timing_stop * ($out_high - $out_low)}]"
            } else {
                set stop_when "v($out_node) < [expr {$out_low + $timing_stop * ($out_high - $out_low)}]"
            }
            lappend lines "save v($in_node) v($out_node)" "stop when $stop_when"
            lappend lines "tran $step [expr {$end + $timing_settle}] 0 $step"
            lappend lines "meas tran delay trig v($in_node) val=$in_mid $in_edge=1 targ v($out_node) val=$out_mid $out_edge=1"
            lappend lines "meas tran t20 when v($out_node)=$out_20 $out_edge=1"
            lappend lines "meas tran t80 when v($out_node)=$out_80 $out_edge=1"
            lappend lines "echo \"char $id delay \$&delay t20 \$&t20 t80 \$&t80\"" "destroy all" "delete all" \
                "rusage time"
        }
        if {![dict get $run energy]} {
            return $lines
        }

        # energy until the latch has settled. A weak pull-up can finish a latch node tens of ns
        # after the output edge, and the output stage draws current until it has.
        set stop [expr {$end + $settle}]
        set saved [list v($out_node) i([source_name $input])]
        foreach supply [dict get $description supplies] {
            lappend saved i([source_name $supply])
        }
        lappend lines "save [join $saved]"
        lappend lines "tran [expr {$stop / 2000}] $stop 0 [expr {$stop / 400}]"
        lappend lines "meas tran final find v($out_node) at=[expr {$stop - $settle / 10}]"
        lappend lines "meas tran q_in integ i([source_name $input]) from=0 to=$stop"
        set names {final q_in}
        foreach supply [dict get $description supplies] {
            set name [source_name $supply]
            lappend lines "meas tran q_$name integ i($name) from=0 to=$stop"
            lappend names q_$name
        }
        set echo "echo \"char $id window $stop"
        foreach name $names {
            append echo " $name \$&$name"
        }
        lappend lines "$echo\"" "destroy all" "delete all" "rusage time"
        return $lines
    }

    proc deck {corner corner_name description netlist runs} {
        set cell [dict get $description cell]
        set lines [list "* characterisation of $cell at $corner_name" [header $corner]]
        lappend lines ".include \"[file normalize $netlist]\""
        lappend lines "xdut [string tolower [dict get $description ports]] $cell"
        foreach supply [dict get $description supplies] {
            lappend lines "[source_name $supply] [string tolower $supply] 0 [voltage $corner $supply]"
        }
        foreach input [dict get $description inputs] {
            lappend lines "[source_name $input] [string tolower $input] 0 pwl(0 0 1 0)"
        }
        foreach output [dict get $description outputs] {
            lappend lines "c[string tolower $output] [string tolower $output] 0 1f"
        }
        # ngspice's own sparse solver, faster than KLU on a netlist this small
        lappend lines ".option method=gear reltol=1e-4"
        lappend lines ".control"
        foreach run $runs {
            lappend lines {*}[run_lines $corner $description $run]
        }
        lappend lines "rusage" "quit" ".endc" ".end"
        return "[join $lines \n]\n"
    }

    # runs

    proc states {inputs} {
        set states {}
        for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
            set state {}
            set position 0
            foreach input $inputs {
                dict set state $input [expr {($code >> $position) & 1}]
                incr position
            }
            lappend states $state
        }
        return $states
    }

    # edge runs of every arc and side state at each point, in both input directions
    proc edge_runs {arcs points counter {energy 1}} {
        upvar $counter id
        set runs {}
        foreach arc $arcs {
            foreach side [dict get $arc sides] {
                foreach rising {1 0} {
                    set state [dict merge $side [list [dict get $arc input] [expr {!$rising}]]]
                    foreach point $points {
                        lassign $point slew load
                        lappend runs [dict create id [incr id] kind edge state $state \
                            input [dict get $arc input] output [dict get $arc output] \
                            sense [dict get $arc sense] rising $rising slew $slew load $load \
                            timing 1 energy $energy]
                    }
                }
            }
        }
        return $runs
    }

    proc leak_runs {description counter} {
        upvar $counter id
        set runs {}
        foreach state [states [dict get $description inputs]] {
            lappend runs [dict create id [incr id] kind leak state $state]
        }
        return $runs
    }

    proc grid {slews loads} {
        set points {}
        foreach slew $slews {
            foreach load $loads {
                lappend points [list $slew $load]
            }
        }
        return $points
    }

    # midpoints of each axis along the first and last value of the other
    proc midpoints {slews loads} {
        set points {}
        foreach load [list [lindex $loads 0] [lindex $loads end]] {
            foreach a [lrange $slews 0 end-1] b [lrange $slews 1 end] {
                lappend points [list [mean $a $b] $load]
            }
        }
        foreach slew [list [lindex $slews 0] [lindex $slews end]] {
            foreach a [lrange $loads 0 end-1] b [lrange $loads 1 end] {
                lappend points [list $slew [mean $a $b]]
            }
        }
        return $points
    }

    proc mean {a b} {
        format %.6g [expr {($a + $b) / 2.0}]
    }

    # results

    proc parse_log {path runs} {
        set expected {}
        foreach run $runs {
            dict set expected [dict get $run id] $run
        }
        set results {}
        set number 0
        foreach line [split [read_file $path] \n] {
            incr number
            study::check_line $path:$number $line
            if {![regexp {^char (\d+) (.*)$} $line -> id rest]} continue
            if {![dict exists $expected $id]} {
                error "$path:$number: unknown run $id"
            }
            set words [regexp -all -inline {\S+} $rest]
            if {[llength $words] % 2} {
                error "$path:$number: unreadable line '$line'"
            }
            foreach {key value} $words {
                if {![string is double -strict $value]} {
                    error "$path:$number: run $id gives '$value' for $key"
                }
                if {[dict exists $results $id $key]} {
                    error "$path:$number: run $id gives $key twice"
                }
                dict set results $id $key $value
            }
        }
        foreach id [dict keys $expected] {
            if {![dict exists $results $id]} {
                error "$path: no result for run $id"
            }
        }
        return $results
    }

    # figures of one edge run: delay, transition (ns), and where the energy window ran, energy
    # per supply and input charge (C)
    proc edge_figures {corner description run values} {
        set keys {delay t20 t80}
        if {[dict get $run energy]} {
            lappend keys final window q_in
        }
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "run [dict get $run id] has no $key"
            }
        }
        set output [dict get $run output]
        lassign [levels $corner $description $output] low high
        set rising [dict get $run rising]
        set out_rising [expr {$rising == ([dict get $run sense] eq "positive_unate")}]
        set delay [expr {[dict get $values delay] * 1e9}]
        set transition [expr {abs([dict get $values t80] - [dict get $values t20]) * 1e9}]
        if {$delay <= 0 || $transition <= 0} {
            error "run [dict get $run id]: delay $delay ns, transition $transition ns"
        }
        if {![dict get $run energy]} {
            return [dict create delay $delay transition $transition out_rising $out_rising]
        }

        set expected [expr {$out_rising ? $high : $low}]
        if {abs([dict get $values final] - $expected) > 0.1 * ($high - $low)} {
            error "run [dict get $run id]: $output ends at [dict get $values final] V, not $expected V"
        }
        set energy {}
        foreach supply [dict get $description supplies] {
            set key q_[source_name $supply]
            if {![dict exists $values $key]} {
                error "run [dict get $run id] has no $key"
            }
            dict set energy $supply [expr {-[voltage $corner $supply] * [dict get $values $key]}]
        }
        return [dict create delay $delay transition $transition energy $energy \
            charge [expr {-[dict get $values q_in]}] window [dict get $values window] \
            out_rising $out_rising]
    }

    # leakage power (W) per supply of one static state
    proc leak_figures {corner description run values} {
        set power {}
        foreach supply [dict get $description supplies] {
            if {![dict exists $values current_$supply]} {
                error "run [dict get $run id] has no current from $supply"
            }
            dict set power $supply [expr {-[voltage $corner $supply] * [dict get $values current_$supply]}]
        }
        return $power
    }

    # tables

    # value at (slew, load) by bilinear interpolation of a table on the given axes
    proc interpolate {table slews loads slew load} {
        set i [bracket $slews $slew]
        set j [bracket $loads $load]
        set s0 [lindex $slews $i]
        set s1 [lindex $slews $i+1]
        set l0 [lindex $loads $j]
        set l1 [lindex $loads $j+1]
        set u [expr {($slew - $s0) / double($s1 - $s0)}]
        set v [expr {($load - $l0) / double($l1 - $l0)}]
        set a [dict get $table [list $s0 $l0]]
        set b [dict get $table [list $s1 $l0]]
        set c [dict get $table [list $s0 $l1]]
        set d [dict get $table [list $s1 $l1]]
        expr {(1 - $u) * (1 - $v) * $a + $u * (1 - $v) * $b + (1 - $u) * $v * $c + $u * $v * $d}
    }

    proc bracket {axis value} {
        for {set i 0} {$i < [llength $axis] - 1} {incr i} {
            if {$value >= [lindex $axis $i] && $value <= [lindex $axis $i+1]} {
                return $i
            }
        }
        error "$value lies outside [lindex $axis 0] to [lindex $axis end]"
    }

    # midpoints that the grid misses, as extra slews and loads
    proc bends {tables slews loads} {
        variable bend_share
        variable bend_ns
        set extra_slews {}
        set extra_loads {}
        foreach table $tables {
            foreach point [midpoints $slews $loads] {
                if {![dict exists $table $point]} {
                    error "no value at midpoint $point"
                }
                lassign $point slew load
                set measured [dict get $table $point]
                set guess [interpolate $table $slews $loads $slew $load]
                set miss [expr {abs($guess - $measured)}]
                if {$miss > $bend_share * abs($measured) && $miss > $bend_ns} {
                    if {$slew ni $slews} {
                        lappend extra_slews $slew
                    } else {
                        lappend extra_loads $load
                    }
                }
            }
        }
        list [lsort -real -unique $extra_slews] [lsort -real -unique $extra_loads]
    }

    # Liberty

    proc number {value} {
        format %.6g [expr {$value + 0.0}]
    }

    proc index_line {key axis} {
        return "$key (\"[join [lmap value $axis {number $value}] {, }]\");"
    }

    proc table_lines {indent kind template table slews loads} {
        set lines [list "$indent$kind ($template) \{"]
        lappend lines "$indent  [index_line index_1 $slews]"
        lappend lines "$indent  [index_line index_2 $loads]"
        lappend lines "$indent  values ( \\"
        set rows {}
        foreach slew $slews {
            set row [lmap load $loads {number [dict get $table [list $slew $load]]}]
            lappend rows "$indent    \"[join $row {, }]\""
        }
        lappend lines "[join $rows ", \\\n"] \\"
        lappend lines "$indent  );" "$indent\}"
        return $lines
    }

    proc library_text {corner_name corner cells} {
        variable slew_low
        variable slew_high
        set vdd [dict get $corner vdd]
        set low [expr {round($slew_low * 100)}]
        set high [expr {round($slew_high * 100)}]
        set lines [list "/* generated by tcl/char.tcl from the netlists of signoff extract; do not edit */"]
        lappend lines "library (ifstack_$corner_name) \{"
        lappend lines "  comment : \"IFSTACK interface cells, IHP SG13G2, mos_[dict get $corner process], [dict get $corner temp] C\";"
        foreach line {
            "delay_model : table_lookup;"
            "capacitive_load_unit (1,pf);"
            "current_unit : \"1uA\";"
            "leakage_power_unit : \"1pW\";"
            "pulling_resistance_unit : \"1kohm\";"
            "time_unit : \"1ns\";"
            "voltage_unit : \"1V\";"
            "input_threshold_pct_fall : 50;"
            "input_threshold_pct_rise : 50;"
            "output_threshold_pct_fall : 50;"
            "output_threshold_pct_rise : 50;"
            "slew_derate_from_library : 1;"
        } {
            lappend lines "  $line"
        }
        foreach edge {fall rise} {
            lappend lines "  slew_lower_threshold_pct_$edge : $low;"
            lappend lines "  slew_upper_threshold_pct_$edge : $high;"
        }
        lappend lines "  default_max_transition : [number [lindex $char::slews end]];"
        lappend lines "  nom_process : 1;"
        lappend lines "  nom_temperature : [dict get $corner temp];"
        lappend lines "  nom_voltage : $vdd;"
        set used {}
        dict for {name cell} $cells {
            foreach supply [dict get $cell description supplies] {
                if {$supply ni $used} {
                    lappend used $supply
                }
            }
        }
        foreach supply [dict keys $cells::supplies] {
            if {$supply in $used} {
                lappend lines "  voltage_map ($supply, [number [voltage $corner $supply]]);"
            }
        }
        lappend lines "  operating_conditions ($corner_name) \{"
        lappend lines "    process : 1;" "    temperature : [dict get $corner temp];" "    voltage : $vdd;"
        lappend lines "  \}" "  default_operating_conditions : $corner_name;"

        dict for {name cell} $cells {
            if {[llength [dict get $cell arcs]]} {
                foreach {kind variable} {lu_table_template input_net_transition power_lut_template input_transition_time} {
                    set template [expr {$kind eq "lu_table_template" ? "delay_$name" : "energy_$name"}]
                    lappend lines "  $kind ($template) \{"
                    lappend lines "    variable_1 : $variable;"
                    lappend lines "    variable_2 : total_output_net_capacitance;"
                    lappend lines "    [index_line index_1 [dict get $cell slews]]"
                    lappend lines "    [index_line index_2 [dict get $cell loads]]"
                    lappend lines "  \}"
                }
            }
        }
        dict for {name cell} $cells {
            lappend lines {*}[cell_lines $corner $name $cell]
        }
        lappend lines "\}"
        return "[join $lines \n]\n"
    }

    proc cell_lines {corner name cell} {
        set description [dict get $cell description]
        set entry [dict get $description entry]
        set lines [list "  cell ($name) \{" "    area : [dict get $cell area];"]
        lappend lines "    cell_leakage_power : [number [dict get $cell leakage_mean]];"
        if {[dict exists $entry shifter]} {
            set shifter [dict get $entry shifter]
            lappend lines "    is_level_shifter : true;"
            lappend lines "    level_shifter_type : [dict get $shifter type];"
            lappend lines "    input_voltage_range ([join [dict get $shifter input] {, }]);"
            lappend lines "    output_voltage_range ([join [dict get $shifter output] {, }]);"
        }
        foreach supply [dict get $description supplies] {
            lappend lines "    pg_pin ($supply) \{"
            lappend lines "      pg_type : [dict get $cells::supplies $supply type];"
            lappend lines "      voltage_name : $supply;"
            lappend lines "    \}"
        }
        foreach entry_leak [dict get $cell leakage] {
            lassign $entry_leak when supply value
            lappend lines "    leakage_power () \{"
            if {$when ne ""} {
                lappend lines "      when : \"$when\";"
            }
            lappend lines "      related_pg_pin : $supply;" "      value : [number $value];" "    \}"
        }
        foreach input [dict get $description inputs] {
            lappend lines {*}[input_lines $description $cell $input]
        }
        foreach output [dict get $description outputs] {
            lappend lines {*}[output_lines $description $cell $name $output]
        }
        lappend lines "  \}"
        return $lines
    }

    proc input_lines {description cell input} {
        set pin [dict get $description pins $input]
        set lines [list "    pin ($input) \{" "      direction : input;"]
        lappend lines "      related_power_pin : [dict get $pin power];"
        lappend lines "      related_ground_pin : [dict get $pin ground];"
        set entry [dict get $description entry]
        if {[dict exists $entry shifter] && [dict get $entry shifter data] eq $input} {
            lappend lines "      level_shifter_data_pin : true;"
            lappend lines "      input_signal_level : [dict get $pin power];"
        }
        set rise [dict get $cell capacitance $input rise]
        set fall [dict get $cell capacitance $input fall]
        lappend lines "      capacitance : [number [expr {max($rise, $fall)}]];"
        lappend lines "      rise_capacitance : [number $rise];"
        lappend lines "      fall_capacitance : [number $fall];"
        lappend lines "    \}"
        return $lines
    }

    proc output_lines {description cell name output} {
        set pin [dict get $description pins $output]
        set slews [dict get $cell slews]
        set loads [dict get $cell loads]
        set lines [list "    pin ($output) \{" "      direction : output;"]
        lappend lines "      function : \"[dict get $pin function]\";"
        lappend lines "      related_power_pin : [dict get $pin power];"
        lappend lines "      related_ground_pin : [dict get $pin ground];"
        lappend lines "      max_capacitance : [number [lindex $loads end]];"
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc output] ne $output} continue
            set input [dict get $arc input]
            lappend lines "      timing () \{" "        related_pin : \"$input\";"
            lappend lines "        timing_sense : [dict get $arc sense];"
            lappend lines "        timing_type : combinational;"
            foreach {kind key edge} {cell_rise delay rise rise_transition transition rise
                                     cell_fall delay fall fall_transition transition fall} {
                set table [dict get $cell tables $input $output $edge $key]
                lappend lines {*}[table_lines "        " $kind delay_$name $table $slews $loads]
            }
            lappend lines "      \}"
            foreach supply [dict get $description supplies] {
                if {[voltage_is_zero $cell $supply]} continue
                lappend lines "      internal_power () \{" "        related_pin : \"$input\";"
                lappend lines "        related_pg_pin : $supply;"
                foreach {kind edge} {rise_power rise fall_power fall} {
                    set table [dict get $cell tables $input $output $edge energy $supply]
                    lappend lines {*}[table_lines "        " $kind energy_$name $table $slews $loads]
                }
                lappend lines "      \}"
            }
        }
        lappend lines "    \}"
        return $lines
    }

    proc voltage_is_zero {cell supply} {
        expr {[dict get $cell voltages $supply] == 0}
    }

    # flow

    proc read_area {path cell} {
        set text [read_file $path]
        if {![regexp "MACRO $cell\\M.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
            error "$path: no SIZE of $cell"
        }
        format %.4f [expr {$width * $height}]
    }

    proc prepare_cell {options corner corner_name cell} {
        variable root
        variable slews
        variable loads
        set netlist [file join [dict get $options -netlists] $cell.spice]
        set schematic [file join $root cdl $cell.cdl]
        set description [describe $cell $netlist $schematic]
        set arcs [arcs $description]
        set id 0
        set runs [leak_runs $description id]
        lappend runs {*}[edge_runs $arcs [grid $slews $loads] id]

        # midpoints only decide the grid, so they need no energy window
        lappend runs {*}[edge_runs $arcs [midpoints $slews $loads] id 0]

        set voltages {}
        foreach supply [dict get $description supplies] {
            dict set voltages $supply [voltage $corner $supply]
        }
        return [dict create cell $cell corner_name $corner_name netlist $netlist \
            description $description arcs $arcs slews $slews loads $loads voltages $voltages \
            area [read_area [file join $root build lef $cell.lef] $cell] \
            folder [file join [dict get $options -out] $corner_name $cell] \
            pending $runs runs {} results {} next $id sessions {}]
    }

    # one ngspice session a cell and corner for the runs still pending, several sessions at a time
    proc simulate {work_name pass} {
        upvar $work_name work
        variable corners_read
        set folders {}
        set owners {}
        dict for {corner_name cells} $work {
            dict for {cell entry} $cells {
                if {![llength [dict get $entry pending]]} continue
                set folder [file join [dict get $entry folder] $pass]
                set corner [dict get $corners_read $corner_name]
                study::prepare $folder [deck $corner $corner_name [dict get $entry description] \
                    [dict get $entry netlist] [dict get $entry pending]]
                lappend folders $folder
                dict set owners $folder [list $corner_name $cell]
            }
        }
        if {![llength $folders]} return

        set outcome [study::run_all $folders]
        foreach folder $folders {
            lassign [dict get $owners $folder] corner_name cell
            set status [dict get $outcome $folder]
            if {$status ne "ok"} {
                error "$cell at $corner_name: $status (see [file join $folder run.log])"
            }
            set entry [dict get $work $corner_name $cell]
            set pending [dict get $entry pending]
            set results [parse_log [file join $folder run.log] $pending]
            dict for {id values} $results {
                if {[dict exists $entry results $id]} {
                    set values [dict merge [dict get $entry results $id] $values]
                }
                dict set entry results $id $values
            }
            dict lappend entry runs {*}$pending
            dict set entry pending {}
            set seconds [session_time [file join $folder run.log]]
            set split [session_split [file join $folder run.log]]
            dict lappend entry sessions [list $pass [llength $pending] $seconds]
            puts [format "char: %-12s %-16s %-6s %4d runs %6.1f s (timing %.1f, energy %.1f,\
                leakage %.1f, the rest %.1f)" $cell $corner_name $pass [llength $pending] $seconds \
                {*}[dict values $split] [expr {$seconds - [tcl::mathop::+ {*}[dict values $split]]}]]
            dict set work $corner_name $cell $entry
        }
    }

    # the session's own time, which ngspice's rusage prints at the end
    proc session_time {path} {
        if {![regexp -line {^Total elapsed time \(seconds\) = (\S+)\s*$} [read_file $path] -> seconds]
            || ![string is double -strict $seconds]} {
            error "$path: no elapsed time"
        }
        return $seconds
    }

    # ngspice's analysis time of each kind of run in a session. Every run ends with rusage, whose
    # running total follows the run's own output, so each step of the total belongs to the kind
    # of the run printed last.
    proc session_split {path} {
        set split [dict create timing 0.0 energy 0.0 leakage 0.0]
        set kind ""
        set total 0.0
        set number 0
        foreach line [split [read_file $path] \n] {
            incr number
            if {[regexp {^char \d+ (\S+)} $line -> key]} {
                set kind [expr {$key eq "delay" ? "timing" : $key eq "window" ? "energy" : "leakage"}]
                continue
            }
            if {![regexp {^Total analysis time \(seconds\) = (\S*)} $line -> value]} continue
            if {![string is double -strict $value] || $value < $total} {
                error "$path:$number: unreadable analysis time '$value'"
            }
            if {$kind eq "" && $value > $total} {
                error "$path:$number: analysis time that follows no run"
            }
            if {$kind ne ""} {
                dict set split $kind [expr {[dict get $split $kind] + $value - $total}]
            }
            set total $value
            set kind ""
        }
        if {$total == 0.0} {
            error "$path: no analysis time"
        }
        return $split
    }

    # ngspice time of a cell and corner over its sessions, against its share of the budget
    proc budget_line {entry} {
        variable budget
        set runs 0
        set seconds 0.0
        foreach session [dict get $entry sessions] {
            lassign $session pass count time
            incr runs $count
            set seconds [expr {$seconds + $time}]
        }
        set paths 0
        foreach arc [dict get $entry arcs] {
            incr paths [llength [dict get $arc sides]]
        }
        set allowed [expr {$budget * max(1, $paths)}]
        format "char: %-12s %-16s total  %4d runs %6.1f s of %d s%s" [dict get $entry cell] \
            [dict get $entry corner_name] $runs $seconds $allowed [expr {$seconds > $allowed ? ", over" : ""}]
    }

    # keeps the larger of a table entry and a new value, because a table holds the slowest side state
    proc keep {name keys value} {
        upvar $name tables
        if {![dict exists $tables {*}$keys] || $value > [dict get $tables {*}$keys]} {
            dict set tables {*}$keys $value
        }
    }

    # delay and transition tables of each arc and output edge (input, output, rise or fall, figure,
    # point), from the runs done so far, or from those on the given axes
    proc edge_tables {entry {slews ""} {loads ""}} {
        set corner [dict get $char::corners_read [dict get $entry corner_name]]
        set description [dict get $entry description]
        set results [dict get $entry results]
        set tables {}
        foreach run [dict get $entry runs] {
            if {[dict get $run kind] ne "edge"} continue
            if {$slews ne "" && ([dict get $run slew] ni $slews || [dict get $run load] ni $loads)} continue
            set figures [edge_figures $corner $description $run [dict get $results [dict get $run id]]]
            set edge [expr {[dict get $figures out_rising] ? "rise" : "fall"}]
            set point [list [dict get $run slew] [dict get $run load]]
            foreach figure {delay transition} {
                keep tables [list [dict get $run input] [dict get $run output] $edge $figure $point] \
                    [dict get $figures $figure]
            }
        }
        return $tables
    }

    proc refine {entry} {
        set slews [dict get $entry slews]
        set loads [dict get $entry loads]
        set tables {}
        dict for {input outputs} [edge_tables $entry] {
            dict for {output edges} $outputs {
                dict for {edge figures} $edges {
                    lappend tables {*}[dict values $figures]
                }
            }
        }
        lassign [bends $tables $slews $loads] extra_slews extra_loads
        if {![llength $extra_slews] && ![llength $extra_loads]} {
            return $entry
        }
        set new_slews [lsort -real -unique [concat $slews $extra_slews]]
        set new_loads [lsort -real -unique [concat $loads $extra_loads]]
        set done {}
        foreach run [dict get $entry runs] {
            if {[dict get $run kind] eq "edge" && [dict get $run energy]} {
                dict set done [list [dict get $run slew] [dict get $run load]] 1
            }
        }
        set missing {}
        foreach point [grid $new_slews $new_loads] {
            if {![dict exists $done $point]} {
                lappend missing $point
            }
        }

        # a midpoint that joins the grid keeps its timing and runs its energy window alone
        set kept {}
        set joined {}
        set timed {}
        foreach run [dict get $entry runs] {
            if {[dict get $run kind] eq "edge" && [list [dict get $run slew] [dict get $run load]] in $missing} {
                lappend joined [dict merge $run {timing 0 energy 1}]
                dict set timed [list [dict get $run slew] [dict get $run load]] 1
                continue
            }
            lappend kept $run
        }
        dict set entry runs $kept
        set id [dict get $entry next]
        set points {}
        foreach point $missing {
            if {![dict exists $timed $point]} {
                lappend points $point
            }
        }
        dict set entry pending [concat $joined [edge_runs [dict get $entry arcs] $points id]]
        dict set entry next $id
        dict set entry slews $new_slews
        dict set entry loads $new_loads
        puts "char: [dict get $entry cell] at [dict get $entry corner_name] bends at slews {$extra_slews} loads {$extra_loads}"
        return $entry
    }

    # a state with its inputs in the cell's order, so that states compare as text
    proc ordered {description state} {
        set result {}
        foreach input [dict get $description inputs] {
            dict set result $input [dict get $state $input]
        }
        return $result
    }

    proc when {state} {
        set terms {}
        dict for {input value} $state {
            lappend terms [expr {$value ? $input : "!$input"}]
        }
        return [join $terms &]
    }

    # Liberty figures of a cell at a corner: tables on the final axes, capacitance, leakage
    proc finish {corner entry} {
        set description [dict get $entry description]
        set results [dict get $entry results]
        set slews [dict get $entry slews]
        set loads [dict get $entry loads]

        set leak {}
        set leakage {}
        set sum 0.0
        foreach run [dict get $entry runs] {
            if {[dict get $run kind] ne "leak"} continue
            set power [leak_figures $corner $description $run [dict get $results [dict get $run id]]]
            dict set leak [ordered $description [dict get $run state]] $power
            dict for {supply watts} $power {
                if {[dict get $entry voltages $supply] == 0} continue
                lappend leakage [list [when [dict get $run state]] $supply [expr {$watts * 1e12}]]
                set sum [expr {$sum + $watts * 1e12}]
            }
        }
        if {![dict size $leak]} {
            error "[dict get $entry cell]: no leakage run"
        }

        set tables [edge_tables $entry $slews $loads]
        set charges {}
        foreach run [dict get $entry runs] {
            if {[dict get $run kind] ne "edge"} continue
            set point [list [dict get $run slew] [dict get $run load]]
            if {[dict get $run slew] ni $slews || [dict get $run load] ni $loads} continue
            if {![dict get $run energy]} {
                error "[dict get $entry cell]: run [dict get $run id] on the grid has no energy window"
            }
            set figures [edge_figures $corner $description $run [dict get $results [dict get $run id]]]
            set edge [expr {[dict get $figures out_rising] ? "rise" : "fall"}]
            set input [dict get $run input]
            set output [dict get $run output]

            # internal energy: the supplies' energy less leakage over the window and the load's share
            set end_state [dict get $run state]
            dict set end_state $input [dict get $run rising]
            set before [dict get $leak [ordered $description [dict get $run state]]]
            set after [dict get $leak [ordered $description $end_state]]
            lassign [levels $corner $description $output] low high
            set load [expr {[dict get $run load] * 1e-12}]
            set pins [dict get $description pins $output]
            dict for {supply joules} [dict get $figures energy] {
                set joules [expr {$joules - ([dict get $before $supply] + [dict get $after $supply]) / 2.0 * [dict get $figures window]}]
                if {$edge eq "rise" && $supply eq [dict get $pins power]} {
                    set joules [expr {$joules - $load * ($high - $low) * $high}]
                }
                if {$edge eq "fall" && $supply eq [dict get $pins ground]} {
                    set joules [expr {$joules + $load * ($high - $low) * $low}]
                }
                keep tables [list $input $output $edge energy $supply $point] [expr {$joules * 1e12}]
            }

            lassign [levels $corner $description $input] in_low in_high
            set farads [expr {abs([dict get $figures charge]) / ($in_high - $in_low)}]
            dict lappend charges [list $input [expr {[dict get $run rising] ? "rise" : "fall"}]] $farads
        }

        set capacitance {}
        dict for {key values} $charges {
            lassign $key input edge
            set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values] * 1e12}]
            dict set capacitance $input $edge $mean
        }

        foreach {input outputs} $tables {
            foreach {output edges} $outputs {
                foreach {edge figures} $edges {
                    foreach figure {delay transition} {
                        if {[dict size [dict get $figures $figure]] != [llength $slews] * [llength $loads]} {
                            error "[dict get $entry cell]: $input to $output $edge $figure is not a full table"
                        }
                    }
                }
            }
        }

        return [dict create description $description arcs [dict get $entry arcs] slews $slews \
            loads $loads area [dict get $entry area] voltages [dict get $entry voltages] \
            leakage $leakage leakage_mean [expr {$sum / [dict size $leak]}] \
            capacitance $capacitance tables $tables sessions [dict get $entry sessions]]
    }

    proc main {argv} {
        variable root
        variable jobs
        set options [dict create -corners "" -cells "" -netlists [file join $root build extracted] \
            -out [file join $root build char] -lib [file join $root build lib] -jobs $jobs]
        if {[llength $argv] % 2} {
            error "options come in pairs: $argv"
        }
        foreach {key value} $argv {
            if {![dict exists $options $key]} {
                error "unknown option $key"
            }
            dict set options $key $value
        }
        set jobs [dict get $options -jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "-jobs takes a count, not '$jobs'"
        }
        set study::jobs $jobs

        variable corners_read
        set corners [read_corners [file join $root signoff ifstack.limits.toml]]
        set corners_read $corners
        set names [dict get $options -corners]
        if {$names eq ""} {
            set names [dict keys $corners]
        }
        foreach name $names {
            if {![dict exists $corners $name]} {
                error "unknown corner $name"
            }
        }
        set cells [dict get $options -cells]
        if {$cells eq ""} {
            set cells [dict keys $cells::cells]
        }

        set started [clock milliseconds]
        set work {}
        foreach corner_name $names {
            foreach cell $cells {
                dict set work $corner_name $cell [prepare_cell $options [dict get $corners $corner_name] \
                    $corner_name $cell]
            }
        }

        # first session: grid, midpoints and leakage
        simulate work first

        # second session where a table bends between grid points
        foreach corner_name $names {
            foreach cell $cells {
                dict set work $corner_name $cell [refine [dict get $work $corner_name $cell]]
            }
        }
        simulate work second
        foreach corner_name $names {
            foreach cell $cells {
                puts [budget_line [dict get $work $corner_name $cell]]
            }
        }

        file mkdir [dict get $options -lib]
        foreach corner_name $names {
            set corner [dict get $corners $corner_name]
            set finished {}
            foreach cell $cells {
                dict set finished $cell [finish $corner [dict get $work $corner_name $cell]]
            }
            set path [file join [dict get $options -lib] ifstack_$corner_name.lib]
            set handle [open $path w]
            puts -nonewline $handle [library_text $corner_name $corner $finished]
            close $handle
            puts "char: wrote $path"
        }
        puts "char: [llength $names] corners, [llength $cells] cells, [expr {([clock milliseconds] - $started) / 1000}] s"
        return 0
    }
}

source [file join $char::root tcl study.tcl]
source [file join $char::root spec cells.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} code]} {
        puts stderr "char: $code"
        exit 1
    }
    exit $code
}
