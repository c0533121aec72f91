#!/usr/bin/env tclsh
# usage: tclsh tcl/compare.tcl ?-cells LIST? ?-corners LIST? ?-out DIR? ?-report FILE? ?-jobs N?

namespace eval compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable jobs 2

    # input transition between the kit Liberty's slew thresholds (ns), and load (pF)
    variable slew 0.1
    variable load 0.02

    # each edge has a window of its own, which opens shortly before the edge. At slow_1p08V_125C
    # the supplies of LS_STK_1 still draw several nA over their leakage 100 ns after Y rises.
    variable lead 0.5e-9
    variable window 150e-9
    variable step 5e-12

    # an edge has settled when its supply current over the last tenth of the window, held for one
    # more window, would add at most this share of the edge's energy
    variable tail_share 0.1
    variable settle_share 0.01

    # sg13g2_buf_1 against the kit's typical Liberty, as a share of the Liberty's value
    variable check_share 0.10
    variable check_cell sg13g2_buf_1
    variable check_corner typ_1p20V_25C

    # ports of each cell: its input, output, ground, supplies (with the corner's voltage name), the
    # rails between which the output swings, and the supply of the input's domain
    variable cells {
        LS_STK_1 {
            origin own input A output Y ground VSS supplies {VDD vdd VDDH vddh}
            swing {VDD VDDH} domain VDD
        }
        LS_UP_HV_1 {
            origin own input A output Y ground VSS supplies {VDD vdd VDDIO vddio}
            swing {VSS VDDIO} domain VDD
        }
        sg13g2_buf_1 {
            origin kit library sg13g2_stdcell input A output X ground VSS supplies {VDD vdd}
            swing {VSS VDD} domain VDD
        }
        sg13g2_LevelUp {
            origin kit library sg13g2_io input i output o ground vss supplies {vdd vdd iovdd vddio}
            swing {vss iovdd} domain vdd
        }
    }
    variable default_cells {LS_STK_1 LS_UP_HV_1 sg13g2_buf_1 sg13g2_LevelUp}

    proc kit_folder {args} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args
    }

    # the kit's GDS or CDL of a library
    proc kit_file {library kind} {
        kit_folder libs.ref $library $kind $library.$kind
    }

    # the kit's own SPICE netlist of a library
    proc kit_spice {library} {
        set found [glob -nocomplain -directory [kit_folder libs.ref $library spice] *.spi *.spice]
        if {[llength $found] != 1} {
            error "[kit_folder libs.ref $library spice]: [llength $found] SPICE netlists, expected one"
        }
        lindex $found 0
    }

    proc kit_liberty {corner_name} {
        kit_folder libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner_name.lib
    }

    # Liberty thresholds

    # slew and delay thresholds of a Liberty's header, as shares, equal for rise and fall
    proc thresholds {path} {
        set text [char::read_file $path]
        set shares {}
        foreach {key names} {
            low {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall}
            high {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall}
            input {input_threshold_pct_rise input_threshold_pct_fall}
            output {output_threshold_pct_rise output_threshold_pct_fall}
        } {
            set values {}
            foreach name $names {
                if {![regexp -line "^\\s*$name\\s*:\\s*(\\S+?)\\s*;\\s*\$" $text -> value]} {
                    error "$path: no $name"
                }
                if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
                    error "$path: $name is '$value'"
                }
                lappend values $value
            }
            if {[lindex $values 0] != [lindex $values 1]} {
                error "$path: [lindex $names 0] and [lindex $names 1] differ"
            }
            dict set shares $key [expr {[lindex $values 0] / 100.0}]
        }
        if {[dict get $shares low] >= [dict get $shares high]} {
            error "$path: lower slew threshold is not below the upper one"
        }
        return $shares
    }

    # LEF

    # sites and macros of a LEF file, each with its size (um), and a macro with its site
    proc read_lef {path} {
        set found {site {} macro {}}
        set kind ""
        set number 0
        foreach line [split [char::read_file $path] \n] {
            incr number
            set line [string trim [regsub {#.*$} $line ""]]
            set words [regexp -all -inline {\S+} $line]
            if {$kind eq ""} {
                if {[llength $words] == 2 && [lindex $words 0] in {MACRO SITE}} {
                    set kind [string tolower [lindex $words 0]]
                    set name [lindex $words 1]
                    set entry [dict create width "" height "" site "" file $path]
                }
                continue
            }
            if {$words eq [list END $name]} {
                if {[dict get $entry width] eq ""} {
                    error "$path:$number: [string toupper $kind] $name has no SIZE"
                }
                dict set found $kind $name $entry
                set kind ""
                continue
            }
            switch -- [lindex $words 0] {
                SIZE {
                    if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]
                        || ![string is double -strict $width] || ![string is double -strict $height]} {
                        error "$path:$number: unreadable SIZE of $name"
                    }
                    dict set entry width $width
                    dict set entry height $height
                }
                SITE {
                    if {$kind eq "macro"} {
                        if {![regexp {^SITE\s+(\S+)\s*;$} $line -> site]} {
                            error "$path:$number: unreadable SITE of $name"
                        }
                        dict set entry site $site
                    }
                }
            }
        }
        if {$kind ne ""} {
            error "$path: [string toupper $kind] $name has no END"
        }
        return $found
    }

    # area (um2) and whole sites of a macro; sites is empty for a cell without a site
    proc area {macro sites} {
        set width [dict get $macro width]
        set height [dict get $macro height]
        set area [expr {$width * $height}]
        set site [dict get $macro site]
        if {$site eq ""} {
            return [list $area ""]
        }
        if {![dict exists $sites $site]} {
            error "[dict get $macro file]: site $site is defined in no LEF read"
        }
        set site_width [dict get $sites $site width]
        set site_height [dict get $sites $site height]
        set columns [expr {$width / $site_width}]
        set rows [expr {$height / $site_height}]
        if {abs($columns - round($columns)) > 1e-6 || abs($rows - round($rows)) > 1e-6} {
            error "[dict get $macro file]: $width by $height um is no whole number of $site ($site_width by $site_height um)"
        }
        list $area [expr {round($columns) * round($rows)}]
    }

    proc ratio {area reference} {
        if {$reference <= 0} {
            error "reference area $reference is not positive"
        }
        expr {$area / $reference}
    }

    # netlists

    # ports, transistors (model, width and length in um) and capacitance (fF) of one subcircuit.
    # Substrate and well ties of a CDL are wires.
    proc read_netlist {path cell} {
        if {![file readable $path]} {
            error "$path: no such file"
        }
        set ports ""
        set inside 0
        set devices {}
        set capacitance 0.0
        set number 0
        foreach line [study::logical_lines $path] {
            incr number
            regsub {\s\$.*$} $line "" line
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]
            set head [string toupper [lindex $words 0]]
            if {$head eq ".SUBCKT"} {
                if {$inside} {
                    error "$path: .subckt inside $cell"
                }
                if {[lindex $words 1] eq $cell} {
                    if {$ports ne ""} {
                        error "$path: $cell is defined twice"
                    }
                    set ports [lrange $words 2 end]
                    set inside 1
                }
                continue
            }
            if {!$inside} continue
            if {$head eq ".ENDS"} {
                set inside 0
                continue
            }
            switch -- [string index $head 0] {
                M - X {
                    set slash [lsearch -exact $words /]
                    if {$slash >= 0} {
                        if {[lindex $words $slash+1] in {ptap1 ntap1}} continue
                        error "$path: unsupported line in $cell: $line"
                    }
                    set model [lindex $words 5]
                    if {![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model]} {
                        error "$path: unsupported line in $cell: $line"
                    }
                    if {[catch {size [lrange $words 6 end]} size]} {
                        error "$path: [lindex $words 0] of $cell: $size"
                    }
                    lassign $size width length
                    lappend devices [list $model [format %.4g [expr {$width * 1e6}]] [format %.4g [expr {$length * 1e6}]]]
                }
                C {
                    if {[llength $words] != 4 || [catch {value [lindex $words 3]} farads]} {
                        error "$path: unsupported line in $cell: $line"
                    }
                    set capacitance [expr {$capacitance + $farads * 1e15}]
                }
                default {
                    error "$path: unsupported line in $cell: $line"
                }
            }
        }
        if {$ports eq ""} {
            error "$path: no .subckt $cell"
        }
        if {$inside} {
            error "$path: .subckt $cell has no .ends"
        }
        if {![llength $devices]} {
            error "$path: $cell has no transistors"
        }
        dict create ports $ports devices $devices capacitance $capacitance
    }

    # a SPICE number, which may carry a unit after its scale (0.13um)
    proc value {text} {
        set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
        if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?([a-z]*)$} $text -> mantissa scale unit]
            || ($scale eq "" && $unit ne "")} {
            error "'$text' is not a number"
        }
        set number [expr {double($mantissa)}]
        if {$scale ne ""} {
            set number [expr {$number * [dict get $scales [string tolower $scale]]}]
        }
        return $number
    }

    # drawn width (w times m) and length of a transistor's parameters (m)
    proc size {params} {
        set values {m 1}
        foreach word $params {
            if {![regexp {^([^=]+)=(.+)$} $word -> key text]} {
                error "parameter '$word' is not key=value"
            }
            dict set values [string tolower $key] $text
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "no $key= in '$params'"
            }
        }
        list [expr {[value [dict get $values w]] * [value [dict get $values m]]}] [value [dict get $values l]]
    }

    # the extraction holds the schematic's transistors, one for one, and its ports
    proc same_devices {cell extracted schematic} {
        set ours [lsort [string tolower [dict get $extracted ports]]]
        set theirs [lsort [string tolower [dict get $schematic ports]]]
        if {$ours ne $theirs} {
            error "$cell: the extraction has ports {$ours}, the kit's netlist {$theirs}"
        }
        set ours [lsort [dict get $extracted devices]]
        set theirs [lsort [dict get $schematic devices]]
        if {$ours ne $theirs} {
            set missing {}
            set extra {}
            foreach device $theirs {
                set at [lsearch -exact $ours $device]
                if {$at < 0} {
                    lappend missing $device
                } else {
                    set ours [lreplace $ours $at $at]
                }
            }
            error "$cell: the extraction differs from the kit's netlist, which has\
                [llength [dict get $schematic devices]] transistors to its [llength [dict get $extracted devices]];\
                not extracted: {$missing}, extracted only: {$ours}"
        }
        return [llength $theirs]
    }

    # ports of a netlist against the roles of a cell
    proc check_ports {cell entry ports} {
        set roles [concat [dict get $entry input] [dict get $entry output] [dict get $entry ground] \
            [dict keys [dict get $entry supplies]]]
        set ours [lsort [string tolower $ports]]
        if {$ours ne [lsort [string tolower $roles]]} {
            error "$cell: ports {$ports}, expected {$roles}"
        }
    }

    # one subcircuit of a kit netlist under a new name
    proc renamed_subckt {path cell name} {
        set lines {}
        set inside 0
        foreach line [study::logical_lines $path] {
            set words [regexp -all -inline {\S+} $line]
            set head [string toupper [lindex $words 0]]
            if {$head eq ".SUBCKT" && [lindex $words 1] eq $cell} {
                set inside 1
                lappend lines ".subckt $name [join [lrange $words 2 end]]"
                continue
            }
            if {!$inside} continue
            if {$head eq ".ENDS"} {
                lappend lines ".ends"
                return [join $lines \n]
            }
            lappend lines $line
        }
        error "$path: no complete .subckt $cell"
    }

    # kit cells extracted by Magic, with wiring capacitance and no resistance as signoff extracts
    # the project's cells. Each reads its own cell tree, which KLayout copies out of the kit's GDS,
    # because Magic takes about 50 s to read the whole of sg13g2_io.gds.
    proc magic_script {cells gds_folder} {
        set lines [list "crashbackups stop" "drc off"]
        foreach cell $cells {
            lappend lines "if \{\[catch \{"
            lappend lines "    gds read [file join $gds_folder $cell.gds]"
            lappend lines "    if \{\[cellname list exists $cell\] eq 0\} \{error \"no cell $cell in the GDS\"\}"
            foreach command [list "load $cell" "select top cell" "expand" \
                "puts \"compare bbox $cell \[box values\]\"" "extract do local" "ext2spice lvs" \
                "ext2spice hierarchy off" "ext2spice subcircuit top on" "ext2spice cthresh 0" \
                "extract no resistance" "extract do aliases" "extract all" "ext2spice -o $cell.magic.spice"] {
                lappend lines "    $command"
            }
            lappend lines "\} problem\]\} \{puts \"compare problem $cell: \$problem\"\}"
        }
        lappend lines "puts \"compare finished\"" "quit -noprompt"
        return "[join $lines \n]\n"
    }

    variable copy_cell {
import sys
import klayout.db as db
source, cell, target = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
if not layout.has_cell(cell):
    sys.exit(source + ": no cell " + cell)
options = db.SaveLayoutOptions()
options.add_cell(layout.cell(cell).cell_index())
layout.write(target, options)
}

    proc copy_cell {library cell target} {
        variable copy_cell
        if {![info exists ::env(PYTHON_EXE)]} {
            error "PYTHON_EXE is not set"
        }
        if {[catch {exec $::env(PYTHON_EXE) -c $copy_cell [kit_file $library gds] $cell $target 2>@1} message]} {
            error "copy of $cell from [kit_file $library gds]: $message"
        }
    }

    # bounding boxes of the drawn layers (um) from Magic's log
    proc magic_log {path cells} {
        set text [char::read_file $path]
        if {[regexp -line {^compare problem (.*)$} $text -> problem]} {
            error "$path: magic: $problem"
        }
        if {![regexp -line {^compare finished$} $text]} {
            error "$path: magic did not finish"
        }
        set boxes {}
        foreach cell $cells {
            if {![regexp -line "^compare bbox $cell (\\S+) (\\S+) (\\S+) (\\S+)\$" $text -> x0 y0 x1 y1]} {
                error "$path: no bounding box of $cell"
            }
            foreach value [list $x0 $y0 $x1 $y1] {
                if {![string is double -strict $value]} {
                    error "$path: bounding box of $cell is garbled"
                }
            }
            dict set boxes $cell [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        }
        return $boxes
    }

    # Magic's netlist with the models' own parasitic estimate turned off, as in signoff's netlists
    proc with_layout {path cell} {
        set lines [list "* $cell, extracted by Magic from the kit's GDS by tcl/compare.tcl"]
        foreach line [study::logical_lines $path] {
            if {[regexp {^[Xx]\S*\s(?:\S+\s+){4}sg13_(lv|hv)_(nmos|pmos)\s} $line]} {
                append line " pre_layout=0"
            }
            lappend lines $line
        }
        return "[join $lines \n]\n"
    }

    proc extract_kit {cells folder} {
        set magic_folder [file join $folder magic]
        file mkdir $magic_folder
        foreach cell $cells {
            file delete [file join $magic_folder $cell.gds] [file join $magic_folder $cell.magic.spice] \
                [file join $folder $cell.spice]
            copy_cell [dict get $compare::cells $cell library] $cell [file join $magic_folder $cell.gds]
        }
        set script [file join $magic_folder extract.tcl]
        set handle [open $script w]
        puts -nonewline $handle [magic_script $cells $magic_folder]
        close $handle
        set rc [kit_folder libs.tech magic ihp-sg13g2.magicrc]
        set here [pwd]
        cd $magic_folder
        set status [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > extract.log 2>@1} message]
        cd $here
        if {$status} {
            error "magic: $message (see [file join $magic_folder extract.log])"
        }
        set boxes [magic_log [file join $magic_folder extract.log] $cells]
        foreach cell $cells {
            set handle [open [file join $folder $cell.spice] w]
            puts -nonewline $handle [with_layout [file join $magic_folder $cell.magic.spice] $cell]
            close $handle
        }
        return $boxes
    }

    # corners and voltages

    proc volts {corner name} {
        if {$name eq "vdd"} {
            return [dict get $corner vdd]
        }
        if {![dict exists $corner params $name]} {
            error "corner has no parameter $name"
        }
        dict get $corner params $name
    }

    proc port_volts {corner entry port} {
        if {[string equal -nocase $port [dict get $entry ground]]} {
            return 0.0
        }
        dict for {supply name} [dict get $entry supplies] {
            if {[string equal -nocase $port $supply]} {
                return [volts $corner $name]
            }
        }
        error "$port is neither a supply nor the ground"
    }

    # bench

    # instances: label, cell, subckt, netlist, tag; the kit cells also on their own SPICE netlist
    proc instances {cells paths} {
        set instances {}
        set index 0
        foreach cell $cells {
            set entry [dict get $compare::cells $cell]
            dict set instances $cell [dict create cell $cell subckt $cell netlist [dict get $paths $cell] \
                tag c[incr index] kind [expr {[dict get $entry origin] eq "own" ? "signoff" : "magic"}]]
        }
        foreach cell $cells {
            if {[dict get $compare::cells $cell origin] eq "kit"} {
                dict set instances $cell:spice [dict create cell $cell subckt ${cell}_spice \
                    netlist [dict get $paths $cell:spice] tag c[incr index] kind spice]
            }
        }
        return $instances
    }

    proc pwl {points} {
        set numbers {}
        foreach point $points {
            lappend numbers [format %.6g $point]
        }
        return $numbers
    }

    # input edge times: rise, fall and the run's end
    proc times {} {
        variable lead
        variable window
        set rise $lead
        set fall [expr {$rise + $window}]
        list $rise $fall [expr {$fall + $window}]
    }

    proc ramp_time {shares} {
        variable slew
        expr {$slew * 1e-9 / ([dict get $shares high] - [dict get $shares low])}
    }

    proc deck {corner corner_name instances shares} {
        variable load
        variable window
        variable lead
        variable step
        variable tail_share
        lassign [times] rise fall stop
        set ramp [ramp_time $shares]

        set lines [list "* IFSTACK shifters beside the kit's cells at $corner_name" [char::header $corner]]
        set included {}
        dict for {label instance} $instances {
            set path [file normalize [dict get $instance netlist]]
            if {$path ni $included} {
                lappend included $path
                lappend lines ".include \"$path\""
            }
        }

        set control {}
        set edge_waves {}
        set static {}
        set saved {}
        set measures {}
        dict for {label instance} $instances {
            set entry [dict get $compare::cells [dict get $instance cell]]
            set tag [dict get $instance tag]
            set ports [dict get [read_netlist [dict get $instance netlist] [dict get $instance subckt]] ports]
            check_ports $label $entry $ports
            set nodes {}
            foreach port $ports {
                if {[string equal -nocase $port [dict get $entry ground]]} {
                    lappend nodes 0
                } else {
                    lappend nodes ${tag}_[string tolower $port]
                }
            }
            lappend lines "x$tag [join $nodes] [dict get $instance subckt]"
            dict for {supply name} [dict get $entry supplies] {
                lappend lines "v${tag}_[string tolower $supply] ${tag}_[string tolower $supply] 0 [volts $corner $name]"
            }
            set input ${tag}_[string tolower [dict get $entry input]]
            set output ${tag}_[string tolower [dict get $entry output]]
            set high [port_volts $corner $entry [dict get $entry domain]]
            set wave [pwl [list 0 0 $rise 0 [expr {$rise + $ramp}] $high $fall $high [expr {$fall + $ramp}] 0 $stop 0]]
            lappend lines "v$input $input 0 pwl([join $wave])"
            lappend lines "c$tag $output 0 [expr {$load * 1e-12}]"
            lappend edge_waves "alter @v$input\[pwl\] = \[ [join $wave] \]"
            lappend static "alter @v$input\[pwl\] = \[ 0 $high 1 $high \]"

            # thresholds on each pin's own swing
            lassign [dict get $entry swing] low_port high_port
            set low [port_volts $corner $entry $low_port]
            set top [port_volts $corner $entry $high_port]
            set in_mid [expr {[dict get $shares input] * $high}]
            set out_mid [expr {$low + [dict get $shares output] * ($top - $low)}]
            set out_low [expr {$low + [dict get $shares low] * ($top - $low)}]
            set out_high [expr {$low + [dict get $shares high] * ($top - $low)}]
            lappend saved v($input) v($output)
            set echo "echo \"compare $label"
            foreach edge {rise fall} {
                set name ${tag}_delay_$edge
                lappend measures "meas tran $name trig v($input) val=$in_mid $edge=1 targ v($output) val=$out_mid $edge=1"
                append echo " delay_$edge \$&$name"
                foreach {key level} [list low $out_low high $out_high] {
                    set name ${tag}_${key}_$edge
                    lappend measures "meas tran $name when v($output)=$level $edge=1"
                    append echo " ${key}_$edge \$&$name"
                }
                set end [expr {$edge eq "rise" ? $fall - $lead : $stop - $lead}]
                set start [expr {$end - $window}]
                set tail [expr {$end - $tail_share * $window}]
                set name ${tag}_final_$edge
                lappend measures "meas tran $name find v($output) at=$end"
                append echo " final_$edge \$&$name"
                foreach supply [dict keys [dict get $entry supplies]] {
                    set source v${tag}_[string tolower $supply]
                    lappend saved i($source)
                    set name ${tag}_q_${edge}_[string tolower $supply]
                    lappend measures "meas tran $name integ i($source) from=$start to=$end"
                    append echo " q_${edge}_$supply \$&$name"
                    set name ${tag}_tail_${edge}_[string tolower $supply]
                    lappend measures "meas tran $name avg i($source) from=$tail to=$end"
                    append echo " tail_${edge}_$supply \$&$name"
                }
            }
            lappend measures "$echo\""
        }

        # leakage in both input states, at a small gmin, then both edges from rest
        lappend lines ".option method=gear reltol=1e-4"
        lappend lines ".control" "option gmin=1e-18"
        foreach state {0 1} {
            if {$state} {
                lappend lines {*}$static
            }
            lappend lines "op"
            dict for {label instance} $instances {
                set tag [dict get $instance tag]
                set echo "echo \"compare $label"
                foreach supply [dict keys [dict get $compare::cells [dict get $instance cell] supplies]] {
                    set source v${tag}_[string tolower $supply]
                    lappend lines "let i_$source = $source#branch"
                    append echo " leak${state}_$supply \$&i_$source"
                }
                lappend lines "$echo\""
            }
            lappend lines "destroy all"
        }
        lappend lines {*}$edge_waves "option gmin=1e-12"
        lappend lines "save [join $saved]"
        lappend lines "tran $step $stop 0 $step"
        lappend lines {*}$measures
        lappend lines "rusage" "quit" ".endc" ".end"
        return "[join $lines \n]\n"
    }

    # results

    # the keys that each instance must print
    proc expected_keys {instances} {
        set expected {}
        dict for {label instance} $instances {
            set keys {}
            set supplies [dict keys [dict get $compare::cells [dict get $instance cell] supplies]]
            foreach supply $supplies {
                lappend keys leak0_$supply leak1_$supply
            }
            foreach edge {rise fall} {
                lappend keys delay_$edge low_$edge high_$edge final_$edge
                foreach supply $supplies {
                    lappend keys q_${edge}_$supply tail_${edge}_$supply
                }
            }
            dict set expected $label $keys
        }
        return $expected
    }

    proc parse_log {path expected} {
        set results {}
        set number 0
        foreach line [split [char::read_file $path] \n] {
            incr number
            study::check_line $path:$number $line
            if {![regexp {^compare (\S+) (.*)$} $line -> label rest]} continue
            if {![dict exists $expected $label]} {
                error "$path:$number: unknown cell $label"
            }
            set words [regexp -all -inline {\S+} $rest]
            if {[llength $words] % 2} {
                error "$path:$number: unreadable line '$line'"
            }
            foreach {key value} $words {
                if {$key ni [dict get $expected $label]} {
                    error "$path:$number: unknown figure $key of $label"
                }
                if {![string is double -strict $value]} {
                    error "$path:$number: $label gives '$value' for $key"
                }
                if {[dict exists $results $label $key]} {
                    error "$path:$number: $label gives $key twice"
                }
                dict set results $label $key $value
            }
        }
        dict for {label keys} $expected {
            foreach key $keys {
                if {![dict exists $results $label $key]} {
                    error "$path: no $key of $label"
                }
            }
        }
        return $results
    }

    # delays and transitions (ps), energy per edge and supply less the leakage over the window
    # (fJ), leakage current (nA, drawn from the supply), and the largest share of an edge's energy
    # that its tail current could still add
    proc figures {corner entry values} {
        variable window
        variable load
        variable settle_share
        set figures {}
        lassign [dict get $entry swing] low_port high_port
        set low [port_volts $corner $entry $low_port]
        set high [port_volts $corner $entry $high_port]
        foreach edge {rise fall} {
            set delay [expr {[dict get $values delay_$edge] * 1e12}]
            set transition [expr {abs([dict get $values high_$edge] - [dict get $values low_$edge]) * 1e12}]
            if {$delay <= 0 || $transition <= 0} {
                error [format "%s: delay %.1f ps, transition %.1f ps" $edge $delay $transition]
            }
            set expected [expr {$edge eq "rise" ? $high : $low}]
            set final [dict get $values final_$edge]
            if {abs($final - $expected) > 0.1 * ($high - $low)} {
                error "$edge: the output ends at $final V, not $expected V"
            }
            dict set figures delay $edge $delay
            dict set figures transition $edge $transition
        }

        set supplies [dict get $entry supplies]
        dict for {supply name} $supplies {
            set volts [volts $corner $name]
            foreach state {0 1} {
                dict set figures leakage $supply $state [expr {-[dict get $values leak${state}_$supply] * 1e9}]
            }
            set mean [expr {([dict get $figures leakage $supply 0] + [dict get $figures leakage $supply 1]) / 2.0 * 1e-9}]
            foreach edge {rise fall} {
                set joules [expr {-$volts * [dict get $values q_${edge}_$supply] - $volts * $mean * $window}]
                dict set figures energy $supply $edge [expr {$joules * 1e15}]
            }
        }

        set worst 0.0
        foreach edge {rise fall} after {1 0} {
            set whole 0.0
            dict for {supply name} $supplies {
                set whole [expr {$whole + abs([dict get $figures energy $supply $edge])}]
            }
            if {$whole <= 0} {
                error "$edge: no energy from any supply"
            }
            dict for {supply name} $supplies {
                set excess [expr {abs(-[dict get $values tail_${edge}_$supply] * 1e9 - [dict get $figures leakage $supply $after])}]
                set share [expr {$excess * 1e-9 * [volts $corner $name] * $window * 1e15 / $whole}]
                if {$share > $settle_share} {
                    error "$edge: $supply still draws [format %.3g $excess] nA over its leakage at the end of the window,\
                        [format %.2f [expr {100 * $share}]] % of the edge's energy in one more window"
                }
                set worst [expr {max($worst, $share)}]
            }
        }
        dict set figures settle $worst
        dict set figures load_energy [expr {$load * 1e-12 * ($high - $low) ** 2 * 1e15}]
        dict set figures swing [list $low $high]
        return $figures
    }

    # reStructuredText tables

    proc rst_table {header rows} {
        set widths {}
        foreach column $header {
            lappend widths [string length $column]
        }
        foreach row $rows {
            set index 0
            foreach cell $row {
                lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
                incr index
            }
        }
        set border [join [lmap width $widths {string repeat = $width}] "  "]
        set lines [list $border]
        foreach row [concat [list $header] $rows] {
            set cells {}
            foreach cell $row width $widths {
                lappend cells [format %-*s $width $cell]
            }
            lappend lines [string trimright [join $cells "  "]]
            if {[llength $lines] == 2} {
                lappend lines $border
            }
        }
        lappend lines $border
        return [join $lines \n]
    }

    # the first simple table of a section: header and rows as lists of column texts
    proc rst_section_table {path title} {
        set lines [split [char::read_file $path] \n]
        set start -1
        for {set i 0} {$i < [llength $lines] - 1} {incr i} {
            if {[lindex $lines $i] eq $title && [regexp {^-+$} [lindex $lines $i+1]]} {
                set start [expr {$i + 2}]
                break
            }
        }
        if {$start < 0} {
            error "$path: no section '$title'"
        }
        set borders {}
        for {set i $start} {$i < [llength $lines]} {incr i} {
            set line [lindex $lines $i]
            if {$i + 1 < [llength $lines] && [regexp {^-+$} [lindex $lines $i+1]] && $line ne ""} break
            if {[regexp {^=+( +=+)*$} $line]} {
                lappend borders $i
                if {[llength $borders] == 3} break
            }
        }
        if {[llength $borders] != 3} {
            error "$path: section '$title' has no complete table"
        }
        lassign $borders top middle bottom
        set spans {}
        foreach match [regexp -all -inline -indices {=+} [lindex $lines $top]] {
            lappend spans $match
        }
        if {[lindex $lines $middle] ne [lindex $lines $top] || [lindex $lines $bottom] ne [lindex $lines $top]} {
            error "$path:[expr {$middle + 1}]: the borders of the table in '$title' differ"
        }
        set header {}
        for {set i [expr {$top + 1}]} {$i < $middle} {incr i} {
            set cells [rst_row $path $i [lindex $lines $i] $spans]
            if {![llength $header]} {
                set header $cells
            } else {
                set header [lmap a $header b $cells {string trim "$a $b"}]
            }
        }
        set rows {}
        for {set i [expr {$middle + 1}]} {$i < $bottom} {incr i} {
            lappend rows [rst_row $path $i [lindex $lines $i] $spans]
        }
        list $header $rows
    }

    proc rst_row {path index line spans} {
        set cells {}
        set previous 0
        foreach span $spans {
            lassign $span first last
            if {[string trim [string range $line $previous $first-1]] ne ""} {
                error "$path:[expr {$index + 1}]: text outside the columns: '$line'"
            }
            set last [expr {$span eq [lindex $spans end] ? "end" : $last}]
            lappend cells [string trim [string range $line $first $last]]
            set previous [expr {[lindex $span 1] + 1}]
        }
        return $cells
    }

    # hand check against the kit's Liberty

    proc interpolate {table transition load} {
        set variables [dict get $table variables]
        set point {}
        foreach variable $variables {
            switch $variable {
                input_net_transition - input_transition_time {lappend point $transition}
                total_output_net_capacitance {lappend point $load}
                default {error "[dict get $table where]: variable $variable is not supported"}
            }
        }
        if {[llength $point] != 2} {
            error "[dict get $table where]: [dict get $table label] is no table of two variables"
        }
        lassign $point x y
        lassign [dict get $table indices] xs ys
        set i [bracket $xs $x [dict get $table where]]
        set j [bracket $ys $y [dict get $table where]]
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        set y0 [lindex $ys $j]
        set y1 [lindex $ys $j+1]
        set u [expr {($x - $x0) / double($x1 - $x0)}]
        set v [expr {($y - $y0) / double($y1 - $y0)}]
        set values [dict get $table values]
        expr {(1 - $u) * (1 - $v) * [lindex $values $i $j] + $u * (1 - $v) * [lindex $values $i+1 $j]
            + (1 - $u) * $v * [lindex $values $i $j+1] + $u * $v * [lindex $values $i+1 $j+1]}
    }

    proc bracket {axis value where} {
        for {set i 0} {$i < [llength $axis] - 1} {incr i} {
            if {$value >= [lindex $axis $i] && $value <= [lindex $axis $i+1]} {
                return $i
            }
        }
        error "$where: $value lies outside [lindex $axis 0] to [lindex $axis end]"
    }

    # delays and transitions of the cell's single arc (ps) at the bench's transition and load
    proc liberty_figures {path cell} {
        variable slew
        variable load
        set library [liberty::read_library $path]
        set units [liberty::units $library]
        set group [liberty::cell $library $cell]
        set arcs {}
        foreach pin [liberty::groups $group pin] {
            lappend arcs {*}[liberty::groups $pin timing]
        }
        if {[llength $arcs] != 1} {
            error "$path: $cell has [llength $arcs] timing arcs, expected one"
        }
        set arc [lindex $arcs 0]
        set figures {}
        foreach {figure edge kind} {delay rise cell_rise delay fall cell_fall
                                    transition rise rise_transition transition fall fall_transition} {
            set tables [liberty::groups $arc $kind]
            if {[llength $tables] != 1} {
                error "$path: $cell has [llength $tables] $kind tables"
            }
            set table [liberty::table $library [lindex $tables 0]]
            set value [interpolate $table [expr {$slew / [dict get $units time]}] \
                [expr {$load / [dict get $units capacitance]}]]
            dict set figures $figure $edge [expr {$value * [dict get $units time] * 1e3}]
        }
        return $figures
    }

    # the bench's figures of one cell and corner, as the report's delay table gives them (ps)
    proc report_figures {path cell corner_name} {
        lassign [rst_section_table $path "Delay and output transition"] header rows
        set columns {}
        foreach {key name} {cell cell corner corner delay_rise "rise delay (ps)" delay_fall "fall delay (ps)"
                            transition_rise "rise transition (ps)" transition_fall "fall transition (ps)"} {
            set index [lsearch -exact $header $name]
            if {$index < 0} {
                error "$path: the delay table has no column '$name'"
            }
            dict set columns $key $index
        }
        set found {}
        foreach row $rows {
            if {[lindex $row [dict get $columns cell]] eq $cell && [lindex $row [dict get $columns corner]] eq $corner_name} {
                lappend found $row
            }
        }
        if {[llength $found] != 1} {
            error "$path: [llength $found] rows of $cell at $corner_name in the delay table"
        }
        set row [lindex $found 0]
        set figures {}
        foreach figure {delay transition} {
            foreach edge {rise fall} {
                set text [lindex $row [dict get $columns ${figure}_$edge]]
                if {![string is double -strict $text]} {
                    error "$path: $edge $figure of $cell at $corner_name is '$text'"
                }
                dict set figures $figure $edge $text
            }
        }
        return $figures
    }

    # each figure within the share of the Liberty's; the rows give both values and the deviation
    proc judge {bench liberty share} {
        set rows {}
        set misses {}
        foreach figure {delay transition} {
            foreach edge {rise fall} {
                set measured [dict get $bench $figure $edge]
                set reference [dict get $liberty $figure $edge]
                set deviation [expr {($measured - $reference) / $reference}]
                lappend rows [list $figure $edge $measured $reference $deviation]
                if {abs($deviation) > $share * (1 + 1e-9)} {
                    lappend misses [format "%s %s %.1f ps against %.1f ps (%+.1f %%)" $edge $figure \
                        $measured $reference [expr {100 * $deviation}]]
                }
            }
        }
        if {[llength $misses]} {
            error "off the kit's Liberty by more than [format %g [expr {100 * $share}]] %: [join $misses {, }]"
        }
        return $rows
    }

    proc hand_check {report liberty} {
        variable check_cell
        variable check_corner
        variable check_share
        judge [report_figures $report $check_cell $check_corner] [liberty_figures $liberty $check_cell] $check_share
    }

    # report

    proc number {value digits} {
        set text [format %.${digits}f $value]
        if {[regexp {^-0\.?0*$} $text]} {
            set text [string range $text 1 end]
        }
        return $text
    }

    proc relative {path} {
        variable root
        set path [file normalize $path]
        if {[string first $root/ $path] == 0} {
            return [string range $path [string length $root/] end]
        }
        return $path
    }

    proc report_text {run} {
        variable slew
        variable load
        variable window
        variable settle_share
        variable check_share
        variable check_cell
        variable check_corner
        variable cells
        set corners [dict get $run corners]
        set instances [dict get $run instances]
        set results [dict get $run figures]
        set run_cells [dict get $run cells]
        set shares [dict get $run shares]
        set low [expr {round(100 * [dict get $shares low])}]
        set high [expr {round(100 * [dict get $shares high])}]

        set own {}
        set kit {}
        foreach cell $run_cells {
            if {[dict get $cells $cell origin] eq "own"} {
                lappend own $cell
            } else {
                lappend kit $cell
            }
        }
        set lines {}
        lappend lines "Library cells beside the kit's" "==============================" ""
        lappend lines "This file is generated by \`\`tcl/compare.tcl\`\`; do not edit it." ""
        set subject [expr {[llength $own] ? "The level-up shifters of the library ([join $own {, }]) are" : "No cell of the library is"}]
        set text "$subject simulated beside the kit's [join $kit { and }] in one ngspice session per corner,\
            at the same input transition and load. The run was \`\`[dict get $run command]\`\` on\
            [dict get $run date]."
        foreach cell [dict keys $cells] {
            if {[dict get $cells $cell origin] ne "own" || $cell in $run_cells} continue
            if {[file exists [file join $compare::root mag $cell.mag]]} {
                append text " $cell was not in the cell list of this run."
            } else {
                append text " $cell is not drawn yet and has no figures here."
            }
        }
        lappend lines {*}[wrap $text] ""

        lappend lines "Bench" "-----" ""
        set text "Each cell has supplies of its own, so that the current of every supply of every cell is\
            integrated apart. The corners are those of the specification, with the kit's mos, res, cap\
            and dio sections:"
        lappend lines {*}[wrap $text] ""
        set rows {}
        dict for {name corner} $corners {
            lappend rows [list $name mos_[dict get $corner process] [dict get $corner temp] [number [dict get $corner vdd] 2] \
                [number [volts $corner vddh] 2] [number [volts $corner vddio] 2] \
                "[dict get $corner res], [dict get $corner cap]"]
        }
        lappend lines [rst_table {corner models "temperature (C)" "VDD (V)" "VDDH (V)" "VDDIO, iovdd (V)" "res, cap"} $rows] ""
        set text "The input is a linear ramp from 0 V to VDD and back whose transition between $low and\
            $high % is [number $slew 3] ns, the kit Liberty's slew thresholds, and every output drives\
            [format %g [expr {$load * 1000}]] fF to ground. Delays run from half of the input's swing to\
            half of the output's own swing, and transitions from $low to $high % of it. Y of LS_STK_1\
            swings from VDD to VDDH, and the outputs of LS_UP_HV_1 and sg13g2_LevelUp from 0 V to\
            VDDIO (iovdd). Each edge starts from rest and has a window of\
            [format %g [expr {$window * 1e9}]] ns, which opens 0.5 ns before it, because the high latch\
            node of LS_STK_1 rises to VDDH through a weak PMOS after an edge, which takes about 100 ns\
            at slow_1p08V_125C. Every edge must leave its supplies at their leakage current, so that the current over the last tenth of the window, held for one more\
            window, adds at most [format %g [expr {100 * $settle_share}]] % to the edge's energy. The\
            largest such share in this run was\
            [format %.3f [expr {100 * [dict get $run settle]}]] %. Leakage is the operating point of\
            each input state, solved with gmin at 1e-18 S before the transient."
        lappend lines {*}[wrap $text] ""

        lappend lines "Netlists" "--------" ""
        set text "The project's cells are simulated on the netlists that \`\`signoff extract\`\` writes,\
            which signoff simulates again. The kit's cells are extracted by Magic, with wiring\
            capacitance and no resistance as signoff extracts the project's cells, and with pre_layout=0\
            on every transistor as in signoff's netlists. Magic reads a copy of each cell's tree that\
            KLayout writes out of the kit's GDS into build/compare/magic/, because it takes about 50 s to\
            read the whole of sg13g2_io.gds. Each extraction\
            holds the same transistors, by model, width and length, and the same ports as the cell in\
            the kit's CDL. The kit's own SPICE netlists of the same cells run in the same session as a\
            second source. No netlist holds a diode, so the kit's antenna diode card, which can settle\
            on a false reverse current in a transient, is not used, and a netlist with a diode stops\
            the run."
        lappend lines {*}[wrap $text] ""
        set rows {}
        dict for {label instance} $instances {
            set netlist [dict get $run netlists $label]
            lappend rows [list $label [dict get $run sources $label] [join [dict get $netlist ports]] \
                [llength [dict get $netlist devices]] [number [dict get $netlist capacitance] 2]]
        }
        lappend lines [rst_table {netlist source ports transistors "wiring capacitance (fF)"} $rows] ""

        lappend lines "Area" "----" ""
        set text "Areas are the LEF sizes. The project's cells stand on DoubleHeightSite (0.48 by 7.56 um)\
            and the kit's standard cells on CoreSite (0.48 by 3.78 um)."
        if {[dict size [dict get $run boxed]]} {
            append text " The kit's LEF has no macro of [join [dict keys [dict get $run boxed]] { or }],\
                so its size is the bounding box of its drawn layers in the kit's GDS, as Magic reads it,\
                and it has no site."
        }
        lappend lines {*}[wrap $text] ""
        set rows {}
        foreach cell $run_cells {
            set area [dict get $run areas $cell]
            set sites [expr {[dict get $area sites] eq "" ? "none" : "[dict get $area sites] [dict get $area site]"}]
            lappend rows [list $cell "[number [dict get $area width] 2] x [number [dict get $area height] 2]" $sites \
                [number [dict get $area area] 4] [number [dict get $area ratio] 2] [dict get $area from]]
        }
        lappend lines [rst_table {cell "size (um)" sites "area (um2)" "ratio to sg13g2_buf_1" from} $rows] ""

        lappend lines "Delay and output transition" "---------------------------" ""
        set text "Rise and fall name the output's edge. Every cell is non-inverting."
        lappend lines {*}[wrap $text] ""
        set rows {}
        foreach corner_name [dict keys $corners] {
            dict for {label instance} $instances {
                if {[dict get $instance kind] eq "spice"} continue
                set figures [dict get $results $corner_name $label]
                lassign [dict get $figures swing] from to
                lappend rows [list $label $corner_name "[number $from 2] to [number $to 2]" \
                    [number [dict get $figures delay rise] 1] [number [dict get $figures delay fall] 1] \
                    [number [dict get $figures transition rise] 1] [number [dict get $figures transition fall] 1]]
            }
        }
        lappend lines [rst_table {cell corner "output swing (V)" "rise delay (ps)" "fall delay (ps)" \
            "rise transition (ps)" "fall transition (ps)"} $rows] ""

        lappend lines "Energy" "------" ""
        set text "The energy of a supply over an edge's window is less the leakage of that supply, the mean\
            of the states before and after the edge, over the window, and includes the charge that the\
            supply puts on the load or takes back from it. VDD of LS_STK_1 takes back current from VDDH\
            through the cell, and on a falling Y the load's charge returns into VDD as well, so the\
            share of VDD is negative. A cycle is a rising and a falling edge."
        lappend lines {*}[wrap $text] ""
        set rows {}
        foreach corner_name [dict keys $corners] {
            dict for {label instance} $instances {
                if {[dict get $instance kind] eq "spice"} continue
                set figures [dict get $results $corner_name $label]
                dict for {supply edges} [dict get $figures energy] {
                    set rise [dict get $edges rise]
                    set fall [dict get $edges fall]
                    lappend rows [list $label $corner_name $supply [number $rise 2] [number $fall 2] [number [expr {$rise + $fall}] 2]]
                }
            }
        }
        lappend lines [rst_table {cell corner supply "rising output (fJ)" "falling output (fJ)" "cycle (fJ)"} $rows] ""
        set text "Over a cycle, the load takes C times the square of the output's swing from the supplies in\
            all, which is the same on every path to the load:"
        lappend lines {*}[wrap $text] ""
        set rows {}
        foreach corner_name [dict keys $corners] {
            dict for {label instance} $instances {
                if {[dict get $instance kind] eq "spice"} continue
                set figures [dict get $results $corner_name $label]
                set total [cycle_energy $figures]
                set to_load [dict get $figures load_energy]
                lappend rows [list $label $corner_name [number $total 2] [number $to_load 2] [number [expr {$total - $to_load}] 2]]
            }
        }
        lappend lines [rst_table {cell corner "all supplies (fJ)" "load (fJ)" "cell alone (fJ)"} $rows] ""

        lappend lines "Leakage" "-------" ""
        set text "Current drawn from each supply at the operating point, positive into the cell. The input is\
            held at 0 V or at VDD."
        lappend lines {*}[wrap $text] ""
        set rows {}
        foreach corner_name [dict keys $corners] {
            dict for {label instance} $instances {
                if {[dict get $instance kind] eq "spice"} continue
                set figures [dict get $results $corner_name $label]
                dict for {supply states} [dict get $figures leakage] {
                    lappend rows [list $label $corner_name $supply [number [expr {1000 * [dict get $states 0]}] 1] \
                        [number [expr {1000 * [dict get $states 1]}] 1]]
                }
            }
        }
        lappend lines [rst_table {cell corner supply "input low (pA)" "input high (pA)"} $rows] ""

        lappend lines "Kit cells on the kit's SPICE netlists" "-------------------------------------" ""
        set text "The same session runs the kit's SPICE netlists of its cells beside the extractions. They\
            carry no wiring capacitance, and that of sg13g2_LevelUp gives no junction areas either, so\
            the models add an estimate of their own (pre_layout=1) there."
        lappend lines {*}[wrap $text] ""
        set rows {}
        foreach corner_name [dict keys $corners] {
            dict for {label instance} $instances {
                if {[dict get $instance kind] ne "spice"} continue
                foreach name [list $label [dict get $instance cell]] {
                    set figures [dict get $results $corner_name $name]
                    set energy {}
                    dict for {supply edges} [dict get $figures energy] {
                        lappend energy "$supply [number [expr {[dict get $edges rise] + [dict get $edges fall]}] 1]"
                    }
                    lappend rows [list $name $corner_name [number [dict get $figures delay rise] 1] \
                        [number [dict get $figures delay fall] 1] [number [dict get $figures transition rise] 1] \
                        [number [dict get $figures transition fall] 1] [join $energy {, }]]
                }
            }
        }
        lappend lines [rst_table {netlist corner "rise delay (ps)" "fall delay (ps)" "rise transition (ps)" \
            "fall transition (ps)" "cycle energy (fJ)"} $rows] ""

        lappend lines "Hand check" "----------" ""
        set text "The delays and output transitions of $check_cell at $check_corner are held to the kit's\
            Liberty (sg13g2_stdcell_$check_corner.lib), interpolated bilinearly at\
            [number $slew 3] ns and [format %g $load] pF, within [format %g [expr {100 * $check_share}]] %\
            by \`\`tests/compare.test\`\`. The rise and fall delays of $check_cell differ by only a few\
            per cent, but its transitions differ by about a quarter, so a swapped edge fails on the\
            transitions, and a factor of 2 fails on every figure."
        lappend lines {*}[wrap $text] ""
        set rows {}
        foreach row [dict get $run check] {
            lassign $row figure edge measured reference deviation
            lappend rows [list "$edge $figure" [number $measured 1] [number $reference 1] [format %+.1f [expr {100 * $deviation}]]]
        }
        lappend lines [rst_table {figure "bench (ps)" "Liberty (ps)" "difference (%)"} $rows] ""

        lappend lines "Run time" "--------" ""
        set text "The copies and the extraction of the kit's cells took [format %.1f [dict get $run magic_seconds]] s.\
            The ngspice sessions ran [dict get $run jobs] at a time, one thread each:"
        lappend lines {*}[wrap $text] ""
        set rows {}
        dict for {corner_name seconds} [dict get $run seconds] {
            lappend rows [list $corner_name [format %.1f $seconds]]
        }
        lappend lines [rst_table {corner "ngspice elapsed (s)"} $rows] ""
        lappend lines {*}[wrap "The whole run took [format %.0f [dict get $run wall_seconds]] s on this 8-core machine."]
        return "[join $lines \n]\n"
    }

    proc cycle_energy {figures} {
        set total 0.0
        dict for {supply edges} [dict get $figures energy] {
            set total [expr {$total + [dict get $edges rise] + [dict get $edges fall]}]
        }
        return $total
    }

    proc wrap {text {width 100}} {
        set lines {}
        set line ""
        foreach word [regexp -all -inline {\S+} $text] {
            if {$line ne "" && [string length "$line $word"] > $width} {
                lappend lines $line
                set line $word
            } elseif {$line eq ""} {
                set line $word
            } else {
                append line " $word"
            }
        }
        if {$line ne ""} {
            lappend lines $line
        }
        return $lines
    }

    # flow

    proc command_line {argv} {
        set words {tclsh tcl/compare.tcl}
        foreach word $argv {
            lappend words [expr {[llength $word] > 1 || $word eq "" ? "\"$word\"" : $word}]
        }
        join $words
    }

    proc main {argv} {
        variable root
        variable jobs
        variable cells
        variable default_cells
        variable check_corner
        set started [clock milliseconds]
        set options [dict create -cells $default_cells -corners "" -out [file join $root build compare] \
            -report [file join $root reports compare.rst] -jobs $jobs]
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
        set run_cells [dict get $options -cells]
        foreach cell $run_cells {
            if {![dict exists $cells $cell]} {
                error "unknown cell $cell"
            }
        }
        if {![llength $run_cells] || [llength [lsort -unique $run_cells]] != [llength $run_cells]} {
            error "-cells takes a list of distinct cells, not '$run_cells'"
        }

        set corners [char::read_corners [file join $root signoff ifstack.limits.toml]]
        set names [dict get $options -corners]
        if {$names eq ""} {
            set names [dict keys $corners]
        }
        set chosen {}
        foreach name $names {
            if {![dict exists $corners $name]} {
                error "unknown corner $name"
            }
            dict set chosen $name [dict get $corners $name]
        }
        if {![dict exists $chosen $check_corner]} {
            error "the hand check needs the corner $check_corner"
        }

        # thresholds of the kit's Liberty, which must agree at every corner
        set shares ""
        foreach name [dict keys $chosen] {
            set found [thresholds [kit_liberty $name]]
            if {$shares ne "" && $found ne $shares} {
                error "[kit_liberty $name]: thresholds differ from those of the other corners"
            }
            set shares $found
        }

        # netlists
        set folder [dict get $options -out]
        file mkdir $folder
        set kit {}
        set paths {}
        set sources {}
        foreach cell $run_cells {
            if {[dict get $cells $cell origin] eq "kit"} {
                lappend kit $cell
            } else {
                set path [file join $root build extracted $cell.spice]
                if {![file readable $path]} {
                    error "$path: no such file (make $path)"
                }
                dict set paths $cell $path
                dict set sources $cell "[relative $path], signoff extract"
            }
        }
        set magic_started [clock milliseconds]
        set boxes {}
        if {[llength $kit]} {
            set boxes [extract_kit $kit $folder]
        }
        set magic_seconds [expr {([clock milliseconds] - $magic_started) / 1000.0}]
        set netlists {}
        foreach cell $kit {
            set library [dict get $cells $cell library]
            set extracted [file join $folder $cell.spice]
            same_devices $cell [read_netlist $extracted $cell] [read_netlist [kit_file $library cdl] $cell]
            dict set paths $cell $extracted
            dict set sources $cell "[relative $extracted], Magic from [file tail [kit_file $library gds]]"
            set spice [kit_spice $library]
            set path [file join $folder ${cell}_spice.spice]
            set handle [open $path w]
            puts $handle "* $cell of [file tail $spice], renamed by tcl/compare.tcl"
            puts $handle [renamed_subckt $spice $cell ${cell}_spice]
            close $handle
            dict set paths $cell:spice $path
            dict set sources $cell:spice "[file tail $spice], the kit's SPICE netlist"
        }
        set instances [instances $run_cells $paths]
        dict for {label instance} $instances {
            dict set netlists $label [read_netlist [dict get $instance netlist] [dict get $instance subckt]]
        }

        # areas from the LEF, or from the GDS where the kit's LEF has no macro
        set lefs {}
        foreach path [lsort [glob -nocomplain [kit_folder libs.ref * lef *.lef]]] {
            lappend lefs [read_lef $path]
        }
        set ours [read_lef [file join $root lef ifstack_site.lef]]
        set sites [dict get $ours site]
        foreach lef $lefs {
            set sites [dict merge $sites [dict get $lef site]]
        }
        set areas {}
        set boxed {}
        foreach cell [lsort -unique [concat sg13g2_buf_1 $run_cells]] {
            set macro {}
            if {[dict get $cells $cell origin] eq "own"} {
                set path [file join $root lef $cell.lef]
                set lef [read_lef $path]
                if {![dict exists $lef macro $cell]} {
                    error "$path: no MACRO $cell"
                }
                set macro [dict get $lef macro $cell]
                set from [relative $path]
            } else {
                foreach lef $lefs {
                    if {[dict exists $lef macro $cell]} {
                        set macro [dict get $lef macro $cell]
                        break
                    }
                }
                if {$macro ne ""} {
                    set from [file tail [dict get $macro file]]
                } elseif {[dict exists $boxes $cell]} {
                    lassign [dict get $boxes $cell] width height
                    set macro [dict create width $width height $height site "" file [kit_file [dict get $cells $cell library] gds]]
                    set from "[file tail [dict get $macro file]], bounding box"
                    dict set boxed $cell 1
                } else {
                    error "no LEF under [kit_folder libs.ref] has a MACRO $cell"
                }
            }
            lassign [area $macro $sites] value count
            dict set areas $cell [dict create width [dict get $macro width] height [dict get $macro height] \
                site [dict get $macro site] sites $count area $value from $from]
        }
        dict for {cell area} $areas {
            dict set areas $cell ratio [ratio [dict get $area area] [dict get $areas sg13g2_buf_1 area]]
        }

        # one session a corner
        set folders {}
        dict for {name corner} $chosen {
            set run_folder [file join $folder $name]
            study::prepare $run_folder [deck $corner $name $instances $shares]
            lappend folders $run_folder
        }
        set outcome [study::run_all $folders]
        set figures {}
        set seconds {}
        set settle 0.0
        set expected [expected_keys $instances]
        dict for {name corner} $chosen {
            set log [file join $folder $name run.log]
            set status [dict get $outcome [file join $folder $name]]
            if {$status ne "ok"} {
                error "$name: $status (see $log)"
            }
            set values [parse_log $log $expected]
            dict for {label instance} $instances {
                set entry [dict get $cells [dict get $instance cell]]
                if {[catch {figures $corner $entry [dict get $values $label]} result]} {
                    error "$label at $name: $result (see $log)"
                }
                dict set figures $name $label $result
                set settle [expr {max($settle, [dict get $result settle])}]
            }
            dict set seconds $name [char::session_time $log]
        }

        set run [dict create corners $chosen instances $instances figures $figures cells $run_cells \
            shares $shares netlists $netlists sources $sources areas $areas boxed $boxed settle $settle \
            seconds $seconds magic_seconds $magic_seconds jobs $jobs \
            command [command_line $argv] date [clock format [clock seconds] -format %Y-%m-%d]]

        # hand check of the figures as the report prints them
        set report [dict get $options -report]
        set draft [file join $folder compare.rst]
        set liberty [kit_liberty $check_corner]
        dict set run check {}
        dict set run wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set handle [open $draft w]
        puts -nonewline $handle [report_text $run]
        close $handle
        if {[catch {hand_check $draft $liberty} check]} {
            error "hand check: $check (see $draft)"
        }
        dict set run check $check
        dict set run wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        file mkdir [file dirname $report]
        set handle [open $report w]
        puts -nonewline $handle [report_text $run]
        close $handle
        hand_check $report $liberty
        puts "compare: wrote $report ([format %.0f [dict get $run wall_seconds]] s)"
        return 0
    }
}

source [file join $compare::root tcl char.tcl]
source [file join $compare::root tcl liberty.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} code]} {
        puts stderr "compare: $code"
        exit 1
    }
    exit $code
}
