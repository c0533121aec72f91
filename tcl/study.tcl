#!/usr/bin/env tclsh
# usage: tclsh tcl/study.tcl ?-corners LIST? ?-cases LIST? ?-vdd V? ?-out DIR? ?-deck FILE? CDL

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell LS_STK_1
    variable ports {A Y VDD VDDH VSS}
    variable jobs 2

    # corner: models, VDD, temperature, stress limit
    variable corners {
        typ     {lib mos_tt vdd 1.20 temp 25  margin 1}
        slow    {lib mos_ss vdd 1.08 temp 125 margin 0}
        ff_cold {lib mos_ff vdd 1.26 temp -40 margin 0}
        ff_hot  {lib mos_ff vdd 1.26 temp 125 margin 0}
        tt_high {lib mos_tt vdd 1.26 temp 25  margin 0}
    }

    # case: kind, input transition (0 to 100 %), load
    variable cases {
        edge_50p_20f    {kind edge slew 50e-12   load 20e-15}
        edge_1n_20f     {kind edge slew 1e-9     load 20e-15}
        edge_18p6_1f    {kind edge slew 18.6e-12 load 1e-15}
        edge_18p6_300f  {kind edge slew 18.6e-12 load 300e-15}
        edge_2n5_1f     {kind edge slew 2.5e-9   load 1e-15}
        edge_2n5_300f   {kind edge slew 2.5e-9   load 300e-15}
        ramp_a0         {kind ramp a 0}
        ramp_a1         {kind ramp a 1}
        wake_a0_xa      {kind wake a 0 high P2A}
        wake_a0_xb      {kind wake a 0 high P2B}
        wake_a1_xa      {kind wake a 1 high P2A}
        wake_a1_xb      {kind wake a 1 high P2B}
        start_a0_xa     {kind start a 0 high P2A}
        start_a0_xb     {kind start a 0 high P2B}
        start_a1_xa     {kind start a 1 high P2A}
        start_a1_xb     {kind start a 1 high P2B}
        hold_a0_xa      {kind hold a 0 high P2A judge 0}
        hold_a0_xb      {kind hold a 0 high P2B judge 0}
        hold_a1_xa      {kind hold a 1 high P2A judge 0}
        hold_a1_xb      {kind hold a 1 high P2B judge 0}
        leak            {kind leak}
    }
    variable base_cases {edge_50p_20f edge_1n_20f ramp_a0 ramp_a1}

    # edge timing: A rises at 5 ns and every 40 ns after, falls 20 ns after each rise
    variable edge_times {5e-9 25e-9 45e-9 65e-9}
    variable edge_stop 85e-9

    proc limit_for {corner} {
        variable corners
        set limit $::template::stress_limit
        if {[dict get $corners $corner margin]} {
            set limit [expr {$limit - $::template::stress_margin_typ}]
        }
        return $limit
    }

    # cdl reading

    proc read_cdl {path} {
        variable cell
        variable ports
        set handle [open $path r]
        set text [read $handle]
        close $handle

        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[string index $line 0] eq "+" && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }

        set inside 0
        set found 0
        set devices {}
        foreach line $lines {
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]
            set head [string toupper [lindex $words 0]]
            if {$head eq ".SUBCKT"} {
                if {[string equal -nocase [lindex $words 1] $cell]} {
                    set pins [lrange $words 2 end]
                    if {[string toupper $pins] ne [string toupper $ports]} {
                        error "$path: $cell has pins '$pins', expected '$ports'"
                    }
                    set inside 1
                    set found 1
                }
                continue
            }
            if {!$inside} continue
            if {$head eq ".ENDS"} {
                set inside 0
                continue
            }
            if {[string index $head 0] ne "M" || [llength $words] < 6} {
                error "$path: unsupported line in $cell: $line"
            }
            lassign $words name drain gate source bulk model
            if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
                error "$path: $name is $model, only sg13_lv_nmos and sg13_lv_pmos are judged"
            }
            lappend devices [dict create name $name model $model \
                nets [list $drain $gate $source $bulk] params [lrange $words 6 end]]
        }
        if {!$found} {
            error "$path: no .SUBCKT $cell"
        }
        if {$inside} {
            error "$path: .SUBCKT $cell has no .ENDS"
        }
        if {![llength $devices]} {
            error "$path: $cell has no devices"
        }
        return $devices
    }

    # deck writing

    proc node {net} {
        variable ports
        set index [lsearch -exact [string toupper $ports] [string toupper $net]]
        if {$index >= 0} {
            return [string tolower [lindex $ports $index]]
        }
        return "x1.[string tolower $net]"
    }

    # pair name and terminal indices into drain gate source bulk
    variable pairs {vgs {1 2} vgd {1 0} vds {0 2} vgb {1 3}}

    proc measures {devices} {
        variable pairs
        set lines {}
        set names {}
        set zero {}
        foreach device $devices {
            set nets [dict get $device nets]
            foreach {pair terminals} $pairs {
                set name [string tolower "[dict get $device name]_$pair"]
                lassign $terminals first second
                set one [lindex $nets $first]
                set two [lindex $nets $second]
                if {[string equal -nocase $one $two]} {
                    lappend zero $name
                    continue
                }
                # behavioural sources, because ngspice takes at most 99 par() calls a deck
                lappend lines "b$name s_$name 0 v=abs(v([node $one])-v([node $two]))"
                lappend lines ".meas tran $name max v(s_$name)"
                lappend names $name
            }
        }
        return [list $lines $names $zero]
    }

    proc subckt_text {devices} {
        variable cell
        variable ports
        set lines [list ".subckt $cell $ports"]
        foreach device $devices {
            lappend lines "X[dict get $device name] [dict get $device nets] [dict get $device model] [dict get $device params]"
        }
        lappend lines ".ends"
        return [join $lines \n]
    }

    proc pwl {points} {
        set numbers {}
        foreach point $points {
            lappend numbers [format %.6g $point]
        }
        return "pwl([join $numbers { }])"
    }

    proc latch_node {devices thesis} {
        foreach device $devices {
            if {[string match -nocase "*$thesis" [dict get $device name]]} {
                set nets [dict get $device nets]
                foreach net [list [lindex $nets 0] [lindex $nets 2]] {
                    if {![string equal -nocase $net VDDH]} {
                        return [node $net]
                    }
                }
            }
        }
        error "no $thesis device with a drain off VDDH"
    }

    # returns deck text and the names the log must hold
    proc deck {devices corner case {vdd_override ""}} {
        variable corners
        variable cases
        variable edge_times
        variable edge_stop
        variable cell

        set lib [dict get $corners $corner lib]
        set vdd [dict get $corners $corner vdd]
        if {$vdd_override ne ""} {
            set vdd $vdd_override
        }
        set vddh [expr {2.0 * $vdd}]
        set temp [dict get $corners $corner temp]
        set spec [dict get $cases $case]
        set kind [dict get $spec kind]

        set text {}
        lappend text "* $case at $corner, VDD $vdd V"
        lappend text ".lib cornerMOSlv.lib $lib"
        lappend text ".options method=gear"
        lappend text ".temp $temp"
        lappend text [subckt_text $devices]
        lappend text "x1 a y vdd vddh vss $cell"
        lappend text "vvss vss 0 0"

        lassign [measures $devices] meas names zero
        set extra {}

        switch -- $kind {
            edge {
                set slew [dict get $spec slew]
                set load [dict get $spec load]
                set points {0 0}
                set level 0
                foreach time $edge_times {
                    lappend points $time [expr {$level * $vdd}]
                    set level [expr {1 - $level}]
                    lappend points [expr {$time + $slew}] [expr {$level * $vdd}]
                }
                lappend text "vvdd vdd 0 $vdd"
                lappend text "vvddh vddh 0 $vddh"
                lappend text "va a 0 [pwl $points]"
                lappend text "cload y 0 $load"
                lappend text ".tran 5p $edge_stop"
                set half [expr {$vdd / 2.0}]
                set middle [expr {1.5 * $vdd}]
                lappend extra ".meas tran delay_rise trig v(a) val=$half rise=2 targ v(y) val=$middle rise=2"
                lappend extra ".meas tran delay_fall trig v(a) val=$half fall=2 targ v(y) val=$middle fall=2"
                set level 0
                set index 0
                foreach time [concat $edge_times $edge_stop] {
                    set name [expr {$level ? "level_high_$index" : "level_low_$index"}]
                    lappend extra ".meas tran $name find v(y) at=[expr {$time - 0.5e-9}]"
                    set level [expr {1 - $level}]
                    incr index
                }
                set meas [concat $meas $extra]
            }
            ramp - start - wake - hold {
                set a [dict get $spec a]
                switch -- $kind {
                    ramp {
                        set shape {0 0 1e-7 0 1.1e-6 1 2.1e-6 1 3.1e-6 0 3.3e-6 0}
                        set check 2.0e-6
                        set stop 3.3e-6
                        set start 0
                    }
                    start {
                        set shape {0 0 1e-7 0 1.1e-6 1 2.1e-6 1}
                        set check 2.0e-6
                        set stop 2.1e-6
                        set start 0
                    }
                    wake {
                        set shape {0 0.5 1e-7 0.5 6e-7 1 1.6e-6 1}
                        set check 1.5e-6
                        set stop 1.6e-6
                        set start 0.5
                    }
                    hold {
                        set shape {0 1 3e-7 1}
                        set check 2.9e-7
                        set stop 3e-7
                        set start 1
                    }
                }
                foreach {source net scale} [list vvdd vdd $vdd vvddh vddh $vddh va a [expr {$a * $vdd}]] {
                    set points {}
                    foreach {time fraction} $shape {
                        lappend points $time [expr {$fraction * $scale}]
                    }
                    lappend text "$source $net 0 [pwl $points]"
                }
                lappend text "cload y 0 20f"
                lappend text ".tran [expr {$kind eq "hold" ? "10p" : "100p"}] $stop"
                set name [expr {$a ? "level_high_end" : "level_low_end"}]
                lappend extra ".meas tran $name find v(y) at=$check"
                if {$kind ne "ramp"} {
                    set high [latch_node $devices [dict get $spec high]]
                    set other [dict get {P2A P2B P2B P2A} [dict get $spec high]]
                    set low [latch_node $devices $other]
                    # from zero supply the wrong state is a small offset on the wrong-high node
                    if {$kind eq "start"} {
                        lappend text ".ic v($high)=0.3 v($low)=0"
                    } else {
                        set start [expr {$start * $vdd}]
                        lappend text ".ic v($high)=[expr {2.0 * $start}] v($low)=$start"
                    }
                }
                set meas [concat $meas $extra]
            }
            leak {
                lappend text "vvdd vdd 0 $vdd"
                lappend text "vvddh vddh 0 $vddh"
                lappend text "va a 0 0"
                lappend text ".options gmin=1e-18"
                lappend text ".dc va 0 $vdd $vdd"
                set meas {}
                set names {}
                set zero {}
                foreach {name at} [list 0 0 1 $vdd] {
                    lappend extra ".meas dc leak_vdd_a$name find i(vvdd) at=$at"
                    lappend extra ".meas dc leak_vddh_a$name find i(vvddh) at=$at"
                }
                set meas $extra
            }
            default {
                error "unknown case kind $kind"
            }
        }
        foreach line $extra {
            lappend names [lindex $line 2]
        }
        lappend text {*}$meas
        lappend text ".end"
        return [list [join $text \n]\n $names $zero]
    }

    # log parsing

    variable error_patterns {
        {^\s*Error}
        {error:}
        {failed}
        {singular matrix}
        {[Tt]imestep too small}
        {aborted}
        {can't parse}
        {[Uu]nknown}
    }

    proc parse_log {path names} {
        variable error_patterns
        if {![file exists $path]} {
            error "$path: no ngspice log"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle

        foreach line [split $text \n] {
            foreach pattern $error_patterns {
                if {[regexp -- $pattern $line]} {
                    error "$path: ngspice reports: [string trim $line]"
                }
            }
        }

        set values {}
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)} $line -> name value]} {
                dict set values [string tolower $name] $value
            }
        }
        set result {}
        foreach name $names {
            if {![dict exists $values $name]} {
                error "$path: no value for $name"
            }
            set value [dict get $values $name]
            if {![string is double -strict $value]} {
                error "$path: value '$value' of $name is not a number"
            }
            dict set result $name $value
        }
        return $result
    }

    # worst gating pair (vgs, vgd, vds) and worst vgb
    proc worst {values} {
        set best {}
        set best_vgb {}
        dict for {name value} $values {
            if {![regexp {^(.+)_(vgs|vgd|vds|vgb)$} $name -> device pair]} continue
            if {$pair eq "vgb"} {
                if {$best_vgb eq "" || $value > [lindex $best_vgb 2]} {
                    set best_vgb [list $device $pair $value]
                }
            } elseif {$best eq "" || $value > [lindex $best 2]} {
                set best [list $device $pair $value]
            }
        }
        if {$best eq ""} {
            error "no stress values"
        }
        return [list $best $best_vgb]
    }

    # pairs over the limit, largest first
    proc over_limit {values limit} {
        set over {}
        dict for {name value} $values {
            if {[regexp {_(vgs|vgd|vds)$} $name] && $value > $limit} {
                lappend over [list $name $value]
            }
        }
        return [lsort -real -decreasing -index 1 $over]
    }

    proc level_failures {values vdd} {
        set failures {}
        dict for {name value} $values {
            if {[string match level_high_* $name] && $value < 2.0 * $vdd - 0.1 * $vdd} {
                lappend failures "$name [format %.3f $value]"
            }
            if {[string match level_low_* $name] && $value > 1.1 * $vdd} {
                lappend failures "$name [format %.3f $value]"
            }
        }
        return $failures
    }

    # running

    variable running 0
    variable results {}

    proc launch {folder deckfile} {
        variable running
        set command [list | env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b -o run.log $deckfile 2>@1]
        set here [pwd]
        cd $folder
        set channel [open $command r]
        cd $here
        fconfigure $channel -blocking 0
        fileevent $channel readable [list study::finished $channel $folder]
        incr running
    }

    proc finished {channel folder} {
        variable running
        variable results
        read $channel
        if {![eof $channel]} return
        fconfigure $channel -blocking 1
        set status ok
        if {[catch {close $channel} message]} {
            set status "ngspice exit: $message"
        }
        dict set results $folder $status
        incr running -1
    }

    proc run_all {folders} {
        variable running
        variable results
        variable jobs
        set results {}
        set queue $folders
        while {[llength $queue] || $running} {
            while {[llength $queue] && $running < $jobs} {
                launch [lindex $queue 0] deck.sp
                set queue [lrange $queue 1 end]
            }
            vwait study::running
        }
        return $results
    }

    proc prepare {folder text} {
        variable root
        file mkdir $folder
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle $text
        close $handle
        set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        set handle [open $init r]
        set content [read $handle]
        close $handle
        set handle [open [file join $folder .spiceinit] w]
        puts $handle $content
        puts $handle "set num_threads=1"
        close $handle
        file delete -force [file join $folder run.log]
    }

    proc format_worst {entry} {
        if {$entry eq ""} {
            return "-"
        }
        lassign $entry device pair value
        return "[string toupper $device] $pair [format %.3f $value]"
    }

    proc main {argv} {
        variable root
        variable corners
        variable cases
        variable base_cases

        set options [dict create -corners {typ slow} -cases $base_cases -vdd "" -out "" -deck ""]
        while {[llength $argv] > 1} {
            set argv [lassign $argv key value]
            if {![dict exists $options $key]} {
                error "unknown option $key"
            }
            dict set options $key $value
        }
        if {[llength $argv] != 1} {
            error "usage: study.tcl ?-corners LIST? ?-cases LIST? ?-vdd V? ?-out DIR? ?-deck FILE? CDL"
        }
        set cdl [lindex $argv 0]
        set devices [read_cdl $cdl]
        set cases_run [dict get $options -cases]
        if {$cases_run eq "all"} {
            set cases_run [dict keys $cases]
        }
        set vdd [dict get $options -vdd]

        # plain deck only
        if {[dict get $options -deck] ne ""} {
            lassign [deck $devices typ edge_50p_20f] text
            set header "* LS_STK_1 stress study, typ_1p20V_25C, 50 ps edges and 20 fF, generated by tcl/study.tcl -deck from [file tail $cdl]"
            set handle [open [dict get $options -deck] w]
            puts -nonewline $handle "$header\n[join [lrange [split $text \n] 1 end] \n]"
            close $handle
            return 0
        }

        set out [dict get $options -out]
        if {$out eq ""} {
            set out [file join $root build study [file rootname [file tail $cdl]]]
        }

        set plan {}
        foreach corner [dict get $options -corners] {
            if {![dict exists $corners $corner]} {
                error "unknown corner $corner"
            }
            foreach case $cases_run {
                if {![dict exists $cases $case]} {
                    error "unknown case $case"
                }
                set tag $corner
                if {$vdd ne ""} {
                    append tag _[string map {. p} $vdd]
                }
                set folder [file join $out $tag $case]
                lassign [deck $devices $corner $case $vdd] text names zero
                prepare $folder $text
                dict set plan $folder [list $corner $case $names $zero]
            }
        }

        set status [run_all [dict keys $plan]]

        set errors 0
        set misses 0
        set summary {}
        dict for {folder entry} $plan {
            lassign $entry corner case names zero
            if {[dict get $status $folder] ne "ok"} {
                puts stderr "$folder: [dict get $status $folder]"
                incr errors
                continue
            }
            if {[catch {parse_log [file join $folder run.log] $names} values]} {
                puts stderr $values
                incr errors
                continue
            }
            set handle [open [file join $folder values.txt] w]
            foreach {name value} [lsort -stride 2 -index 1 -real -decreasing $values] {
                puts $handle [format "%-20s %.4f" $name $value]
            }
            close $handle

            set corner_vdd [expr {$vdd eq "" ? [dict get $corners $corner vdd] : $vdd}]
            set limit [limit_for $corner]
            set line [format "%-8s %-15s" $corner $case]
            if {$case eq "leak"} {
                dict for {name value} $values {
                    append line [format " %s %.3g nA" $name [expr {-1e9 * $value}]]
                }
                puts $line
                continue
            }
            lassign [worst $values] top top_vgb
            append line [format " worst %-16s vgb %-16s" [format_worst $top] [format_worst $top_vgb]]
            if {[dict exists $values delay_rise]} {
                append line [format " rise %.0f ps fall %.0f ps" \
                    [expr {1e12 * [dict get $values delay_rise]}] [expr {1e12 * [dict get $values delay_fall]}]]
            }
            # a forced wrong start is judged on its final level only
            set judged [expr {![dict exists $cases $case judge] || [dict get $cases $case judge]}]
            set over [over_limit $values $limit]
            if {!$judged} {
                append line " stress not judged"
            } elseif {[llength $over]} {
                append line " OVER $limit: [llength $over] pairs"
                incr misses
            }
            set failures [level_failures $values $corner_vdd]
            if {[llength $failures]} {
                append line " LEVEL [join $failures {, }]"
                incr misses
            }
            puts $line
            if {$judged} {
                dict lappend summary $corner $top
            }
        }

        dict for {corner tops} $summary {
            set top [lindex [lsort -real -decreasing -index 2 $tops] 0]
            puts [format "%-8s devices %d worst %s limit %.2f" $corner [llength $devices] [format_worst $top] [limit_for $corner]]
        }
        if {$errors} {
            puts stderr "$errors runs failed"
            return 1
        }
        if {$misses} {
            return 2
        }
        return 0
    }
}

source [file join $study::root spec template.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} code]} {
        puts stderr "study: $code"
        exit 1
    }
    exit $code
}
