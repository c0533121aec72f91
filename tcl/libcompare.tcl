#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval libcompare {
    # the tables of each kind of arc, and the attributes that tell two arcs of one pin apart
    variable arcs {
        timing {
            tables {cell_rise cell_fall rise_transition fall_transition}
            keys {related_pin timing_sense timing_type when}
        }
        internal_power {
            tables {rise_power fall_power}
            keys {related_pin related_pg_pin when}
        }
    }

    variable share 0.01

    # floors of the timing tables in ns and of the energy tables in pJ
    variable floors {timing 0.001 internal_power 0.0001}

    proc compare {before_path after_path} {
        variable floors
        variable result [dict create tables 0 values 0 out 0 unmatched 0 lines {}]
        variable paths [list $before_path $after_path]

        set before [liberty::read_library $before_path]
        set after [liberty::read_library $after_path]

        # units
        set units [liberty::units $before]
        set other [liberty::units $after]
        dict for {key value} $units {
            if {abs($value - [dict get $other $key]) > 1e-9 * abs($value)} {
                error "$after_path: $key unit is not that of $before_path"
            }
        }

        # energy tables are in capacitive_load_unit times voltage_unit squared, pJ for 1pf and 1V
        set scales [dict create timing [dict get $units time] internal_power [dict get $units energy]]
        set limits {}
        dict for {type floor} $floors {
            dict set limits $type [expr {$floor / [dict get $scales $type]}]
        }

        set corner [liberty::attribute $before default_operating_conditions ""]
        set other [liberty::attribute $after default_operating_conditions ""]
        if {$corner ne $other} {
            problem "$after_path: operating conditions '$other', not '$corner' as in $before_path"
        }

        set cells_before [keyed $before cell]
        set cells_after [keyed $after cell]
        foreach key [match "" $cells_before $cells_after] {
            compare_cell $before $after [dict get $cells_before $key] [dict get $cells_after $key] $limits
        }

        if {[dict get $result tables] == 0 && [dict get $result unmatched] == 0} {
            problem "$before_path: no timing or internal_power table to compare"
        }
        return $result
    }

    # findings

    proc problem {text} {
        variable result
        dict incr result unmatched
        dict lappend result lines $text
    }

    proc check {where before after share floor} {
        variable result
        dict incr result values
        set allowed [expr {max($share * abs($before), $floor)}]
        set off [expr {$after - $before}]
        if {abs($off) <= $allowed} return

        set text "$where: $before before, $after after, off by [format %+.4g $off]"
        if {$before != 0} {
            append text " ([format %+.3g [expr {100.0 * $off / abs($before)}]] %)"
        }
        dict incr result out
        dict lappend result lines "$text, allowed [format %.4g $allowed]"
    }

    # pairing

    # groups of the given types by their label, or by the attributes given
    proc keyed {parent types {attributes {}}} {
        set found {}
        foreach group [dict get $parent body] {
            if {[dict get $group kind] ne "group" || [dict get $group name] ni $types} continue
            if {[llength $attributes]} {
                set pairs {}
                foreach name $attributes {
                    set value [liberty::attribute $group $name ""]
                    if {$value ne ""} {
                        lappend pairs "$name $value"
                    }
                }
                set key "[dict get $group name] ([join $pairs {, }])"
            } else {
                set key [liberty::label $group]
            }
            if {[dict exists $found $key]} {
                error "[dict get $group where]: $key appears twice in [liberty::label $parent]"
            }
            dict set found $key $group
        }
        return $found
    }

    # keys found on both sides; a key on one side only is a problem
    proc match {context before after} {
        variable paths
        lassign $paths before_path after_path
        set common {}
        dict for {key group} $before {
            if {[dict exists $after $key]} {
                lappend common $key
            } else {
                problem "[dict get $group where]: $context$key is missing from $after_path"
            }
        }
        dict for {key group} $after {
            if {![dict exists $before $key]} {
                problem "[dict get $group where]: $context$key is missing from $before_path"
            }
        }
        return $common
    }

    # comparison

    proc compare_cell {before after cell_before cell_after limits} {
        variable arcs
        variable share
        set context "[liberty::label $cell_before] "
        unknown $context $cell_before $cell_after {pg_pin leakage_power pin}

        scalar $context $cell_before $cell_after area 0
        scalar $context $cell_before $cell_after cell_leakage_power $share

        set leakage_before [keyed $cell_before leakage_power {related_pg_pin when}]
        set leakage_after [keyed $cell_after leakage_power {related_pg_pin when}]
        foreach key [match $context $leakage_before $leakage_after] {
            scalar "$context$key " [dict get $leakage_before $key] [dict get $leakage_after $key] value $share
        }

        set pins_before [keyed $cell_before pin]
        set pins_after [keyed $cell_after pin]
        foreach pin [match $context $pins_before $pins_after] {
            set pin_before [dict get $pins_before $pin]
            set pin_after [dict get $pins_after $pin]
            unknown "$context$pin " $pin_before $pin_after [dict keys $arcs]
            foreach name {capacitance rise_capacitance fall_capacitance} {
                scalar "$context$pin " $pin_before $pin_after $name $share
            }

            dict for {type spec} $arcs {
                set found_before [keyed $pin_before $type [dict get $spec keys]]
                set found_after [keyed $pin_after $type [dict get $spec keys]]
                foreach key [match "$context$pin " $found_before $found_after] {
                    compare_arc "$context$pin $key " $before $after [dict get $found_before $key] \
                        [dict get $found_after $key] [dict get $spec tables] [dict get $limits $type]
                }
            }
        }
    }

    proc compare_arc {context before after arc_before arc_after kinds floor} {
        unknown $context $arc_before $arc_after $kinds
        set names_before [tables $arc_before $kinds $context]
        set names_after [tables $arc_after $kinds $context]
        foreach kind [match $context $names_before $names_after] {
            compare_table "$context$kind " $before $after [dict get $names_before $kind] \
                [dict get $names_after $kind] $floor
        }
    }

    # a group this check does not know would pass unread, so it fails
    proc unknown {context before after known} {
        set found {}
        foreach group [concat [dict get $before body] [dict get $after body]] {
            if {[dict get $group kind] eq "group" && [dict get $group name] ni $known} {
                dict set found [liberty::label $group] [dict get $group where]
            }
        }
        dict for {label where} $found {
            problem "$where: $context$label is not compared"
        }
    }

    proc tables {arc kinds context} {
        set found {}
        foreach group [dict get $arc body] {
            if {[dict get $group kind] ne "group" || [dict get $group name] ni $kinds} continue
            if {[dict exists $found [dict get $group name]]} {
                error "[dict get $group where]: [dict get $group name] appears twice in [string trim $context]"
            }
            dict set found [dict get $group name] $group
        }
        return $found
    }

    proc compare_table {context before after group_before group_after floor} {
        variable result
        variable share
        variable paths
        lassign $paths before_path after_path
        set table_before [liberty::table $before $group_before]
        set table_after [liberty::table $after $group_after]
        set where [dict get $group_after where]

        # axes
        set variables_before [dict get $table_before variables]
        set variables_after [dict get $table_after variables]
        if {$variables_before ne $variables_after} {
            problem "$where: ${context}variables ($variables_before) in $before_path,\
                ($variables_after) in $after_path"
            return
        }
        set number 0
        set differ 0
        foreach axis_before [dict get $table_before indices] axis_after [dict get $table_after indices] {
            incr number
            if {![same $axis_before $axis_after]} {
                problem "$where: ${context}index_$number ([join $axis_before {, }]) in $before_path,\
                    ([join $axis_after {, }]) in $after_path"
                set differ 1
            }
        }
        if {$differ} return

        dict incr result tables
        set indices [dict get $table_after indices]
        set lines [dict get [lindex [liberty::complex $group_after values] 0] lines]
        set file [dict get $after file]
        set row 0
        foreach values_before [dict get $table_before values] values_after [dict get $table_after values] \
                line $lines {
            set column 0
            foreach value_before $values_before value_after $values_after {
                switch [llength $indices] {
                    0 {set point {}}
                    1 {set point [lindex $indices 0 $column]}
                    2 {set point "[lindex $indices 0 $row], [lindex $indices 1 $column]"}
                }
                check "$file:$line: ${context}at ($point)" $value_before $value_after $share $floor
                incr column
            }
            incr row
        }
    }

    # grid points equal as liberty::position takes them
    proc same {axis_before axis_after} {
        if {[llength $axis_before] != [llength $axis_after]} {
            return 0
        }
        foreach point $axis_before value $axis_after {
            if {abs($point - $value) > 1e-6 * max(abs($point), abs($value), 1e-12)} {
                return 0
            }
        }
        return 1
    }

    proc scalar {context before after name share} {
        variable paths
        lassign $paths before_path after_path
        set has_before [liberty::has $before $name]
        set has_after [liberty::has $after $name]
        if {!$has_before && !$has_after} return
        if {!$has_after} {
            problem "[dict get $after where]: $context$name is missing from $after_path"
            return
        }
        if {!$has_before} {
            problem "[dict get $after where]: $context$name is missing from $before_path"
            return
        }
        set where [dict get $after where]
        foreach statement [dict get $after body] {
            if {[dict get $statement kind] eq "attribute" && [dict get $statement name] eq $name} {
                set where [dict get $statement where]
            }
        }
        check "$where: $context$name" [liberty::number $before $name] [liberty::number $after $name] $share 0
    }

    proc main {arguments} {
        if {[llength $arguments] != 2} {
            error "usage: tclsh tcl/libcompare.tcl BEFORE.lib AFTER.lib"
        }
        set result [compare {*}$arguments]
        foreach line [dict get $result lines] {
            puts $line
        }
        set summary "libcompare: [dict get $result tables] tables, [dict get $result values] values,\
            [dict get $result out] out of tolerance"
        if {[dict get $result unmatched]} {
            append summary ", [dict get $result unmatched] not matched"
        }
        puts $summary
        expr {[dict get $result out] > 0 || [dict get $result unmatched] > 0}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {libcompare::main $argv} code]} {
        puts stderr "libcompare: $code"
        exit 1
    }
    exit $code
}
