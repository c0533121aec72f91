package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl char.tcl]
source [file join $root tcl liberty.tcl]

set library_path [file join $root build lib ifstack_typ_1p20V_25C.lib]
set netlist [file join $root build extracted LS_STK_1.spice]
set folder [file join $root build tests lib check]

proc within {value reference share} {
    expr {abs($value - $reference) <= $share * abs($reference)}
}

# the plain deck at the typical corner, with the corner's models and supplies put in front
proc run_check {} {
    global root netlist folder
    foreach path [list $netlist [file join $root bench char_check_LS_STK_1.sp]] {
        if {![file readable $path]} {
            error "$path: no such file"
        }
    }
    set corners [char::read_corners [file join $root signoff ifstack.limits.toml]]
    set corner [dict get $corners typ_1p20V_25C]
    set text "* LS_STK_1 hand check\n[char::header $corner]\n"
    append text ".param vdd=[dict get $corner vdd] vddh=[dict get $corner params vddh]\n"
    append text ".include \"$netlist\"\n.include \"[file join $root bench char_check_LS_STK_1.sp]\"\n"
    study::prepare $folder $text
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b -o run.log deck.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice: $output"
    }
    set measures {}
    foreach line [split [char::read_file [file join $folder run.log]] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set measures $name $value
        }
    }
    foreach name {delay_rise delay_fall t20_rise t80_rise t20_fall t80_fall q_vdd_rise q_vddh_rise
                  q_vdd_fall q_vddh_fall q_a_rise q_a_fall xb_settle_10mv xb_settle_1mv
                  q_vddh_rise_4n q_vddh_rise_40n q_vddh_rise_150n e_vddh_rise_4n e_vddh_rise_40n
                  e_vddh_rise_150n} {
        if {![dict exists $measures $name]} {
            error "run.log has no $name"
        }
    }
    return $measures
}

proc table_value {cell kind {supply ""}} {
    global library
    set pin [liberty::group $cell pin Y]
    if {$kind in {rise_power fall_power}} {
        foreach power [liberty::groups $pin internal_power] {
            if {[liberty::attribute $power related_pg_pin] eq $supply} {
                return [liberty::at $library [liberty::group $power $kind ""] 0.0966 0.0234]
            }
        }
        error "no internal_power of $supply"
    }
    set timing [lindex [liberty::groups $pin timing] 0]
    liberty::at $library [lindex [liberty::groups $timing $kind] 0] 0.0966 0.0234
}

set library [liberty::read_library $library_path]
set cell [liberty::cell $library LS_STK_1]
set measures [run_check]
set load 23.4e-15

# delays and transitions
foreach {edge delay transition t20 t80} {rise cell_rise rise_transition t20_rise t80_rise
                                         fall cell_fall fall_transition t20_fall t80_fall} {
    test lib-delay-$edge "$delay at 0.0966 ns and 0.0234 pF equals the plain deck within 1 %" -body {
        within [table_value $cell $delay] [expr {[dict get $measures delay_$edge] * 1e9}] 0.01
    } -result 1
    test lib-transition-$edge "$transition equals the plain deck within 2 %" -body {
        set measured [expr {abs([dict get $measures $t80] - [dict get $measures $t20]) * 1e9}]
        within [table_value $cell $transition] $measured 0.02
    } -result 1
}

# energy of each edge from each supply: the supply's energy less its leakage, less the charge put
# on the load from VDDH on the rise and returned to VDD on the fall. Each supply is held to 3 % of
# the edge's whole energy, because VDD takes back current from VDDH and its share is small.
proc leakage_of {cell supply} {
    set watts {}
    foreach group [liberty::groups $cell leakage_power] {
        if {[liberty::attribute $group related_pg_pin] eq $supply} {
            lappend watts [expr {[liberty::number $group value] * 1e-12}]
        }
    }
    if {![llength $watts]} {
        error "no leakage_power of $supply"
    }
    expr {[tcl::mathop::+ {*}$watts] / [llength $watts]}
}

foreach {edge kind} {rise rise_power fall fall_power} {
    test lib-energy-$edge "$kind of VDD and VDDH each equal the plain deck within 3 % of the edge" -body {
        set deck {}
        foreach {supply volts} {VDD 1.2 VDDH 2.4} {
            dict set deck $supply [expr {-$volts * [dict get $measures q_[string tolower $supply]_$edge]
                - [leakage_of $cell $supply] * 60e-9}]
        }
        if {$edge eq "rise"} {
            dict set deck VDDH [expr {[dict get $deck VDDH] - $load * 1.2 * 2.4}]
        } else {
            dict set deck VDD [expr {[dict get $deck VDD] + $load * 1.2 * 1.2}]
        }
        set whole [expr {[dict get $deck VDD] + [dict get $deck VDDH]}]
        lmap supply {VDD VDDH} {
            expr {abs([table_value $cell $kind $supply] * 1e-12 - [dict get $deck $supply]) <= 0.03 * $whole}
        }
    } -result {1 1}
}

# the tail of the high latch node after Y rises: XB within 10 mV of VDDH inside the characteriser's
# energy window, and the Liberty's VDDH energy within 3 % of the deck's over 150 ns
test lib-tail-settle {XB settles within the energy window of the characteriser} -body {
    expr {[dict get $measures delay_rise] + [dict get $measures xb_settle_10mv] < $char::settle}
} -result 1

test lib-tail-energy {the VDDH rise energy of the Liberty equals the plain deck over 150 ns within 3 %} -body {
    set deck [expr {-2.4 * [dict get $measures q_vddh_rise_150n] - [leakage_of $cell VDDH] * 150e-9
        - $load * 1.2 * 2.4}]
    expr {abs([table_value $cell rise_power VDDH] * 1e-12 - $deck) <= 0.03 * $deck}
} -result 1

test lib-capacitance {rise and fall capacitance of A equal the charge over swing of the plain deck} -body {
    set pin [liberty::group $cell pin A]
    set rise [expr {[liberty::number $pin rise_capacitance] * 1e-12}]
    set fall [expr {[liberty::number $pin fall_capacitance] * 1e-12}]
    list [within $rise [expr {-[dict get $measures q_a_rise] / 1.2}] 0.03] \
        [within $fall [expr {[dict get $measures q_a_fall] / 1.2}] 0.03]
} -result {1 1}

# OpenSTA on a one-cell design: Y's ground at VDD must leave the table delays as they are
proc sta_arcs {library_file} {
    global root folder
    set script [file join $folder sta.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $library_file"
    puts $handle "read_verilog [file join $root tests cases lib top.v]"
    puts $handle "link_design top"
    puts $handle "create_clock -name virtual -period 10"
    puts $handle "set_input_delay 0 -clock virtual \[get_ports a\]"
    puts $handle "set_output_delay 0 -clock virtual \[get_ports y\]"
    puts $handle "set_input_transition 0.0966 \[get_ports a\]"
    puts $handle "set_load 0.0234 \[get_ports y\]"
    puts $handle "report_checks -fields {slew} -digits 5 -rise_to \[get_ports y\]"
    puts $handle "report_checks -fields {slew} -digits 5 -fall_to \[get_ports y\]"
    puts $handle "exit"
    close $handle
    set output [exec sta -no_splash -exit $script 2>@1]
    if {[regexp -line {^.*(Warning|Error).*$} $output line]} {
        error "sta: $line"
    }
    set found {}
    foreach {-> slew delay edge} [regexp -all -inline -line {^\s*([0-9.]+)\s+([0-9.]+)\s+[0-9.]+\s+([v^])\s+u1/Y} $output] {
        dict set found [expr {$edge eq "^" ? "rise" : "fall"}] [list $delay $slew]
    }
    if {[dict size $found] != 2} {
        error "sta: no rising and falling Y in\n$output"
    }
    return $found
}

test lib-opensta {OpenSTA reads the Liberty with no warning and times Y with the table values} -body {
    set found [sta_arcs $library_path]
    set result {}
    foreach {edge delay transition} {rise cell_rise rise_transition fall cell_fall fall_transition} {
        lassign [dict get $found $edge] sta_delay sta_slew
        lappend result [within $sta_delay [table_value $cell $delay] 0.0002] \
            [within $sta_slew [table_value $cell $transition] 0.0002]
    }
    set result
} -result {1 1 1 1}

cleanupTests
