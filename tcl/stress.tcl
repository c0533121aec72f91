#!/usr/bin/env tclsh
# usage: tclsh tcl/stress.tcl ?-cell NAME? ?-cases LIST?

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval stress {
    variable cdl
    variable kinds {
        LS_STK_1   {edge ramp wake start}
        LS_UP_HV_1 {edge ramp order}
    }
    variable thick {sg13_hv_nmos sg13_hv_pmos}
    variable settings {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD}

    proc select {cell} {
        variable cdl
        variable kinds
        if {![dict exists $kinds $cell]} {
            error "no stress cases for cell $cell ([join [dict keys $kinds] {, }])"
        }
        study::use_cell $cell
        set cdl [file join $study::root cdl $cell.cdl]
    }
    select LS_STK_1

    proc stress_cases {} {
        variable kinds
        set names {}
        dict for {name spec} $study::cases {
            if {[dict get $spec kind] in [dict get $kinds $study::cell]} {
                lappend names $name
            }
        }
        return $names
    }

    # the upper supply's variable follows the cell (SIGNOFF_VDDH or SIGNOFF_VDDIO)
    proc environment {} {
        variable settings
        set upper SIGNOFF_$study::upper
        set values {}
        foreach name [concat $settings $upper] {
            if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
                error "$name is not set"
            }
            dict set values $name [string trim $::env($name)]
        }
        foreach name [list SIGNOFF_VDD $upper] {
            set value [dict get $values $name]
            if {![string is double -strict $value] || $value <= 0} {
                error "$name is '$value', not a supply voltage"
            }
        }
        return $values
    }

    # device finding

    proc same_pair {one two} {
        expr {[lsort $one] eq [lsort $two]}
    }

    # parallel fingers fold into one device, named after the schematic device they match
    proc find_devices {path schematic} {
        lassign [study::read_subckt $path] body instances

        set groups {}
        foreach instance $instances {
            set nets [lmap node [dict get $instance nodes] {string toupper [study::base_net $node]}]
            lassign $nets drain gate source bulk
            set model [string tolower [dict get $instance model]]
            set length [dict get $instance length]
            set index 0
            set home -1
            foreach group $groups {
                lassign [dict get $group nets] gdrain ggate gsource gbulk
                if {$model eq [dict get $group model] && $gate eq $ggate && $bulk eq $gbulk
                    && [same_pair [list $drain $source] [list $gdrain $gsource]]
                    && [study::within $length [dict get $group length]]} {
                    set home $index
                    break
                }
                incr index
            }
            if {$home < 0} {
                lappend groups [dict create name [dict get $instance source] model $model \
                    nets $nets length $length fingers {}]
                set home end
            }
            set group [lindex $groups $home]
            dict lappend group fingers $instance
            lset groups $home $group
        }

        # schematic name and terminal order where model, nets and length agree. A device that
        # matches none keeps its extracted name and is still followed, because a wiring fault
        # in the layout must show up as stress and not as an error.
        set taken {}
        set index 0
        foreach group $groups {
            lassign [dict get $group nets] drain gate source bulk
            dict set group place [expr {[llength $schematic] + $index}]
            set place 0
            foreach candidate $schematic {
                incr place
                set name [dict get $candidate name]
                lassign [string toupper [dict get $candidate nets]] cdrain cgate csource cbulk
                set clength [lindex [study::size [dict get $candidate params]] 1]
                if {$name in $taken || [string tolower [dict get $candidate model]] ne [dict get $group model]
                    || $gate ne $cgate || $bulk ne $cbulk
                    || ![same_pair [list $drain $source] [list $cdrain $csource]]
                    || ![study::within [dict get $group length] $clength]} continue
                lappend taken $name
                dict set group name $name
                dict set group nets [list $cdrain $cgate $csource $cbulk]
                dict set group place $place
                break
            }
            lset groups $index $group
            incr index
        }

        # schematic order, then the unmatched ones, each finger turned to its device's drain
        set devices {}
        foreach entry [lsort -integer -index 0 [lmap group $groups {list [dict get $group place] $group}]] {
            set group [lindex $entry 1]
            set drain [lindex [dict get $group nets] 0]
            set fingers {}
            foreach instance [dict get $group fingers] {
                set nodes [dict get $instance nodes]
                if {[string toupper [study::base_net [lindex $nodes 0]]] ne $drain} {
                    set nodes [list [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0] [lindex $nodes 3]]
                }
                lappend fingers [dict create source [dict get $instance source] nodes $nodes \
                    width [dict get $instance width]]
            }
            lappend devices [dict create name [dict get $group name] model [dict get $group model] \
                nets [dict get $group nets] length [dict get $group length] fingers $fingers]
        }
        return $devices
    }

    proc thick {device} {
        variable thick
        expr {[dict get $device model] in $thick}
    }

    # one measured element a finger, and the device each finger belongs to
    proc measured {devices} {
        set elements {}
        set owners {}
        foreach device $devices {
            set name [dict get $device name]
            set fingers [dict get $device fingers]
            set index 0
            foreach finger $fingers {
                incr index
                set element $name
                if {[llength $fingers] > 1} {
                    set element ${name}_F$index
                    dict set owners [string tolower $element] [string tolower $name]
                }
                lappend elements [dict create name $element nodes [dict get $finger nodes]]
            }
        }
        return [list $elements $owners]
    }

    # results

    # largest value of each pair over the runs, with the case that gave it
    proc merge {maxima values case} {
        dict for {name value} $values {
            if {![dict exists $maxima $name] || $value > [lindex [dict get $maxima $name] 0]} {
                dict set maxima $name [list $value $case]
            }
        }
        return $maxima
    }

    # device and pair of a measure, thick-oxide pairs under hv_
    proc label {name devices} {
        regexp {^(.+)_(vgs|vgd|vds|vgb)$} $name -> device pair
        foreach candidate $devices {
            if {[string equal -nocase [dict get $candidate name] $device]} {
                if {[thick $candidate]} {
                    set pair hv_$pair
                }
                return [list [dict get $candidate name] $pair]
            }
        }
        error "measure $name belongs to no device"
    }

    proc write_values {path values devices} {
        set handle [open $path w]
        foreach {name value} [lsort -stride 2 -index 1 -real -decreasing $values] {
            puts $handle [format "%-12s %-6s %.4f" {*}[label $name $devices] $value]
        }
        close $handle
    }

    # largest of each pair over thin and over thick devices, with device and case
    proc figures {maxima devices} {
        set result {}
        dict for {name entry} $maxima {
            lassign [label $name $devices] device figure
            if {$figure eq "hv_vgb"} continue
            lassign $entry value case
            if {![dict exists $result $figure] || $value > [lindex [dict get $result $figure] 0]} {
                dict set result $figure [list $value $device $case]
            }
        }
        return $result
    }

    proc write_devices {path devices} {
        set handle [open $path w]
        foreach device $devices {
            set fingers [lmap finger [dict get $device fingers] {dict get $finger source}]
            puts $handle [format "%-12s %-13s %s  %s" [dict get $device name] [dict get $device model] \
                [dict get $device nets] [join $fingers { }]]
        }
        close $handle
    }

    proc main {argv} {
        set options [dict create -cell LS_STK_1]
        if {[llength $argv] % 2} {
            error "usage: stress.tcl ?-cell NAME? ?-cases LIST?"
        }
        foreach {key value} $argv {
            if {$key ni {-cell -cases}} {
                error "unknown option $key"
            }
            dict set options $key $value
        }
        select [dict get $options -cell]
        if {![dict exists $options -cases]} {
            dict set options -cases [stress_cases]
        }
        set run_cases [dict get $options -cases]
        if {![llength $run_cases]} {
            error "no cases"
        }
        foreach case $run_cases {
            if {$case ni [stress_cases]} {
                error "$case is not a stress case ([join [stress_cases] {, }])"
            }
        }

        set settings [environment]
        set netlist [file normalize [dict get $settings SIGNOFF_NETLIST]]
        set header [file normalize [dict get $settings SIGNOFF_HEADER]]
        set out [file normalize [dict get $settings SIGNOFF_DIR]]
        if {![file isfile $header]} {
            error "$header: no such header"
        }

        variable cdl
        set schematic [study::read_cdl $cdl]
        set devices [find_devices $netlist $schematic]
        set latch {}
        foreach thesis $study::latch_devices {
            dict set latch $thesis [study::latch_node $schematic $thesis]
        }
        set rail [string tolower $study::upper]
        set conditions [dict create vdd [dict get $settings SIGNOFF_VDD] \
            $rail [dict get $settings SIGNOFF_$study::upper] \
            header [list ".include $header"] latch $latch checks 0 \
            label [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "signoff"}]]
        lassign [measured $devices] elements owners

        file mkdir $out
        write_devices [file join $out devices.txt] $devices
        set plan {}
        foreach case $run_cases {
            set folder [file join $out $case]
            lassign [study::deck $elements $case $conditions ".include $netlist"] text names zero
            study::prepare $folder $text
            dict set plan $folder [list $case $names $zero]
        }

        set study::jobs 2
        set status [study::run_all [dict keys $plan]]

        set errors 0
        set maxima {}
        dict for {folder entry} $plan {
            lassign $entry case names zero
            if {[dict get $status $folder] ne "ok"} {
                puts stderr "$folder: [dict get $status $folder]"
                incr errors
                continue
            }
            if {[catch {study::parse_log [file join $folder run.log] $names} values]} {
                puts stderr $values
                incr errors
                continue
            }
            foreach name $zero {
                dict set values $name 0.0
            }
            set values [study::fold $values $owners]
            write_values [file join $folder values.txt] $values $devices
            set maxima [merge $maxima $values $case]
        }
        if {$errors} {
            error "$errors of [dict size $plan] runs failed"
        }

        set handle [open [file join $out maxima.txt] w]
        foreach {name entry} [lsort -stride 2 -index {1 0} -real -decreasing $maxima] {
            puts $handle [format "%-12s %-6s %.4f %s" {*}[label $name $devices] {*}$entry]
        }
        close $handle

        set result [figures $maxima $devices]
        foreach figure {vgs vgd vds vgb} {
            if {![dict exists $result $figure]} {
                error "no thin-oxide device has a $figure value"
            }
        }
        set thick_devices 0
        foreach device $schematic {
            if {[thick $device]} {
                incr thick_devices
            }
        }
        if {$thick_devices} {
            foreach figure {hv_vgs hv_vgd hv_vds} {
                if {![dict exists $result $figure]} {
                    error "no thick-oxide device has a [string range $figure 3 end] value"
                }
            }
        }
        set thin 0
        foreach device $devices {
            if {![thick $device]} {
                incr thin
            }
        }
        foreach figure {vgs vgd vds vgb hv_vgs hv_vgd hv_vds} {
            if {[dict exists $result $figure]} {
                lassign [dict get $result $figure] value device case
                puts [format "worst %s %s %.4f V in %s" $figure $device $value $case]
            }
        }
        puts "devices = $thin"
        foreach figure {vgs vgd vds vgb hv_vgs hv_vgd hv_vds} {
            if {[dict exists $result $figure]} {
                puts [format "%s = %.6f" $figure [lindex [dict get $result $figure] 0]]
            }
        }
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
    exit $message
}
