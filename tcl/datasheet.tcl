#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] liberty.tcl]
package require csv

namespace eval datasheet {
    variable site_width 0.48
    variable buffer_area 7.2576
    variable thin_pairs {vgs vgd vds}
    variable thick_pairs {hv_vgs hv_vgd hv_vds}

    # numbers and tables

    proc figure {value {digits 4}} {
        if {$value == 0} {
            return 0
        }
        set places [expr {max(0, $digits - 1 - int(floor(log10(abs($value)))))}]
        format %.${places}f $value
    }

    proc table {header rows} {
        set widths [lmap title $header {string length $title}]
        foreach row $rows {
            set index 0
            foreach cell $row {
                if {$cell eq ""} {
                    error "table '[join $header {, }]' has an empty cell"
                }
                lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
                incr index
            }
        }
        set rule [join [lmap width $widths {string repeat = $width}] "  "]
        set lines [list $rule [line $header $widths] $rule]
        foreach row $rows {
            lappend lines [line $row $widths]
        }
        lappend lines $rule
        join $lines \n
    }

    proc line {cells widths} {
        set parts {}
        foreach cell $cells width $widths {
            lappend parts [format %-*s $width $cell]
        }
        string trimright [join $parts "  "]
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

    # inputs

    proc prose {path cell} {
        read_text $path
        set child [interp create]
        set status [catch {
            $child eval [list source $path]
            $child eval {set cells}
        } cells]
        interp delete $child
        if {$status} {
            error "$path: $cells"
        }
        if {![dict exists $cells $cell]} {
            error "$path: no entry for $cell"
        }
        set entry [dict get $cells $cell]
        foreach key {function supplies stress} {
            if {![dict exists $entry $key] || [string trim [dict get $entry $key]] eq ""} {
                error "$path: $cell has no $key"
            }
        }
        return $entry
    }

    proc lef_size {path cell} {
        set text [read_text $path]
        if {![regexp "\\nMACRO $cell\\s.*?\\n\\s*SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;.*?\\nEND $cell\\M" $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
            error "$path: no SIZE of MACRO $cell"
        }
        list $width $height
    }

    proc values_csv {path} {
        set text [read_text $path]
        set lines [split [string trimright $text \n] \n]
        set header [lindex $lines 0]
        if {$header ne "row,where,value,unit,netlist"} {
            error "$path:1: header '$header' is not row,where,value,unit,netlist"
        }
        set rows {}
        set number 1
        foreach text [lrange $lines 1 end] {
            incr number
            if {[catch {csv::split $text} fields] || [llength $fields] != 5} {
                error "$path:$number: not five fields: $text"
            }
            lassign $fields row where value unit netlist
            if {$row eq "" || $where eq "" || ![regexp $liberty::number_pattern $value]} {
                error "$path:$number: unreadable row: $text"
            }
            lappend rows [dict create row $row where $where value $value unit $unit netlist $netlist line $path:$number]
        }
        return $rows
    }

    proc maxima {path} {
        set text [read_text $path]
        set maxima {}
        set number 0
        foreach text [split $text \n] {
            incr number
            if {[string trim $text] eq ""} continue
            if {![regexp {^\s*(\S+)\s+(\w+)\s+(\S+)\s+(\S+)\s*$} $text -> device pair value case]
                || ![regexp $liberty::number_pattern $value]} {
                error "$path:$number: unreadable line: $text"
            }
            dict lappend maxima $pair [list $device $value $case]
        }
        if {[dict size $maxima] == 0} {
            error "$path: no maxima"
        }
        return $maxima
    }

    # [[spec]] rows of a signoff configuration and its includes, with the keys the datasheet quotes
    proc config_rows {path} {
        set text [read_text $path]
        set rows {}
        set includes {}
        set table top
        set row {}
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[regexp {^\s*(#.*)?$} $line]} continue
            if {[regexp {^\s*\[\[?\s*([\w.\-" ]+?)\s*\]\]?\s*(#.*)?$} $line -> header]} {
                set rows [config_row $rows $table $row]
                set table [expr {$header eq "spec" && [string match {*\[\[*} $line] ? "spec" : "other"}]
                set row [dict create line $path:$number]
                continue
            }
            if {![regexp {^\s*([\w\-]+)\s*=\s*(.*?)\s*$} $line -> key value]} continue
            if {$table eq "top" && $key eq "include"} {
                if {![regexp {^\[?(\s*"[^"\\]*"\s*,?)+\s*\]?\s*(#.*)?$} $value]} {
                    error "$path:$number: unreadable include: $line"
                }
                lappend includes {*}[lmap {- name} [regexp -all -inline {"([^"\\]*)"} $value] {set name}]
            } elseif {$table ne "spec"} {
                continue
            } elseif {$key in {name about figure}} {
                if {![regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $value -> string]} {
                    error "$path:$number: unreadable $key: $line"
                }
                dict set row $key [subst -nocommands -novariables $string]
            } elseif {$key eq "max"} {
                if {![regexp {^([^\s#]+)\s*(#.*)?$} $value -> limit] || ![regexp $liberty::number_pattern $limit]} {
                    error "$path:$number: unreadable max: $line"
                }
                dict set row max $limit
            } elseif {$key eq "stretch"} {
                if {![regexp {^(true|false)\s*(#.*)?$} $value -> flag]} {
                    error "$path:$number: unreadable stretch: $line"
                }
                dict set row stretch $flag
            } elseif {$key eq "at"} {
                if {[catch {inline_table $value} at]} {
                    error "$path:$number: unreadable at: $line"
                }
                dict set row at $at
            }
        }
        set rows [config_row $rows $table $row]

        foreach include $includes {
            dict for {name row} [config_rows $include] {
                if {[dict exists $rows $name]} {
                    error "[dict get $row line]: row $name is also at [dict get $rows $name line]"
                }
                dict set rows $name $row
            }
        }
        return $rows
    }

    # an inline table of numbers and lists of numbers, as the at key of a row holds it
    proc inline_table {text} {
        if {![regexp {^\{(.*)\}\s*(#.*)?$} $text -> rest]} {
            error "no inline table"
        }
        set table {}
        set rest [string trim $rest]
        while {$rest ne ""} {
            if {![regexp {^(\w+)\s*=\s*(\[[^\]]*\]|[^,\[\]]+?)\s*(?:,\s*(.*))?$} $rest -> key value rest]} {
                error "unreadable entry"
            }
            set values [split [string trim $value {[] }] ,]
            set numbers {}
            foreach number $values {
                set number [string trim $number]
                if {![regexp $liberty::number_pattern $number]} {
                    error "'$number' is no number"
                }
                lappend numbers $number
            }
            if {[llength $numbers] == 0 || [dict exists $table $key]} {
                error "unreadable entry $key"
            }
            dict set table $key $numbers
            set rest [string trim $rest]
        }
        return $table
    }

    proc config_row {rows table row} {
        if {$table ne "spec"} {
            return $rows
        }
        if {![dict exists $row name]} {
            error "[dict get $row line]: a spec row without a name"
        }
        set name [dict get $row name]
        if {[dict exists $rows $name]} {
            error "[dict get $row line]: a second spec row $name"
        }
        dict set rows $name $row
        return $rows
    }

    proc config_value {rows config name key} {
        if {![dict exists $rows $name]} {
            error "$config: no spec row $name"
        }
        if {![dict exists $rows $name $key]} {
            error "[dict get $rows $name line]: spec row $name has no $key"
        }
        dict get $rows $name $key
    }

    # whether any spec folder holds one of the rows, at any corner
    proc has_rows {folders names} {
        foreach folder $folders {
            foreach entry [values_csv [file join $folder values.csv]] {
                if {[dict get $entry row] in $names} {
                    return 1
                }
            }
        }
        return 0
    }

    # the rows of one corner, all from one folder, keyed by their names
    proc corner_rows {folders names corner what} {
        set found {}
        foreach folder $folders {
            set rows {}
            foreach entry [values_csv [file join $folder values.csv]] {
                set name [dict get $entry row]
                if {$name in $names && [dict get $entry where] eq $corner} {
                    if {[dict exists $rows $name]} {
                        error "[dict get $entry line]: a second row $name at $corner"
                    }
                    dict set rows $name $entry
                }
            }
            if {[dict size $rows]} {
                lappend found $folder $rows
            }
        }
        if {[llength $found] == 0} {
            error "no $what at $corner in [join $folders {, }]"
        }
        if {[llength $found] > 2} {
            error "$what at $corner in both [lindex $found 0] and [lindex $found 2]"
        }
        lassign $found folder rows
        foreach name $names {
            if {![dict exists $rows $name]} {
                error "[file join $folder values.csv]: no row $name at $corner"
            }
        }
        return $found
    }

    # worst pairs of one corner: the value of signoff's rows, and every device and quantity that
    # reaches it in the bench's maxima
    proc corner_stress {folders bench cell corner stress_pairs what} {
        lassign [corner_rows $folders [lmap pair $stress_pairs {string cat stress_ $pair _ $cell}] $corner $what] \
            folder named
        set rows {}
        foreach pair $stress_pairs {
            dict set rows $pair [dict get $named stress_${pair}_$cell]
            if {[dict get $rows $pair unit] ne "V"} {
                error "[dict get $rows $pair line]: unit '[dict get $rows $pair unit]', not V"
            }
        }

        # the at rows have folders of their own, named after the corner and their settings
        set path [file join $folder $bench $corner maxima.txt]
        set maxima [maxima $path]
        set worst [tcl::mathfunc::max {*}[lmap pair $stress_pairs {dict get $rows $pair value}]]
        set pairs {}
        set netlists {}
        foreach pair $stress_pairs {
            if {![dict exists $maxima $pair]} {
                error "$path: no $pair line"
            }
            set value [dict get $rows $pair value]
            set largest [tcl::mathfunc::max {*}[lmap entry [dict get $maxima $pair] {lindex $entry 1}]]
            if {abs($largest - $value) > 1.5e-4} {
                error "$path: largest $pair is $largest, but values.csv gives $value"
            }
            if {$value == $worst} {
                foreach entry [dict get $maxima $pair] {
                    if {[lindex $entry 1] == $largest} {
                        lappend pairs "[lindex $entry 0] $pair"
                    }
                }
            }
            lappend netlists [dict get $rows $pair netlist]
        }
        return [dict create value $worst pairs $pairs netlist [join [lsort -unique $netlists] {, }] \
            folder $folder]
    }

    # table rows of both corners, the worst over both and the folders they came from
    proc stress_summary {folders bench cell corners pairs what} {
        set rows {}
        set worst {}
        set used {}
        foreach corner $corners {
            set stress [corner_stress $folders $bench $cell $corner $pairs $what]
            set value [dict get $stress value]
            lappend rows [list $corner [join [dict get $stress pairs] {, }] [format "%.4f V" $value] \
                [dict get $stress netlist]]
            set named [list "[join [dict get $stress pairs] {, }] at $corner"]
            if {$worst eq "" || $value > [lindex $worst 0]} {
                set worst [list $value $named]
            } elseif {$value == [lindex $worst 0]} {
                set worst [list $value [concat [lindex $worst 1] $named]]
            }
            lappend used [dict get $stress folder]
        }
        dict create rows $rows worst "[join [lindex $worst 1] { and }] ([format %.4f [lindex $worst 0]] V)" \
            folders [join [lsort -unique $used] { and }]
    }

    # wrong outputs of the supply-order bench at each corner
    proc order_summary {folders cell corners} {
        set rows {}
        set used {}
        foreach corner $corners {
            lassign [corner_rows $folders [list order_$cell] $corner "row order_$cell"] folder named
            set entry [dict get $named order_$cell]
            set value [dict get $entry value]
            if {[dict get $entry unit] ne ""} {
                error "[dict get $entry line]: unit '[dict get $entry unit]', but order_$cell is a count"
            }
            if {$value < 0 || $value != round($value)} {
                error "[dict get $entry line]: $value is no count of outputs"
            }
            lappend rows [list $corner [expr {round($value)}] [dict get $entry netlist]]
            lappend used $folder
        }
        dict create rows $rows folders [join [lsort -unique $used] { and }]
    }

    # rows of the configuration that judge the bench's pairs at other settings than the corner's,
    # with their common settings and limit, or {} where there are none
    proc at_rows {limits config bench pairs} {
        set names {}
        set settings {}
        dict for {name row} $limits {
            if {![dict exists $row figure] || ![dict exists $row at]} continue
            if {![regexp {^(.+)\.(\w+)$} [dict get $row figure] -> figure_bench pair]
                || $figure_bench ne $bench || $pair ni $pairs} continue
            if {![dict exists $row max]} {
                error "[dict get $row line]: spec row $name has no max"
            }
            dict set names $pair $name
            lappend settings [list [dict get $row at] [dict get $row max]]
        }
        if {[dict size $names] == 0} {
            return {}
        }
        set found [lmap pair $pairs {expr {[dict exists $names $pair] ? [dict get $names $pair] : "no $pair"}}]
        if {[dict size $names] != [llength $pairs] || [llength [lsort -unique $settings]] != 1} {
            error "$config: the rows at other settings of $bench differ in their pairs, at or max ([join $found {, }])"
        }
        lassign [lindex $settings 0] at limit
        if {![dict exists $at temp] || ![dict exists $at vdd]} {
            error "$config: the rows [join $found {, }] set no vdd or no temp"
        }
        dict for {key values} $at {
            if {$key ne "temp" && [llength $values] != 1} {
                error "$config: the rows [join $found {, }] set more than one $key"
            }
        }
        dict create names $found at $at max $limit
    }

    # the corner and settings of a values.csv where, as "corner key=value ..."
    proc where_settings {where} {
        set words [split $where " "]
        set settings {}
        foreach word [lrange $words 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "unreadable where '$where'"
            }
            dict set settings $key $value
        }
        list [lindex $words 0] $settings
    }

    # worst of the pairs at each corner and temperature of the at rows, and whether it meets the limit
    proc at_summary {folders judged corners} {
        set names [dict get $judged names]
        set at [dict get $judged at]
        set limit [dict get $judged max]
        set rows {}
        set used {}
        set failed {}
        foreach corner $corners {
            foreach temp [dict get $at temp] {
                set want [dict replace $at temp $temp]
                set found {}
                foreach folder $folders {
                    foreach entry [values_csv [file join $folder values.csv]] {
                        if {[dict get $entry row] ni $names} continue
                        lassign [where_settings [dict get $entry where]] where settings
                        if {$where ne $corner || [lsort [dict keys $settings]] ne [lsort [dict keys $want]]} continue
                        set match 1
                        dict for {key value} $want {
                            if {![regexp $liberty::number_pattern [dict get $settings $key]]
                                || [dict get $settings $key] != $value} {
                                set match 0
                            }
                        }
                        if {!$match} continue
                        if {[dict exists $found [dict get $entry row]]} {
                            error "[dict get $entry line]: a second row [dict get $entry row] at $corner, temp $temp"
                        }
                        if {[dict get $entry unit] ne "V"} {
                            error "[dict get $entry line]: unit '[dict get $entry unit]', not V"
                        }
                        dict set found [dict get $entry row] $entry
                        lappend used $folder
                    }
                }
                foreach name $names {
                    if {![dict exists $found $name]} {
                        error "no row $name at $corner, temp $temp in [join $folders {, }]"
                    }
                }
                set value [tcl::mathfunc::max {*}[lmap name $names {dict get $found $name value}]]
                set netlists [lsort -unique [lmap name $names {dict get $found $name netlist}]]
                set met [expr {$value <= $limit}]
                if {!$met} {
                    dict lappend failed $temp "$corner [format %.4f $value] V"
                }
                lappend rows [list $corner "$temp C" [format "%.4f V" $value] [join $netlists {, }] \
                    [expr {$met ? "met" : "not met"}]]
            }
        }
        dict create rows $rows failed $failed folders [join [lsort -unique $used] { and }]
    }

    # currents with VDDH below VDD, from the leakage bench's run.log at each corner

    proc current {amperes} {
        foreach {scale unit} {1e-3 mA 1e-6 uA 1e-9 nA 1e-12 pA} {
            if {abs($amperes) >= $scale || $unit eq "pA"} {
                return "[figure [expr {$amperes / $scale}]] $unit"
            }
        }
    }

    # a VDDH level of a figure's name: 0v3 is 0.3 V, and vdd_less_0v3 is VDD less 0.3 V
    proc level_volts {text} {
        regexp {^(\d+)v(\d*)$} $text -> whole decimals
        expr {$decimals eq "" ? $whole : "$whole.$decimals"}
    }

    proc lag_figures {folders bench corners} {
        set figures {}
        set used {}
        foreach corner $corners {
            set logs {}
            foreach folder $folders {
                set path [file join $folder $bench $corner run.log]
                if {[file isfile $path]} {
                    lappend logs $path
                    lappend used $folder
                }
            }
            if {[llength $logs] != 1} {
                error "[llength $logs] run.log of $bench at $corner in [join $folders {, }]"
            }
            set path [lindex $logs 0]
            set found {}
            set number 0
            foreach line [split [read_text $path] \n] {
                incr number
                if {![regexp {^vddh_((?:vdd_less_)?\d+v\d*)_a([01])_(vdd|vddh)_(ua|na)\s*=\s*(\S*)\s*$} $line \
                        -> level state supply unit value]} continue
                if {![regexp $liberty::number_pattern $value]} {
                    error "$path:$number: unreadable figure: $line"
                }
                set key [list $level $state $supply]
                if {[dict exists $found $key]} {
                    error "$path:$number: a second figure for VDDH $level, A $state, $supply"
                }
                dict set found $key [expr {$value * ($unit eq "ua" ? 1e-6 : 1e-9)}]
            }
            if {[dict size $found] == 0} {
                error "$path: no figures with VDDH below VDD"
            }
            foreach level [lsort -unique [lmap key [dict keys $found] {lindex $key 0}]] {
                foreach state {0 1} {
                    foreach supply {vdd vddh} {
                        if {![dict exists $found [list $level $state $supply]]} {
                            error "$path: no figure of $supply at VDDH $level with A $state"
                        }
                    }
                }
            }
            dict set figures $corner $found
        }
        set keys [lsort [dict keys [dict get $figures [lindex $corners 0]]]]
        foreach corner $corners {
            if {[lsort [dict keys [dict get $figures $corner]]] ne $keys} {
                error "$bench: the figures with VDDH below VDD differ between [join $corners { and }]"
            }
        }

        # absolute levels from the lowest, then the rule's least
        set absolute {}
        set least {}
        foreach level [lsort -unique [lmap key $keys {lindex $key 0}]] {
            if {[regexp {^vdd_less_(.+)$} $level -> margin]} {
                lappend least $level [level_volts $margin]
            } else {
                lappend absolute [list $level [level_volts $level]]
            }
        }
        if {[llength $least] != 2} {
            error "$bench: [expr {[llength $least] / 2}] levels of VDDH below VDD by a margin, not one"
        }
        set levels [lmap entry [lsort -real -index 1 $absolute] {
            list [lindex $entry 0] "[lindex $entry 1] V"
        }]
        lassign $least level margin
        lappend levels [list $level "VDD - $margin V"]
        set rows {}
        foreach entry $levels {
            lassign $entry level label
            foreach state {0 1} {
                foreach supply {vdd vddh} {
                    set row [list $label [expr {$state ? "VDD" : "0"}] [string toupper $supply]]
                    foreach corner $corners {
                        lappend row [current [dict get $figures $corner [list $level $state $supply]]]
                    }
                    lappend rows $row
                }
            }
        }
        dict create rows $rows margin $margin folders [join [lsort -unique $used] { and }]
    }

    # pins and arcs

    proc pin_name {pin} {
        lindex [dict get $pin value] 0
    }

    proc signal_pins {cell} {
        liberty::groups $cell pin
    }

    proc enables {cell} {
        set names {}
        foreach pin [signal_pins $cell] {
            if {[liberty::attribute $pin isolation_cell_enable_pin false] eq "true"
                || [liberty::attribute $pin level_shifter_enable_pin false] eq "true"} {
                lappend names [pin_name $pin]
            }
            if {[liberty::has $pin three_state]} {
                lappend names {*}[liberty::function_pins [liberty::function [liberty::attribute $pin three_state]]]
            }
        }
        return $names
    }

    proc pin_rows {cell} {
        set enables [enables $cell]
        set rows {}
        foreach pin [signal_pins $cell] {
            set name [pin_name $pin]
            set direction [liberty::attribute $pin direction]
            if {[liberty::has $pin function]} {
                set function "``[liberty::attribute $pin function]``"
                if {[liberty::has $pin three_state]} {
                    append function ", high impedance while ``[liberty::attribute $pin three_state]``"
                }
            } elseif {$direction eq "input"} {
                set function [expr {$name in $enables ? "enable" : "data"}]
            } else {
                error "[dict get $pin where]: $direction $name has no function"
            }
            lappend rows [list $name $direction [liberty::attribute $pin related_power_pin] \
                [liberty::attribute $pin related_ground_pin] $function]
        }
        return $rows
    }

    proc timing_key {timing} {
        list [liberty::attribute $timing related_pin] [liberty::attribute $timing timing_type combinational] \
            [liberty::attribute $timing when ""]
    }

    proc power_key {power} {
        list [liberty::attribute $power related_pin ""] [liberty::attribute $power related_pg_pin] \
            [liberty::attribute $power when ""]
    }

    # the one group of a kind whose key matches, in the other corner's cell
    proc matching {pin type keyproc key} {
        set found {}
        foreach group [liberty::groups $pin $type] {
            if {[$keyproc $group] eq $key} {
                lappend found $group
            }
        }
        if {[llength $found] != 1} {
            error "[dict get $pin where]: [llength $found] $type groups of [pin_name $pin] for [join $key { }]"
        }
        lindex $found 0
    }

    proc table_at {library group kind scale} {
        set found [liberty::groups $group $kind]
        if {[llength $found] != 1} {
            error "[dict get $group where]: [llength $found] $kind tables"
        }
        expr {[liberty::at $library [lindex $found 0] $liberty::transition $liberty::load] * $scale}
    }

    proc condition {when} {
        expr {$when eq "" ? "" : " while ``$when``"}
    }

    # rows of figure, typ and slow for every arc and internal energy
    proc arc_rows {libraries cells} {
        lassign $libraries typ slow
        lassign $cells typ_cell slow_cell
        set rows {}
        foreach pin [signal_pins $typ_cell] {
            set name [pin_name $pin]
            set other [liberty::group $slow_cell pin $name]
            foreach timing [liberty::groups $pin timing] {
                set key [timing_key $timing]
                lassign $key related type when
                set pair [list $timing [matching $other timing timing_key $key]]
                set label "$related to $name"
                if {$type ne "combinational"} {
                    append label " ([string map {_ " "} $type])"
                }
                append label [condition $when]
                foreach {kind text} {cell_rise "delay" cell_fall "delay" rise_transition "transition"
                                     fall_transition "transition"} {
                    set edge [expr {[string match *rise* $kind] ? "rising" : "falling"}]
                    set row [list "$text $label, $edge (ns)"]
                    foreach library $libraries group $pair {
                        set scale [dict get [liberty::units $library] time]
                        lappend row [figure [table_at $library $group $kind $scale]]
                    }
                    lappend rows $row
                }
            }
            foreach power [liberty::groups $pin internal_power] {
                set key [power_key $power]
                lassign $key related supply when
                set pair [list $power [matching $other internal_power power_key $key]]
                set label [expr {$related eq "" ? $name : "$related to $name"}]
                set row [list "energy $label[condition $when] from $supply (fJ)"]
                foreach library $libraries group $pair {
                    set scale [expr {[dict get [liberty::units $library] energy] * 1000}]
                    lappend row [figure [expr {[table_at $library $group rise_power $scale]
                        + [table_at $library $group fall_power $scale]}]]
                }
                lappend rows $row
            }
        }
        return $rows
    }

    proc leakage {library cell} {
        set units [liberty::units $library]
        set figures {}
        foreach group [liberty::groups $cell leakage_power] {
            set supply [liberty::attribute $group related_pg_pin]
            set when [liberty::attribute $group when ""]
            set voltage [liberty::supply_voltage $library $cell $supply]
            if {$voltage == 0} {
                error "[dict get $group where]: leakage from $supply, which is at 0 V"
            }
            set key [list $when $supply]
            if {[dict exists $figures $key]} {
                error "[dict get $group where]: a second leakage_power for $supply[condition $when]"
            }
            set power [expr {[liberty::number $group value] * [dict get $units leakage]}]
            dict set figures $key [expr {$power / $voltage / 1000.0}]
        }
        return $figures
    }

    # the datasheet

    proc write {cell options} {
        variable site_width
        variable buffer_area
        variable thin_pairs
        variable thick_pairs
        set libraries {}
        set cells {}
        set corners {}
        foreach kind {typ slow} {
            set library [liberty::read_library [dict get $options -$kind]]
            set corner [liberty::corner $library]
            if {![string match ${kind}_* $corner]} {
                error "[dict get $options -$kind]: corner $corner given as -$kind"
            }
            lappend libraries $library
            lappend cells [liberty::cell $library $cell]
            lappend corners $corner
        }
        lassign $libraries typ slow
        lassign $cells typ_cell slow_cell
        set prose [prose [dict get $options -cells] $cell]
        set bench [dict get $prose stress]
        set lef [dict get $options -lef]
        lassign [lef_size $lef $cell] width height

        # thick-oxide and supply-order figures, where the run has rows for them
        set spec [dict get $options -spec]
        set config [dict get $options -config]
        set thick 0
        set order 0
        if {$bench ne "none"} {
            set thick [has_rows $spec [lmap pair $thick_pairs {string cat stress_ $pair _ $cell}]]
            set order [has_rows $spec [list order_$cell]]
        }
        if {$bench ne "none"} {
            set limits [config_rows $config]
        }

        # sources and the run behind each
        set sources [list [dict get $options -typ] [dict get $options -slow] $lef]
        if {$bench ne "none"} {
            lappend sources {*}$spec $config
        }
        lappend sources [dict get $options -cells]
        set liberty_names "[file tail [dict get $options -typ]] and [file tail [dict get $options -slow]]"
        set liberty_run "``make lib`` writes with tcl/char.tcl from the netlist that ``signoff extract`` takes from the layout"
        set text [list ".. generated by tcl/datasheet.tcl from [join $sources {, }], do not edit" ""]
        lappend text $cell [string repeat = [string length $cell]] ""
        lappend text [dict get $prose function] "" [dict get $prose supplies] ""

        # pins
        set pins [pin_rows $typ_cell]
        if {$pins ne [pin_rows $slow_cell]} {
            error "$cell: the pins differ between $liberty_names"
        }
        lappend text Pins ---- ""
        if {[llength $pins]} {
            lappend text "The pins are taken from $liberty_names." ""
            lappend text [table {pin direction power ground function} $pins] ""
        } else {
            lappend text "$cell has no signal pins." ""
        }

        # supplies
        set rows {}
        foreach pg [liberty::groups $typ_cell pg_pin] {
            set supply [pin_name $pg]
            set row [list $supply [liberty::attribute $pg pg_type]]
            foreach library $libraries one $cells {
                lappend row "[liberty::supply_voltage $library $one $supply] V"
            }
            lappend rows $row
        }
        if {[llength $rows] == 0} {
            error "$cell: no pg_pin in [dict get $options -typ]"
        }
        if {[lmap pg [liberty::groups $slow_cell pg_pin] {pin_name $pg}] ne [lmap row $rows {lindex $row 0}]} {
            error "$cell: the pg_pins differ between $liberty_names"
        }
        lappend text Supplies -------- "" "The voltages are the voltage_map entries of $liberty_names." ""
        lappend text [table [list supply type {*}$corners] $rows] ""

        # the currents with VDDH below VDD are read last and go here, so that a missing stress
        # figure is reported first
        set lag [expr {$bench ne "none" && "VDDH" in [lmap row $rows {lindex $row 0}]}]
        set lag_at [llength $text]

        # area
        set sites [expr {$width / $site_width}]
        if {abs($sites - round($sites)) > 1e-6} {
            error "$lef: width $width um is no whole number of $site_width um sites"
        }
        set area [expr {$width * $height}]
        foreach library $libraries one $cells {
            set listed [liberty::number $one area]
            if {abs($listed - $area) > 5e-4} {
                error "[dict get $one where]: area $listed um2, but $lef gives $area um2"
            }
        }
        lappend text Area ---- "" "The size is the SIZE of $cell in [file tail $lef]." ""
        lappend text [table {figure value} [list \
            [list width "[expr {round($sites)}] sites ([format %.2f $width] um)"] \
            [list height "[format %.2f $height] um"] \
            [list area "[format %.4f $area] um2"] \
            [list "area relative to sg13g2_buf_1 ($buffer_area um2)" [format %.2f [expr {$area / $buffer_area}]]]]] ""

        # timing and energy
        lappend text "Timing and energy" ----------------- ""
        set rows [arc_rows $libraries $cells]
        if {[llength $rows]} {
            lappend text "The figures are read from $liberty_names, which $liberty_run. They are taken at an\
                input transition of $liberty::transition ns and a load of $liberty::load pF, a point of the\
                characterisation grid. Rising and falling refer to the output, and the energy is the sum\
                of the rise and fall internal energies drawn from each supply." ""
            lappend text [table [list figure {*}$corners] $rows] ""
        } else {
            lappend text "$cell has no timing arcs and no internal energy." ""
        }

        # leakage
        lappend text Leakage ------- ""
        set typ_leakage [leakage $typ $typ_cell]
        set slow_leakage [leakage $slow $slow_cell]
        if {[lsort [dict keys $typ_leakage]] ne [lsort [dict keys $slow_leakage]]} {
            error "$cell: the leakage states differ between $liberty_names"
        }
        if {[dict size $typ_leakage]} {
            lappend text "The leakage currents are the leakage powers of $liberty_names, which $liberty_run,\
                each divided by the voltage of its supply." ""
            set rows {}
            dict for {key current} $typ_leakage {
                lassign $key when supply
                set state [expr {$when eq "" ? "every state" : "``$when``"}]
                lappend rows [list $state $supply [figure $current] [figure [dict get $slow_leakage $key]]]
            }
            set header [list state supply {*}[lmap corner $corners {string cat $corner " (nA)"}]]
            lappend text [table $header $rows] ""
        } else {
            foreach one $cells {
                if {[liberty::number $one cell_leakage_power] != 0} {
                    error "[dict get $one where]: cell_leakage_power without leakage_power groups"
                }
            }
            lappend text "No leakage is given for $cell in $liberty_names, and its cell_leakage_power is 0." ""
        }

        # oxide stress
        lappend text "Oxide stress" ------------ ""
        if {$bench eq "none"} {
            lappend text "$cell contains no devices, so it has no oxide-stress figures." ""
        } else {
            set summary [stress_summary $spec $bench $cell $corners $thin_pairs "stress rows of $cell"]
            lappend text "The stress figures come from ``[dict get $options -run]``, read from\
                [dict get $summary folders] (values.csv, and maxima.txt of the bench $bench at\
                each corner). Each row gives the largest of vgs, vgd and vds, the stress figures that the\
                specification limits, over every thin-oxide device and every case of the bench at the\
                corner's own supply and temperature, with the devices that reach it. The rows at the\
                maximum supply are not included, and a netlist named layout is signoff's own\
                extraction of the layout." ""
            lappend text [table {corner pair value netlist} [dict get $summary rows]] ""
            lappend text "The worst pair over both corners is [dict get $summary worst]." ""

            # the range of supply and temperature that the specification's rows judge
            set judged [at_rows $limits $config $bench $thin_pairs]
            if {$judged eq ""} {
                lappend text "The specification judges these figures only at each corner's own supply and\
                    temperature, so the stress proof covers no other supply or temperature." ""
            } else {
                set at [dict get $judged at]
                set temps [dict get $at temp]
                set supplies [join [lmap {key value} $at {
                    if {$key eq "temp"} continue
                    string cat [string toupper $key] " " $value " V"
                }] " and "]
                set vdd "VDD [dict get $at vdd] V"
                if {[llength $temps] == 1} {
                    set range "at $temps C"
                    set points "at $temps C"
                } else {
                    set range "from [tcl::mathfunc::min {*}$temps] to [tcl::mathfunc::max {*}$temps] C"
                    set points "at [join [lrange $temps 0 end-1] {, }] and [lindex $temps end] C"
                }
                if {![dict exists $prose stress_edges] || [string trim [dict get $prose stress_edges]] eq ""} {
                    error "[dict get $options -cells]: $cell has no stress_edges"
                }
                set edges [dict get $prose stress_edges]
                set names [dict get $judged names]
                set at_summary [at_summary $spec $judged $corners]
                lappend text "The specification also judges vgs, vgd and vds at $supplies, $points with the\
                    models of each corner, against [dict get $judged max] V (rows [join [lrange $names 0 end-1] {, }]\
                    and [lindex $names end]). The largest of the three at each point comes from the same run,\
                    read from [dict get $at_summary folders] (values.csv)." ""
                lappend text [table {corner temperature value netlist limit} [dict get $at_summary rows]] ""
                set failed [dict get $at_summary failed]
                if {[dict size $failed] == 0} {
                    lappend text "The limit is met at every point, so the stress proof holds for VDD up to\
                        [dict get $at vdd] V $range, as judged at each corner's own supply and temperature\
                        and at the points above, for $edges." ""
                } else {
                    set missed [join [lmap {temp values} $failed {
                        string cat "$temp C (" [join $values {, }] ")"
                    }] " and "]
                    set held {}
                    foreach temp $temps {
                        if {![dict exists $failed $temp]} {
                            lappend held "$temp C"
                        }
                    }
                    set sentence "The limit is not met at $missed, so the stress proof does not hold for VDD up\
                        to [dict get $at vdd] V $range."
                    if {[llength $held]} {
                        append sentence " At $vdd it holds at [join $held { and }] only, for $edges."
                    } else {
                        append sentence " At $vdd it holds at none of the judged temperatures."
                    }
                    lappend text $sentence ""
                }
            }
        }
        if {$thick} {
            set summary [stress_summary $spec $bench $cell $corners $thick_pairs "thick-oxide stress rows of $cell"]
            set names [lmap pair $thick_pairs {string cat stress_ $pair _ $cell}]
            set limit [lsort -unique [lmap name $names {config_value $limits $config $name max}]]
            set stretch [lsort -unique [lmap name $names {
                expr {[dict exists $limits $name stretch] ? [dict get $limits $name stretch] : "false"}
            }]]
            if {[llength $limit] != 1 || [llength $stretch] != 1} {
                error "$config: the rows [join $names {, }] differ in max or stretch"
            }
            set limited "The specification limits hv_vgs, hv_vgd and hv_vds of the thick-oxide devices to $limit V"
            if {$stretch} {
                append limited " in stretch rows, which signoff prints but does not gate on"
            }
            lappend text "$limited. The second table gives the largest of the three over every thick-oxide\
                device and every case of the bench at each corner, read in the same way from\
                [dict get $summary folders], with the devices that reach it." ""
            lappend text [table {corner pair value netlist} [dict get $summary rows]] ""
            lappend text "The worst thick-oxide pair over both corners is [dict get $summary worst]." ""
        }

        # supply order
        if {$order} {
            set summary [order_summary $spec $cell $corners]
            lappend text "Supply order" ------------ ""
            lappend text "The bench of the specification's row order_$cell counts the\
                [config_value $limits $config order_$cell about]. The figures come from\
                ``[dict get $options -run]``, read from [dict get $summary folders] (values.csv) at each\
                corner's own supply and temperature, and the specification allows at most\
                [config_value $limits $config order_$cell max]." ""
            lappend text [table {corner "wrong outputs" netlist} [dict get $summary rows]] ""
        }

        # VDDH below VDD, in the supplies section
        if {$lag} {
            set summary [lag_figures $spec leak_$cell $corners]
            set paragraph [list "VDDH must never be more than [dict get $summary margin] V below VDD. The table gives the\
                current that each supply delivers with VDD at each corner's own voltage and VDDH held lower,\
                with A at 0 and at VDD. The figures come from ``[dict get $options -run]``, read from\
                [dict get $summary folders] (run.log of the bench leak_$cell at each corner), and a negative\
                current flows back into its supply." ""]
            lappend paragraph [table [list VDDH A supply {*}$corners] [dict get $summary rows]] ""
            set text [linsert $text $lag_at {*}$paragraph]
        }

        return "[string trimright [join $text \n] \n]\n"
    }

    proc main {arguments} {
        set options [dict create -typ build/lib/ifstack_typ_1p20V_25C.lib \
            -slow build/lib/ifstack_slow_1p08V_125C.lib -lef "" -spec {} -cells doc/datasheets/cells.tcl \
            -config signoff/ifstack.toml -run "signoff run signoff/ifstack.toml"]
        while {[string match -* [lindex $arguments 0]]} {
            if {[llength $arguments] < 2} {
                error "option [lindex $arguments 0] has no value"
            }
            set arguments [lassign $arguments option value]
            if {![dict exists $options $option]} {
                error "unknown option $option"
            }
            if {$option eq "-spec"} {
                dict lappend options -spec $value
            } else {
                dict set options $option $value
            }
        }
        if {[llength $arguments] != 2} {
            error "usage: tclsh tcl/datasheet.tcl ?-typ LIB? ?-slow LIB? ?-lef LEF? ?-spec DIR ...?\
                ?-cells FILE? ?-config TOML? ?-run TEXT? CELL OUT.rst"
        }
        lassign $arguments cell out
        if {[dict get $options -lef] eq ""} {
            dict set options -lef lef/$cell.lef
        }
        if {[llength [dict get $options -spec]] == 0} {
            dict set options -spec build/signoff/ifstack/spec
        }

        # the whole text is built before the file is opened, so a failure leaves the old datasheet
        set text [write $cell $options]
        file mkdir [file dirname $out]
        set handle [open $out.new w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $out.new $out
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
