#!/usr/bin/env tclsh
# usage: tclsh tcl/study.tcl ?-corners LIST? ?-cases LIST? ?-vdd V? ?-temp C? ?-out DIR? ?-deck FILE? ?-netlist FILE? ?-jobs N? CDL

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable jobs 2

    # cells: ports, upper supply, ground of the output swing, judged models, latch devices, and the
    # nets of the latch and output with the side of the swing each takes while A is low
    variable profiles {
        LS_STK_1 {
            ports {A Y VDD VDDH VSS} upper VDDH ground VDD
            models {sg13_lv_nmos sg13_lv_pmos} latch {P2A P2B}
            island_a0 {XA upper XB ground XBN upper Y ground}
        }
        LS_UP_HV_1 {
            ports {A Y VDD VDDIO VSS} upper VDDIO ground VSS
            models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} latch {} island_a0 {}
        }
    }

    # corner: models, VDD, temperature, stress margin. The specification's two corners, then every
    # model corner at both temperature ends, at the stated maximum supply unless -vdd is given.
    variable vmax 1.22
    variable corners {
        typ     {lib mos_tt vdd 1.20 temp 25  margin 1}
        slow    {lib mos_ss vdd 1.08 temp 125 margin 0}
    }
    foreach model {tt ss ff sf fs} {
        foreach {end temp} {cold -40 hot 125} {
            dict set corners ${model}_$end [list lib mos_$model vdd $vmax temp $temp margin 0]
        }
    }
    variable groups {
        spec   {typ slow}
        models {tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
    }

    # case: kind, input transition (0 to 100 %), load. A case that names its own corner, VDD and
    # temperature runs once at those, whatever corners the run is given.
    variable cases {
        edge_50p_20f    {kind edge slew 50e-12   load 20e-15}
        edge_1n_20f     {kind edge slew 1e-9     load 20e-15}
        edge_18p6_1f    {kind edge slew 18.6e-12 load 1e-15}
        edge_18p6_300f  {kind edge slew 18.6e-12 load 300e-15}
        edge_2n5_1f     {kind edge slew 2.5e-9   load 1e-15}
        edge_2n5_300f   {kind edge slew 2.5e-9   load 300e-15}
        edge_92p5_23p2f {kind edge slew 92.5e-12 load 23.2e-15 corner ff_hot vdd 1.217 temp 97}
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

    # the thick-oxide shifter takes the edges and ramps, and each supply first
    variable cell_cases [dict create LS_STK_1 $cases]
    dict set cell_cases LS_UP_HV_1 [dict merge \
        [dict filter $cases script {name spec} {expr {[dict get $spec kind] in {edge ramp}}}] {
            order_vdd_a0    {kind order a 0 first vdd}
            order_vdd_a1    {kind order a 1 first vdd}
            order_upper_a0  {kind order a 0 first upper}
            order_upper_a1  {kind order a 1 first upper}
        }]

    proc use_cell {name} {
        variable profiles
        variable cell_cases
        variable cell
        variable ports
        variable upper
        variable ground
        variable models
        variable latch_devices
        variable island_a0
        variable cases
        if {![dict exists $profiles $name]} {
            error "no profile for cell $name ([join [dict keys $profiles] {, }])"
        }
        set cell $name
        foreach key {ports upper ground models} {
            set $key [dict get $profiles $name $key]
        }
        set latch_devices [dict get $profiles $name latch]
        set island_a0 [dict get $profiles $name island_a0]
        set cases [dict get $cell_cases $name]
    }
    use_cell LS_STK_1

    # edge timing: A rises at 5 ns and every 40 ns after, falls 20 ns after each rise, time steps of
    # at most 5 ps
    variable edge_times {5e-9 25e-9 45e-9 65e-9}
    variable edge_stop 85e-9
    variable edge_step 5e-12

    # Between input corners ngspice takes full steps on a grid half a step off the last corner, so
    # a transition of an odd multiple of 2.5 ps puts the next corner on that grid, thousands of
    # steps later, and the summed steps end about 1e-21 s short of it. The last step is then too
    # short to converge and the run stops. The step is cut to a whole fraction of the transition
    # and the corners are moved to whole steps, so that the grid ends half a step before a corner.
    proc edge_timing {slew} {
        variable edge_times
        variable edge_stop
        variable edge_step
        if {![string is double -strict $slew] || $slew <= 0} {
            error "transition '$slew' is not a time"
        }
        set count [expr {max(1, int(ceil($slew / $edge_step * (1 - 1e-9))))}]
        set step [expr {$slew / $count}]
        if {abs($step - $edge_step) <= 1e-9 * $edge_step} {
            return [list 5p $edge_times $edge_stop]
        }
        set times [lmap time $edge_times {expr {round($time / $step) * $step}}]
        set stop [expr {round($edge_stop / $step) * $step}]
        return [list [format %.12g $step] $times [format %.12g $stop]]
    }

    proc limit_for {corner} {
        variable corners
        set limit $::template::stress_limit
        if {[dict get $corners $corner margin]} {
            set limit [expr {$limit - $::template::stress_margin_typ}]
        }
        return $limit
    }

    # netlist reading

    proc logical_lines {path} {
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
        return $lines
    }

    # the cell's own .SUBCKT line, with its pins in the expected order
    proc our_subckt {path words} {
        variable cell
        variable ports
        if {![string equal -nocase [lindex $words 1] $cell]} {
            return 0
        }
        set pins [lrange $words 2 end]
        if {[string toupper $pins] ne [string toupper $ports]} {
            error "$path: $cell has pins '$pins', expected '$ports'"
        }
        return 1
    }

    proc read_cdl {path} {
        variable cell
        variable models
        set lines [logical_lines $path]

        set inside 0
        set found 0
        set devices {}
        foreach line $lines {
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]
            set head [string toupper [lindex $words 0]]
            if {$head eq ".SUBCKT"} {
                if {[our_subckt $path $words]} {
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
            if {$model ni $models} {
                error "$path: $name is $model, only [join [lrange $models 0 end-1] {, }] and [lindex $models end] are judged"
            }
            set nets [list $drain $gate $source $bulk]
            lappend devices [dict create name $name owner $name model $model \
                nets $nets nodes $nets params [lrange $words 6 end]]
        }
        parsed $path $found $inside [llength $devices]
        return $devices
    }

    proc parsed {path found inside count} {
        variable cell
        if {!$found} {
            error "$path: no .SUBCKT $cell"
        }
        if {$inside} {
            error "$path: .SUBCKT $cell has no .ENDS"
        }
        if {!$count} {
            error "$path: $cell has no devices"
        }
    }

    proc number {text} {
        set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
        if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
            error "'$text' is not a number"
        }
        set value [expr {double($mantissa)}]
        if {$suffix ne ""} {
            set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
        }
        return $value
    }

    # drawn width (w times m) and length of a device's parameter words
    proc size {params} {
        set values {m 1}
        foreach word $params {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                error "parameter '$word' is not key=value"
            }
            dict set values [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "no $key= in '$params'"
            }
        }
        set width [expr {[number [dict get $values w]] * [number [dict get $values m]]}]
        return [list $width [number [dict get $values l]]]
    }

    proc within {value reference} {
        expr {abs($value - $reference) <= 0.01 * abs($reference) * (1 + 1e-9)}
    }

    # split node of a resistive extraction (NET__label0xt3) to its schematic net
    proc base_net {node} {
        if {[regexp {^(.+?)__.+$} $node -> base]} {
            return $base
        }
        return $node
    }

    # the cell's own subcircuit of an extraction: its lines, transistors and resistors
    proc read_subckt {path} {
        variable cell
        set lines [logical_lines $path]

        set inside 0
        set found 0
        set body {}
        set found_devices {}
        set resistors {}
        foreach line $lines {
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]
            set head [string toupper [lindex $words 0]]
            if {$head eq ".SUBCKT"} {
                if {$inside} {
                    error "$path: .SUBCKT inside $cell: $line"
                }
                if {[our_subckt $path $words]} {
                    set inside 1
                    set found 1
                    lappend body $line
                }
                continue
            }
            if {!$inside} continue
            lappend body $line
            if {$head eq ".ENDS"} {
                set inside 0
                continue
            }
            switch -- [string index $head 0] {
                X {
                    set at [lsearch -regexp $words {^sg13_(lv|hv)_(nmos|pmos)$}]
                    if {$at < 0} {
                        error "$path: unsupported line in $cell: $line"
                    }
                    if {$at != 5} {
                        error "$path: [lindex $words 0]: nets not found, [lindex $words $at] is word [expr {$at + 1}] of the line, not word 6"
                    }
                    lassign $words name drain gate source bulk model
                    if {[catch {size [lrange $words 6 end]} dimensions]} {
                        error "$path: $name: $dimensions"
                    }
                    lassign $dimensions width length
                    lappend found_devices [dict create source $name model $model \
                        nodes [list $drain $gate $source $bulk] width $width length $length]
                }
                R - C {
                    if {[llength $words] != 4 || [catch {number [lindex $words 3]}]} {
                        error "$path: unsupported line in $cell: $line"
                    }
                    if {[string index $head 0] eq "R"} {
                        lappend resistors [lrange $words 1 2]
                    }
                }
                default {
                    error "$path: unsupported line in $cell: $line"
                }
            }
        }
        parsed $path $found $inside [llength $found_devices]
        return [list $body $found_devices $resistors]
    }

    proc read_extracted {path schematic} {
        variable ports
        lassign [read_subckt $path] body found_devices resistors

        set known {}
        foreach net $ports {
            dict set known [string toupper $net] $net
        }
        foreach device $schematic {
            foreach net [dict get $device nets] {
                dict set known [string toupper $net] $net
            }
        }

        # resistor groups, so that a split node is accepted only on its own net
        set group {}
        foreach pair $resistors {
            foreach node $pair {
                set node [string toupper $node]
                if {![dict exists $group $node]} {
                    dict set group $node $node
                }
            }
        }
        foreach pair $resistors {
            lassign [string toupper $pair] one two
            while {[dict get $group $one] ne $one} {set one [dict get $group $one]}
            while {[dict get $group $two] ne $two} {set two [dict get $group $two]}
            if {$one ne $two} {
                if {[base_net $one] ne [base_net $two]} {
                    error "$path: a resistor joins nets [base_net $one] and [base_net $two]"
                }
                dict set group $two $one
            }
        }

        set fingers {}
        foreach device $found_devices {
            set name [dict get $device source]
            set nets {}
            foreach node [dict get $device nodes] terminal {d g s b} {
                set upper [string toupper $node]
                set base [base_net $upper]
                if {![dict exists $known $base] || ($base ne $upper && ![dict exists $group $upper])} {
                    error "$path: $name terminal $terminal on $node, which is not a net of the schematic"
                }
                lappend nets [dict get $known $base]
            }
            lassign $nets drain gate source bulk

            set matches {}
            foreach candidate $schematic {
                lassign [dict get $candidate nets] cdrain cgate csource cbulk
                lassign [size [dict get $candidate params]] cwidth clength
                if {![string equal -nocase [dict get $candidate model] [dict get $device model]]
                    || ![string equal -nocase $gate $cgate] || ![string equal -nocase $bulk $cbulk]
                    || ![within [dict get $device length] $clength]} continue
                if {[string equal -nocase $drain $cdrain] && [string equal -nocase $source $csource]} {
                    lappend matches [list [dict get $candidate name] 0]
                } elseif {[string equal -nocase $drain $csource] && [string equal -nocase $source $cdrain]} {
                    lappend matches [list [dict get $candidate name] 1]
                }
            }
            if {[llength $matches] == 0} {
                set drawn [format %.4g/%.4g [expr {1e6 * [dict get $device width]}] [expr {1e6 * [dict get $device length]}]]
                error "$path: $name ([dict get $device model] d $drain g $gate s $source b $bulk, $drawn um) matches no schematic device"
            }
            if {[llength $matches] > 1} {
                error "$path: $name matches [llength $matches] schematic devices ([join [lmap match $matches {lindex $match 0}] {, }])"
            }
            lassign [lindex $matches 0] owner swapped

            # terminals in the schematic's order, so that vgs and vgd keep their schematic meaning
            set nodes [dict get $device nodes]
            if {$swapped} {
                set nodes [lreplace $nodes 0 2 [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0]]
                set nets [list $source $gate $drain $bulk]
            }
            dict set device owner $owner
            dict set device nets $nets
            dict set device nodes $nodes
            dict lappend fingers $owner $device
        }

        set missing {}
        set devices {}
        foreach candidate $schematic {
            if {![dict exists $fingers [dict get $candidate name]]} {
                lappend missing [dict get $candidate name]
            }
        }
        if {[llength $missing]} {
            error "$path: follows [dict size $fingers] of the schematic's [llength $schematic] thin devices, none found for [join $missing {, }]"
        }

        foreach candidate $schematic {
            set owner [dict get $candidate name]
            set group_devices [dict get $fingers $owner]
            lassign [size [dict get $candidate params]] cwidth
            set total 0.0
            foreach device $group_devices {
                set total [expr {$total + [dict get $device width]}]
            }
            if {![within $total $cwidth]} {
                error "$path: $owner is [format %.4g [expr {1e6 * $total}]] um wide in [llength $group_devices] devices, the schematic has [format %.4g [expr {1e6 * $cwidth}]] um"
            }
            set index 0
            foreach device $group_devices {
                incr index
                set name [expr {[llength $group_devices] == 1 ? $owner : "${owner}_F$index"}]
                lappend devices [dict replace $device name $name]
            }
        }
        return [list $devices [join $body \n]]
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
            set nodes [dict get $device nodes]
            foreach {pair terminals} $pairs {
                set name [string tolower "[dict get $device name]_$pair"]
                lassign $terminals first second
                set one [lindex $nodes $first]
                set two [lindex $nodes $second]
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
            lappend numbers [format %.12g $point]
        }
        return "pwl([join $numbers { }])"
    }

    # .nodeset of the latch and output nets at the levels that A holds them, on one copy of the cell
    proc guess {devices a top bottom {instance x1} {suffix ""}} {
        variable island_a0
        variable ports
        set pairs {}
        foreach {net side} $island_a0 {
            set name ""
            if {[lsearch -exact -nocase $ports $net] >= 0} {
                set name [string tolower $net]$suffix
            }
            foreach device $devices {
                foreach found [dict get $device nodes] {
                    if {$name eq "" && [string equal -nocase [base_net $found] $net]} {
                        set name $instance.[string tolower $found]
                    }
                }
            }
            if {$name ne ""} {
                lappend pairs "v($name)=[expr {($side eq "upper") != $a ? $top : $bottom}]"
            }
        }
        if {![llength $pairs]} {
            return {}
        }
        return [list ".nodeset [join $pairs]"]
    }

    proc latch_node {devices thesis} {
        variable upper
        foreach device $devices {
            if {[string match -nocase "*$thesis" [dict get $device owner]]} {
                set nets [dict get $device nets]
                set nodes [dict get $device nodes]
                foreach terminal {0 2} {
                    if {![string equal -nocase [lindex $nets $terminal] $upper]} {
                        return [node [lindex $nodes $terminal]]
                    }
                }
            }
        }
        error "no $thesis device with a drain off $upper"
    }

    # models, temperature and supplies of a study corner
    proc conditions {corner {vdd ""} {temp ""}} {
        variable corners
        if {![dict exists $corners $corner]} {
            error "unknown corner $corner"
        }
        if {$vdd eq ""} {
            set vdd [dict get $corners $corner vdd]
        }
        if {$temp eq ""} {
            set temp [dict get $corners $corner temp]
        } elseif {![string is double -strict $temp]} {
            error "-temp takes degrees C, not '$temp'"
        }
        set header [list ".lib cornerMOSlv.lib [dict get $corners $corner lib]" ".temp $temp"]
        return [dict create label $corner vdd $vdd vddh [expr {2.0 * $vdd}] header $header]
    }

    # returns deck text and the names the log must hold
    # conditions: label, vdd, the upper supply (vddh or vddio), header lines, and optionally latch
    # nodes and checks 0
    # subckt is the extracted cell's text, empty for the schematic
    proc deck {devices case conditions {subckt ""}} {
        variable cases
        variable cell
        variable ports
        variable upper
        variable ground

        set vdd [dict get $conditions vdd]
        set rail [string tolower $upper]
        if {![dict exists $conditions $rail]} {
            error "no $rail among the conditions"
        }
        set top [dict get $conditions $rail]
        set checks [expr {![dict exists $conditions checks] || [dict get $conditions checks]}]
        if {![dict exists $cases $case]} {
            error "unknown case $case"
        }
        set spec [dict get $cases $case]
        set kind [dict get $spec kind]

        set text {}
        lappend text "* $case at [dict get $conditions label], VDD $vdd V"
        lappend text {*}[dict get $conditions header]
        lappend text ".options method=gear"
        if {$subckt eq ""} {
            set subckt [subckt_text $devices]
        }
        lappend text $subckt
        lappend text "x1 [string tolower $ports] $cell"
        lappend text "vvss vss 0 0"

        lassign [measures $devices] meas names zero
        set extra {}

        # With the keepers, Newton from ngspice's all-zero start does not converge at some
        # corners, and gmin stepping can fail after it. Decks that begin with the supplies up
        # therefore start the latch and the output where A holds them. The guess only starts
        # Newton, which reaches the same state from the opposite guess.
        set bottom [expr {$ground eq "VDD" ? $vdd : 0.0}]

        switch -- $kind {
            edge {
                set slew [dict get $spec slew]
                set load [dict get $spec load]
                lassign [edge_timing $slew] step edge_times edge_stop
                set points {0 0}
                set level 0
                foreach time $edge_times {
                    lappend points $time [expr {$level * $vdd}]
                    set level [expr {1 - $level}]
                    lappend points [expr {$time + $slew}] [expr {$level * $vdd}]
                }
                lappend text "vvdd vdd 0 $vdd"
                lappend text "v$rail $rail 0 $top"
                lappend text "va a 0 [pwl $points]"
                lappend text "cload y 0 $load"
                lappend text {*}[guess $devices 0 $top $bottom]
                lappend text ".tran $step $edge_stop"
                set half [expr {$vdd / 2.0}]
                set middle [expr {($bottom + $top) / 2.0}]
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
                foreach {source net scale} [list vvdd vdd $vdd v$rail $rail $top va a [expr {$a * $vdd}]] {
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
                    set other [dict get {P2A P2B P2B P2A} [dict get $spec high]]
                    if {[dict exists $conditions latch]} {
                        set high [dict get $conditions latch [dict get $spec high]]
                        set low [dict get $conditions latch $other]
                    } else {
                        set high [latch_node $devices [dict get $spec high]]
                        set low [latch_node $devices $other]
                    }
                    # from zero supply the wrong state is a small offset on the wrong-high node
                    if {$kind eq "start"} {
                        lappend text ".ic v($high)=0.3 v($low)=0"
                    } else {
                        lappend text ".ic v($high)=[expr {$start * $top}] v($low)=[expr {$start * $vdd}]"
                    }
                }
            }
            order {
                # the second supply comes up 1 us after the first and goes down first, so with
                # the upper supply first VDD is removed while it stays
                set a [dict get $spec a]
                set early {0 0 1e-7 0 1.1e-6 1 6.1e-6 1 7.1e-6 0 7.3e-6 0}
                set late {0 0 2.1e-6 0 3.1e-6 1 4.1e-6 1 5.1e-6 0 7.3e-6 0}
                switch -- [dict get $spec first] {
                    vdd {
                        set shapes [list $early $late]
                    }
                    upper {
                        set shapes [list $late $early]
                    }
                    default {
                        error "case $case: first is '[dict get $spec first]', not vdd or upper"
                    }
                }
                lassign $shapes vdd_shape upper_shape
                foreach {source net shape scale} [list vvdd vdd $vdd_shape $vdd v$rail $rail $upper_shape $top \
                    va a $vdd_shape [expr {$a * $vdd}]] {
                    set points {}
                    foreach {time fraction} $shape {
                        lappend points $time [expr {$fraction * $scale}]
                    }
                    lappend text "$source $net 0 [pwl $points]"
                }
                lappend text "cload y 0 20f"
                lappend text ".tran 100p 7.3e-6"
            }
            leak {
                # A high in a second copy of the cell with its own supplies, so that each copy
                # starts in its own state. A sweep from A low has to find the flipped latch from the
                # other state, and at -40 C ngspice did not.
                set copy [lmap port $ports {expr {$port eq "VSS" ? "vss" : "[string tolower $port]_a1"}}]
                lappend text "vvdd vdd 0 $vdd"
                lappend text "v$rail $rail 0 $top"
                lappend text "va a 0 0"
                lappend text "x2 $copy $cell"
                lappend text "vvdd_a1 vdd_a1 0 $vdd"
                lappend text "v${rail}_a1 ${rail}_a1 0 $top"
                lappend text "va_a1 a_a1 0 $vdd"
                lappend text ".options gmin=1e-18"
                lappend text {*}[guess $devices 0 $top $bottom] {*}[guess $devices 1 $top $bottom x2 _a1]
                # a sweep of one point, read with max, so that .meas takes the operating point
                lappend text ".dc va 0 0 1"
                set meas {}
                set names {}
                set zero {}
                foreach {name suffix} {0 "" 1 _a1} {
                    lappend extra ".meas dc leak_vdd_a$name max i(vvdd$suffix)"
                    lappend extra ".meas dc leak_${rail}_a$name max i(v$rail$suffix)"
                }
            }
            default {
                error "unknown case kind $kind"
            }
        }
        if {!$checks} {
            set extra {}
        }
        foreach line $extra {
            lappend names [lindex $line 2]
        }
        lappend text {*}$meas {*}$extra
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
        {on non-existent node}
    }

    # a line in which ngspice reports an error, a failure, a time step too small or a forced start on a
    # missing node stops the caller
    proc check_line {where line} {
        variable error_patterns
        foreach pattern $error_patterns {
            if {[regexp -- $pattern $line]} {
                error "$where: ngspice reports: [string trim $line]"
            }
        }
    }

    proc parse_log {path names} {
        if {![file exists $path]} {
            error "$path: no ngspice log"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle

        foreach line [split $text \n] {
            check_line $path $line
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

    # fingers of one schematic device under its name, largest value kept
    proc fold {values owners} {
        set result {}
        dict for {name value} $values {
            if {[regexp {^(.+)_(vgs|vgd|vds|vgb)$} $name -> device pair] && [dict exists $owners $device]} {
                set name "[dict get $owners $device]_$pair"
                if {[dict exists $result $name] && [dict get $result $name] >= $value} continue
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

    # corner, VDD, temperature, case, folder tag and summary group of each run. A case with its own
    # corner runs once, after the others, and is summed up under its tag.
    proc runs {chosen names vdd temp} {
        variable corners
        variable cases
        foreach corner $chosen {
            if {![dict exists $corners $corner]} {
                error "unknown corner $corner"
            }
        }
        foreach case $names {
            if {![dict exists $cases $case]} {
                error "unknown case $case"
            }
        }

        set runs {}
        foreach corner $chosen {
            foreach case $names {
                if {![dict exists $cases $case corner]} {
                    lappend runs [list $corner $vdd $temp $case]
                }
            }
        }
        foreach case $names {
            set spec [dict get $cases $case]
            if {[dict exists $spec corner]} {
                lappend runs [list [dict get $spec corner] [dict get $spec vdd] [dict get $spec temp] $case]
            }
        }

        set result {}
        foreach run $runs {
            lassign $run corner run_vdd run_temp case
            set tag $corner
            if {$run_vdd ne ""} {
                append tag _[string map {. p} $run_vdd]
            }
            if {$run_temp ne ""} {
                append tag _[string map {- m . p} $run_temp]C
            }
            set group [expr {[dict exists $cases $case corner] ? $tag : $corner}]
            lappend result [list $corner $run_vdd $run_temp $case $tag $group]
        }
        return $result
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
        variable groups
        variable cases
        variable base_cases

        variable jobs
        set options [dict create -corners {typ slow} -cases $base_cases -vdd "" -temp "" -out "" -deck "" \
            -netlist "" -jobs $jobs]
        while {[llength $argv] > 1} {
            set argv [lassign $argv key value]
            if {![dict exists $options $key]} {
                error "unknown option $key"
            }
            dict set options $key $value
        }
        if {[llength $argv] != 1} {
            error "usage: study.tcl ?-corners LIST? ?-cases LIST? ?-vdd V? ?-temp C? ?-out DIR? ?-deck FILE? ?-netlist FILE? ?-jobs N? CDL"
        }
        set jobs [dict get $options -jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "-jobs takes a count, not '$jobs'"
        }
        set cdl [lindex $argv 0]
        set devices [read_cdl $cdl]
        set schematic_count [llength $devices]
        set netlist [dict get $options -netlist]
        set subckt ""
        set source $cdl
        if {$netlist ne ""} {
            lassign [read_extracted $netlist $devices] devices subckt
            set source $netlist
        }
        set owners {}
        foreach device $devices {
            dict set owners [string tolower [dict get $device name]] [string tolower [dict get $device owner]]
        }
        set cases_run [dict get $options -cases]
        if {$cases_run eq "all"} {
            set cases_run [dict keys $cases]
        }
        set vdd [dict get $options -vdd]
        set temp [dict get $options -temp]

        # plain deck only
        if {[dict get $options -deck] ne ""} {
            lassign [deck $devices edge_50p_20f [conditions typ] $subckt] text
            set header "* LS_STK_1 stress study, typ_1p20V_25C, 50 ps edges and 20 fF, generated by tcl/study.tcl -deck from [file tail $source]"
            set handle [open [dict get $options -deck] w]
            puts -nonewline $handle "$header\n[join [lrange [split $text \n] 1 end] \n]"
            close $handle
            return 0
        }

        set out [dict get $options -out]
        if {$out eq ""} {
            set parent [expr {$netlist eq "" ? "study" : "study_extracted"}]
            set out [file join $root build $parent [file rootname [file tail $source]]]
        }

        set plan {}
        set chosen {}
        foreach name [dict get $options -corners] {
            if {[dict exists $groups $name]} {
                lappend chosen {*}[dict get $groups $name]
            } else {
                lappend chosen $name
            }
        }
        foreach run [runs $chosen $cases_run $vdd $temp] {
            lassign $run corner run_vdd run_temp case tag group
            set folder [file join $out $tag $case]
            set condition [conditions $corner $run_vdd $run_temp]
            lassign [deck $devices $case $condition $subckt] text names zero
            prepare $folder $text
            dict set plan $folder [list $corner $case $names $zero $tag [dict get $condition vdd] $group]
        }

        set status [run_all [dict keys $plan]]

        set errors 0
        set misses 0
        set summary {}
        set group_corners {}
        set maxima {}
        dict for {folder entry} $plan {
            lassign $entry corner case names zero tag corner_vdd group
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
            set values [fold $values $owners]
            set handle [open [file join $folder values.txt] w]
            foreach {name value} [lsort -stride 2 -index 1 -real -decreasing $values] {
                puts $handle [format "%-20s %.4f" $name $value]
            }
            close $handle

            set limit [limit_for $corner]
            set line [format "%-8s %-15s" $group $case]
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
                dict set group_corners $group $corner
                dict lappend summary $group $top
                dict for {name value} $values {
                    if {![regexp {_(vgs|vgd|vds|vgb)$} $name]} continue
                    if {![dict exists $maxima $tag $name] || $value > [lindex [dict get $maxima $tag $name] 0]} {
                        dict set maxima $tag $name [list $value $case]
                    }
                }
            }
        }

        # each device's largest pairs over the judged runs of a corner
        dict for {tag pairs} $maxima {
            set handle [open [file join $out $tag maxima.txt] w]
            foreach {name entry} [lsort -stride 2 -index {1 0} -real -decreasing $pairs] {
                regexp {^(.+)_(vgs|vgd|vds|vgb)$} $name -> device pair
                puts $handle [format "%-8s %-4s %.4f %s" [string toupper $device] $pair {*}$entry]
            }
            close $handle
        }

        dict for {group tops} $summary {
            set top [lindex [lsort -real -decreasing -index 2 $tops] 0]
            set line [format "%-8s devices %d worst %s limit %.2f" $group $schematic_count [format_worst $top] \
                [limit_for [dict get $group_corners $group]]]
            if {$netlist ne ""} {
                append line " extracted [llength $devices]"
            }
            puts $line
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
