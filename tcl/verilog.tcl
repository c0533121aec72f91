#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval verilog {
    proc expression {tree} {
        switch [lindex $tree 0] {
            pin {return [lindex $tree 1]}
            constant {return "1'b[lindex $tree 1]"}
            not {return "~[operand $tree [lindex $tree 1]]"}
        }
        set operator [dict get {and & or | xor ^} [lindex $tree 0]]
        return "[operand $tree [lindex $tree 1]] $operator [operand $tree [lindex $tree 2]]"
    }

    # Verilog ranks xor between and and or, unlike Liberty, so every mixed operand is bracketed
    proc operand {parent tree} {
        set text [expression $tree]
        if {[lindex $tree 0] in {pin constant not}
            || ([lindex $parent 0] ne "not" && [lindex $tree 0] eq [lindex $parent 0])} {
            return $text
        }
        return "($text)"
    }

    proc translate {text pins where} {
        set tree [liberty::function $text "$where: "]
        foreach pin [liberty::function_pins $tree] {
            if {$pin ni $pins} {
                error "$where: function \"$text\" reads $pin, which is no input of the cell"
            }
        }
        expression $tree
    }

    proc delay {library group transition load} {
        set value [liberty::at $library $group $transition $load]
        format %.6g [expr {$value * [dict get [liberty::units $library] time]}]
    }

    proc table_group {timing kind} {
        set found [liberty::groups $timing $kind]
        if {[llength $found] != 1} {
            error "[dict get $timing where]: timing of [llength $found] $kind tables, expected 1"
        }
        lindex $found 0
    }

    # specify paths of one output, one line each
    proc paths {library output transition load inputs} {
        set name [lindex [dict get $output value] 0]
        set paths {}
        set three_state {}
        foreach timing [liberty::groups $output timing] {
            set where [dict get $timing where]
            set related [liberty::attribute $timing related_pin]
            set type [liberty::attribute $timing timing_type combinational]
            set sense [liberty::attribute $timing timing_sense ""]
            if {$sense ni {positive_unate negative_unate non_unate}
                && !($sense eq "" && [string match three_state_* $type])} {
                error "$where: timing_sense '$sense' of $name"
            }
            set rise [delay $library [table_group $timing cell_rise] $transition $load]
            set fall [delay $library [table_group $timing cell_fall] $transition $load]
            set condition ""
            if {[liberty::has $timing when]} {
                set condition "if ([translate [liberty::attribute $timing when] $inputs $where]) "
            }
            foreach pin $related {
                if {$pin ni $inputs} {
                    error "$where: related_pin $pin of $name is no input of the cell"
                }
                switch $type {
                    combinational {
                        set arrow [expr {$sense eq "non_unate" ? "*>" : "=>"}]
                        set key [list $condition $pin]
                        if {[dict exists $paths $key]} {
                            error "$where: a second combinational arc from $pin to $name"
                        }
                        dict set paths $key "$condition\($pin $arrow $name) = ($rise, $fall);"
                    }
                    three_state_enable - three_state_disable {
                        set key [list $condition $pin]
                        if {[dict exists $three_state $key $type]} {
                            error "$where: a second $type arc from $pin to $name"
                        }
                        dict set three_state $key $type [list $rise $fall]
                    }
                    default {
                        error "$where: timing_type $type of $name is not supported"
                    }
                }
            }
        }

        # an enable pin takes the six-delay form (01, 10, 0z, z1, 1z, z0)
        dict for {key arcs} $three_state {
            lassign $key condition pin
            if {[dict size $arcs] != 2} {
                error "$name: $pin has a [dict keys $arcs] arc but not both three-state arcs"
            }
            lassign [dict get $arcs three_state_enable] enable_rise enable_fall
            lassign [dict get $arcs three_state_disable] disable_rise disable_fall
            if {[dict exists $paths $key]} {
                error "$name: $pin has both combinational and three-state arcs"
            }
            set delays [list $enable_rise $enable_fall $disable_rise $enable_rise $disable_fall $enable_fall]
            dict set paths $key "$condition\($pin => $name) = ([join $delays {, }]);"
        }
        dict values $paths
    }

    proc module_text {library cell source transition load} {
        set name [lindex [dict get $cell value] 0]
        foreach kind {bus bundle} {
            if {[llength [liberty::groups $cell $kind]]} {
                error "[dict get $cell where]: $name has a $kind, which is not supported"
            }
        }

        set ports {}
        set inputs {}
        set outputs {}
        foreach pin [liberty::groups $cell pin] {
            set pin_name [lindex [dict get $pin value] 0]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin_name]} {
                error "[dict get $pin where]: pin '$pin_name' is no plain Verilog name"
            }
            set direction [liberty::attribute $pin direction]
            if {$direction ni {input output inout}} {
                error "[dict get $pin where]: direction '$direction' of $pin_name"
            }
            lappend ports "$direction $pin_name"
            if {$direction ne "output"} {
                lappend inputs $pin_name
            }
            if {$direction ne "input"} {
                lappend outputs $pin
            }
        }
        set supplies [lmap pin [liberty::groups $cell pg_pin] {lindex [dict get $pin value] 0}]
        if {[llength $supplies] == 0} {
            error "[dict get $cell where]: $name has no pg_pin"
        }

        set lines [list "// generated by tcl/verilog.tcl from $source, do not edit" "`timescale 1ns/1ps" ""]
        lappend lines "module $name ("
        set count [llength $ports]
        foreach port $ports {
            incr count -1
            lappend lines "    $port[expr {$count ? "," : ""}]"
        }
        lappend lines "`ifdef USE_POWER_PINS"
        set first [expr {[llength $ports] == 0}]
        foreach supply $supplies {
            lappend lines "[expr {$first ? "    " : "  , "}]inout $supply"
            set first 0
        }
        lappend lines "`endif" ");"

        set assigns {}
        set paths {}
        foreach pin $outputs {
            set pin_name [lindex [dict get $pin value] 0]
            set where [dict get $pin where]
            if {![liberty::has $pin function]} {
                if {[liberty::attribute $pin direction] eq "inout"} continue
                error "$where: output $pin_name has no function"
            }
            set value [translate [liberty::attribute $pin function] $inputs $where]
            if {[liberty::has $pin three_state]} {
                set value "([translate [liberty::attribute $pin three_state] $inputs $where]) ? 1'bz : ($value)"
            }
            lappend assigns "    assign $pin_name = $value;"
            lappend paths {*}[paths $library $pin $transition $load $inputs]
        }
        if {[llength $assigns]} {
            lappend lines "" {*}$assigns
        }
        if {[llength $paths]} {
            lappend lines "" "    // delays at $transition ns input transition and $load pF load, [liberty::corner $library]"
            lappend lines "    specify"
            foreach path $paths {
                lappend lines "        $path"
            }
            lappend lines "    endspecify"
        }
        lappend lines "" "endmodule"
        return "[join $lines \n]\n"
    }

    proc main {arguments} {
        set transition $liberty::transition
        set load $liberty::load
        while {[string match -* [lindex $arguments 0]]} {
            set arguments [lassign $arguments option value]
            switch -- $option {
                -transition {set transition $value}
                -load {set load $value}
                default {error "unknown option $option"}
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "$option '$value' is not a positive number"
            }
        }
        if {[llength $arguments] != 2} {
            error "usage: tclsh tcl/verilog.tcl ?-transition NS? ?-load PF? LIBERTY OUTDIR"
        }
        lassign $arguments source folder

        # every module is built before any file is written, so a failure leaves no partial set
        set library [liberty::read_library $source]
        set modules {}
        foreach cell [liberty::cells $library] {
            dict set modules [lindex [dict get $cell value] 0] [module_text $library $cell $source $transition $load]
        }
        if {[dict size $modules] == 0} {
            error "$source: no cells"
        }
        file mkdir $folder
        dict for {name text} $modules {
            set handle [open [file join $folder $name.v] w]
            puts -nonewline $handle $text
            close $handle
        }
        return [dict keys $modules]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
