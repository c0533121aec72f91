package require Tcl 8.6

namespace eval island {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable nwell_types {nwell nw}
    variable tie_types {
        nsubdiff nsubstratendiff nndiff nnd nsd
        nsubdiffcont nsubstratencontact nsc
        ntapdiff ntap
        ntapdiffcont ntapc
    }
    variable tie_contact_types {nsubdiffcont nsubstratencontact nsc ntapdiffcont ntapc}

    # types that the kit's connect section joins as Metal1: metal1, every contact with a Metal1
    # residue, fill and probes. rmetal1 is a metal resistor and is left out, as obsm1 is.
    variable metal1_types {
        metal1 m1 met1
        via1 m2contact m2cut m2c via v v1
        m1fill iprobe diffprobe
        polycont pc pcontact polycut polyc
        ndiffc ndcontact ndc
        pdiffc pdcontact pdc
        nsubdiffcont nsubstratencontact nsc
        psubdiffcont psubstratepcontact psc
        ntapdiffcont ntapc
        ptapdiffcont ptapc
        ndiodecont ndiodec ndic
        pdiodecont pdiodec pdic
        schottkycont schottkyc sdic
        nemitterc nemitc necontact nec
        varcontact varc
        hvndiffc hvndcontact hvndc
        hvpdiffc hvpdcontact hvpdc
        hvnsubdiffcont hvnsubstratencontact hvnsc
        hvpsubdiffcont hvpsubstratepcontact hvpsc
        hvntapdiffcont hvntapc
        hvptapdiffcont hvptapc
        hvnemitterc hvnemitc hvnecontact hvnec
    }

    # thick-oxide Activ by every name the kit's tech file gives it
    variable thick_n_types {
        hvndiff hvndiffusion hvndif
        hvndiffc hvndcontact hvndc
        hvnmos hvntransistor hvnfet
        hvnmosesd hvntransistoresd hvnfetesd
        hvndiffres hvrnd hvrndiff
    }
    variable thick_p_types {
        hvpdiff hvpdiffusion hvpdif
        hvpdiffc hvpdcontact hvpdc
        hvpmos hvptransistor hvpfet
        hvpmosesd hvptransistoresd hvpfetesd
    }
    variable thick_tie_types {
        hvnsubdiff hvnsubstratendiff hvnndiff hvnnd hvnsd
        hvnsubdiffcont hvnsubstratencontact hvnsc
        hvntapdiff hvntap
        hvntapdiffcont hvntapc
        hvpsubdiff hvpsubstratepdiff hvppdiff hvppd hvpsd
        hvpsubdiffcont hvpsubstratepcontact hvpsc
        hvptapdiff hvptap
        hvptapdiffcont hvptapc
    }
    variable pin_names {VDDH VDDIO}
    variable max_depth 16
}

source [file join $island::root spec template.tcl]

proc island::nm {microns} {
    return [expr {round($microns * 1000.0)}]
}

proc island::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# nwell, tie, Metal1 and thick-oxide Activ rects of a .mag file and its subcells, and the file's
# own labels, in nm of its frame. A thick rect carries its layer in front.
proc island::read_mag {path {depth 0}} {
    variable nwell_types
    variable tie_types
    variable tie_contact_types
    variable metal1_types
    variable thick_n_types
    variable thick_p_types
    variable thick_tie_types
    variable max_depth

    if {$depth > $max_depth} {
        error "$path: subcells nested deeper than $max_depth"
    }
    set lines [split [slurp $path] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: not a Magic layout, the first line is not 'magic'"
    }

    set scale 10.0
    set section header
    set bbox {}
    set nwell {}
    set ties {}
    set tie_contacts {}
    set metal1 {}
    set thick_n {}
    set thick_p {}
    set thick_tie {}
    set labels {}
    set uses {}
    set use {}
    set number 1

    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        set where "$path:$number"
        if {$line eq ""} {
            continue
        }

        if {[regexp {^<<\s*(\S+)\s*>>$} $line -> name]} {
            if {$use ne ""} {
                lappend uses $use
                set use {}
            }
            switch -- $name {
                labels - properties - end {set section $name}
                default {set section paint}
            }
            set layer $name
            continue
        }

        if {[regexp {^use\s} $line] && $section in {paint header use}} {
            if {$use ne ""} {
                lappend uses $use
            }
            if {![regexp {^use\s+(\S+)\s+(\S+)(?:\s+(\S+))?$} $line -> cell instance location]} {
                error "$where: unparsed use line: $line"
            }
            set use [dict create cell $cell location $location transform {}]
            set section use
            continue
        }

        switch -- $section {
            header {
                if {[regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> numerator denominator]} {
                    if {$numerator == 0 || $denominator == 0} {
                        error "$where: bad magscale: $line"
                    }
                    set scale [expr {10.0 * $numerator / $denominator}]
                } elseif {![regexp {^(tech|timestamp)\s+\S+$} $line]} {
                    error "$where: unparsed header line: $line"
                }
            }
            paint {
                set rect [parse_rect $line $where]
                set rect [lmap value $rect {expr {$value * $scale}}]
                if {$layer in $metal1_types} {
                    lappend metal1 $rect
                }
                if {$layer in $tie_contact_types} {
                    lappend tie_contacts $rect
                }
                if {$layer in $nwell_types} {
                    lappend nwell $rect
                } elseif {$layer in $tie_types} {
                    lappend ties $rect
                } elseif {$layer in $thick_n_types} {
                    lappend thick_n [list $layer {*}$rect]
                } elseif {$layer in $thick_p_types} {
                    lappend thick_p [list $layer {*}$rect]
                } elseif {$layer in $thick_tie_types} {
                    lappend thick_tie [list $layer {*}$rect]
                }
            }
            use {
                if {[regexp {^transform((?:\s+-?\d+){6})$} $line -> values]} {
                    dict set use transform [concat $values]
                } elseif {[regexp {^array\s} $line]} {
                    error "$where: arrayed subcell [dict get $use cell] is not read"
                } elseif {![regexp {^(timestamp\s+\S+|box(\s+-?\d+){4})$} $line]} {
                    error "$where: unparsed line in a use: $line"
                }
            }
            labels {
                if {[regexp {^port\s+(\d+)(\s.*)?$} $line -> port]} {
                    if {[llength $labels] == 0} {
                        error "$where: port line with no label before it"
                    }
                    if {[dict get [lindex $labels end] port] ne ""} {
                        error "$where: second port line for one label"
                    }
                    lset labels end [dict replace [lindex $labels end] port $port]
                } else {
                    set label [parse_label $line $where]
                    dict set label rect [lmap value [dict get $label rect] {expr {$value * $scale}}]
                    lappend labels $label
                }
            }
            properties {
                if {[regexp {^string\s+FIXED_BBOX(\s.*)?$} $line -> values]} {
                    if {![regexp {^\s*(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $values -> x1 y1 x2 y2]
                            || $x1 >= $x2 || $y1 >= $y2} {
                        error "$where: garbled FIXED_BBOX: $line"
                    }
                    set bbox [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
                }
            }
        }
    }
    if {$use ne ""} {
        lappend uses $use
    }

    # subcells, whose labels are not ports of this cell
    foreach use $uses {
        set child [subcell_path $path [dict get $use cell] [dict get $use location]]
        set transform [dict get $use transform]
        if {[llength $transform] != 6} {
            error "$path: use of [dict get $use cell] has no transform"
        }
        lassign $transform a b c d e f
        set c [expr {$c * $scale}]
        set f [expr {$f * $scale}]
        set inner [read_mag $child [expr {$depth + 1}]]
        foreach key {nwell ties tie_contacts metal1 thick_n thick_p thick_tie} {
            foreach item [dict get $inner $key] {
                set layer [lrange $item 0 end-4]
                lassign [lrange $item end-3 end] x1 y1 x2 y2
                set u1 [expr {$a * $x1 + $b * $y1 + $c}]
                set v1 [expr {$d * $x1 + $e * $y1 + $f}]
                set u2 [expr {$a * $x2 + $b * $y2 + $c}]
                set v2 [expr {$d * $x2 + $e * $y2 + $f}]
                lappend $key [list {*}$layer [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                    [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
            }
        }
    }

    return [dict create bbox $bbox nwell $nwell ties $ties tie_contacts $tie_contacts metal1 $metal1 \
        thick_n $thick_n thick_p $thick_p thick_tie $thick_tie labels $labels]
}

proc island::parse_rect {line where} {
    if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> x1 y1 x2 y2]} {
        if {[regexp {^rect\s} $line]} {
            error "$where: garbled rect: $line"
        }
        error "$where: unparsed line in a paint section: $line"
    }
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$where: garbled rect, empty or reversed: $line"
    }
    return [list $x1 $y1 $x2 $y2]
}

# rlabel and flabel lines of Magic 8.3
proc island::parse_label {line where} {
    set placement {\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\d+}
    set rlabel {^rlabel\s+(\S+)(?:\s+s)?}
    append rlabel $placement {\s+(\S.*)$}
    set flabel {^flabel\s+(\S+)(?:\s+s)?}
    append flabel $placement {\s+\S+(?:\s+-?\d+){4}\s+(\S.*)$}
    if {![regexp $rlabel $line -> layer x1 y1 x2 y2 text]
            && ![regexp $flabel $line -> layer x1 y1 x2 y2 text]} {
        if {[regexp {^(rlabel|flabel)\s} $line -> kind]} {
            error "$where: garbled $kind: $line"
        }
        error "$where: unparsed line in the labels: $line"
    }
    if {$x1 > $x2 || $y1 > $y2} {
        error "$where: garbled label, reversed corners: $line"
    }
    return [dict create layer $layer rect [list $x1 $y1 $x2 $y2] text $text port {}]
}

proc island::subcell_path {parent cell location} {
    set directory [file dirname $parent]
    if {$location ne ""} {
        if {[regexp {^\$(\w+)(.*)$} $location -> variable rest]} {
            if {![info exists ::env($variable)]} {
                error "$parent: subcell $cell is under \$$variable, which is not set"
            }
            set location $::env($variable)$rest
        }
        set directory [file join $directory $location]
    }
    set path [file join $directory $cell.mag]
    if {![file isfile $path]} {
        error "$parent: subcell $cell not found at $path"
    }
    return $path
}

# positive overlap on one axis and at least touching on the other
proc island::connected {r s} {
    lassign $r ax1 ay1 ax2 ay2
    lassign $s bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($x > 0 && $y >= 0) || ($x >= 0 && $y > 0)}]
}

proc island::overlap {r s} {
    lassign $r ax1 ay1 ax2 ay2
    lassign $s bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc island::gap {r s} {
    lassign $r ax1 ay1 ax2 ay2
    lassign $s bx1 by1 bx2 by2
    set x [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set y [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
    return [expr {hypot($x, $y)}]
}

# root of each rect's component, the lowest index in it. Rects are swept in order of their left
# edge, so only pairs that meet in x are compared.
proc island::component_roots {rects} {
    set count [llength $rects]
    set parent {}
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
        lappend order [list $i [lindex $rects $i 0]]
    }
    set order [lmap item [lsort -real -index 1 $order] {lindex $item 0}]

    for {set m 0} {$m < $count} {incr m} {
        set i [lindex $order $m]
        set rect [lindex $rects $i]
        set reach [lindex $rect 2]
        for {set n [expr {$m + 1}]} {$n < $count} {incr n} {
            set j [lindex $order $n]
            set other [lindex $rects $j]
            if {[lindex $other 0] > $reach} {
                break
            }
            if {[connected $rect $other]} {
                set a [find_root $parent $i]
                set b [find_root $parent $j]
                if {$a != $b} {
                    lset parent [expr {max($a, $b)}] [expr {min($a, $b)}]
                }
            }
        }
    }
    set roots {}
    for {set i 0} {$i < $count} {incr i} {
        lappend roots [find_root $parent $i]
    }
    return $roots
}

proc island::components {rects} {
    set roots [component_roots $rects]

    # components in the order of their first rect in the file
    set groups [dict create]
    foreach root $roots rect $rects {
        dict lappend groups $root $rect
    }
    return [dict values $groups]
}

proc island::find_root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

proc island::extent {rects} {
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc island::holds_vdd_tie {rects ties low high} {
    foreach rect $rects {
        foreach tie $ties {
            set common [overlap $rect $tie]
            if {$common eq ""} {
                continue
            }
            lassign $common -> y1 -> y2
            if {$y1 < $high && $y2 > $low} {
                return 1
            }
        }
    }
    return 0
}

# Metal1 rects joined to the group that covers the rail line at y from the left side to the right
proc island::rail_net {metal1 y left right} {
    set tolerance 1e-6
    set roots [component_roots $metal1]
    set spans [dict create]
    foreach rect $metal1 root $roots {
        lassign $rect x1 y1 x2 y2
        if {$y1 <= $y + $tolerance && $y2 >= $y - $tolerance} {
            dict lappend spans $root [list $x1 $x2]
        }
    }

    dict for {rail pieces} $spans {
        set reach $left
        foreach piece [lsort -real -index 0 $pieces] {
            lassign $piece x1 x2
            if {$x1 > $reach + $tolerance} {
                break
            }
            set reach [expr {max($reach, $x2)}]
        }
        if {$reach >= $right - $tolerance} {
            set net {}
            foreach rect $metal1 root $roots {
                if {$root == $rail} {
                    lappend net $rect
                }
            }
            return $net
        }
    }
    return {}
}

proc island::holds_rail_tie {rects contacts net} {
    foreach contact $contacts {
        set inside 0
        foreach rect $rects {
            if {[overlap $rect $contact] ne ""} {
                set inside 1
                break
            }
        }
        if {!$inside} {
            continue
        }
        foreach piece $net {
            if {[connected $contact $piece]} {
                return 1
            }
        }
    }
    return 0
}

proc island::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc island::box_um {rect} {
    return [join [lmap value $rect {um $value}]]
}

# dict of islands and pins (counts) and violations (one message each)
proc island::check {path} {
    set tolerance 1e-6
    set cell [read_mag $path]
    set bbox [dict get $cell bbox]
    if {$bbox eq ""} {
        error "$path: no FIXED_BBOX property"
    }
    lassign $bbox left bottom right top
    set height [nm $::template::site_height]
    if {abs($bottom) > $tolerance || abs($top - $height) > $tolerance} {
        error "$path: FIXED_BBOX runs from y = [um $bottom] to [um $top], not 0 to [um $height]"
    }

    set vdd [nm $::template::vdd_rail_y]
    set half [nm $::template::ntap_activ_half]
    set tie_low [expr {$vdd - $half}]
    set tie_high [expr {$vdd + $half}]
    lassign [lmap value $::template::island_band {nm $value}] band_low band_high
    set margin [nm $::template::island_side_margin]
    set space [nm $::template::nwell_space_b1]

    # VDD NWell holds a tie under the rail or a tie contact joined to the rail through Metal1
    set net [rail_net [dict get $cell metal1] $vdd $left $right]
    set contacts [dict get $cell tie_contacts]
    set supplied {}
    set islands {}
    foreach component [components [dict get $cell nwell]] {
        if {[holds_vdd_tie $component [dict get $cell ties] $tie_low $tie_high]
                || [holds_rail_tie $component $contacts $net]} {
            lappend supplied $component
        } else {
            lappend islands $component
        }
    }

    set violations {}
    set index 0
    foreach island $islands {
        incr index
        lassign [extent $island] x1 y1 x2 y2
        set name "island $index ([box_um [list $x1 $y1 $x2 $y2]])"
        if {$y1 < $band_low - $tolerance} {
            lappend violations "$name bottom [um $y1] below the island band [um $band_low]"
        }
        if {$y2 > $band_high + $tolerance} {
            lappend violations "$name top [um $y2] above the island band [um $band_high]"
        }
        if {$x1 - $left < $margin - $tolerance} {
            lappend violations "$name [um [expr {$x1 - $left}]] from the left side, under [um $margin]"
        }
        if {$right - $x2 < $margin - $tolerance} {
            lappend violations "$name [um [expr {$right - $x2}]] from the right side, under [um $margin]"
        }
        set nearest Inf
        foreach component $supplied {
            foreach r $island {
                foreach s $component {
                    set nearest [expr {min($nearest, [gap $r $s])}]
                }
            }
        }
        if {$nearest < $space - $tolerance} {
            lappend violations "$name [um $nearest] from the VDD NWell, under [um $space]"
        }
    }

    set pins [upper_pins [dict get $cell labels]]
    if {[llength $islands] > 0 && [llength $pins] == 0} {
        lappend violations "no VDDH or VDDIO pin for the upper-supply island"
    }
    lappend violations {*}[check_pins $pins]
    lappend violations {*}[check_thick $cell $left $right]
    return [dict create islands [llength $islands] pins [llength $pins] violations $violations]
}

proc island::upper_pins {labels} {
    variable pin_names
    set pins {}
    foreach label $labels {
        if {[dict get $label port] ne "" && [dict get $label text] in $pin_names} {
            lappend pins $label
        }
    }
    return $pins
}

# one message for each broken rule of each pin piece, pieces in file order
proc island::check_pins {pins} {
    set tolerance 1e-6
    set width [nm $::template::upper_pin_width]
    set pitch [nm $::template::upper_pin_pitch]
    set clearance [nm $::template::upper_pin_rail_clearance]
    set rails [lmap value [concat $::template::vss_rail_y $::template::vdd_rail_y] {nm $value}]
    lassign [lmap value $::template::upper_pin_band {nm $value}] band_low band_high

    set violations {}
    set index 0
    foreach pin $pins {
        incr index
        set rect [dict get $pin rect]
        lassign $rect x1 y1 x2 y2
        set name "[dict get $pin text] pin $index ([box_um $rect])"

        set layer [dict get $pin layer]
        if {$layer ne "metal2"} {
            lappend violations "$name on $layer, not metal2"
        }

        set across [expr {$x2 - $x1}]
        set along [expr {$y2 - $y1}]
        if {$along <= $across + $tolerance} {
            lappend violations "$name [um $across] wide and [um $along] tall, not vertical"
        }
        if {abs($across - $width) > $tolerance} {
            lappend violations "$name [um $across] wide, not [um $width]"
        }

        set centre [expr {($x1 + $x2) / 2.0}]
        set track [expr {$pitch * round($centre / $pitch)}]
        if {abs($centre - $track) > $tolerance} {
            lappend violations "$name centred at x = [um $centre], off the Metal2 track at [um $track]"
        }

        if {$y1 > $band_low + $tolerance || $y2 < $band_high - $tolerance} {
            lappend violations "$name does not span the pin band y = [um $band_low] to [um $band_high]"
        }

        foreach rail $rails {
            if {$y1 <= $rail + $tolerance && $y2 >= $rail - $tolerance} {
                lappend violations "$name crosses the rail line y = [um $rail]"
                continue
            }
            set distance [expr {max($y1 - $rail, $rail - $y2)}]
            if {$distance < $clearance - $tolerance} {
                lappend violations "$name [um $distance] from the rail line y = [um $rail], under [um $clearance]"
            }
        }
    }
    return $violations
}

# one message for each broken rule of each thick-oxide Activ rect: N+ and P+ device Activ,
# then ties, each in file order
proc island::check_thick {cell left right} {
    set tolerance 1e-6
    set side [nm $::template::hv_activ_side]
    set n_side [nm $::template::hv_nactiv_side]
    lassign [lmap value $::template::hv_nactiv_y {nm $value}] window_low window_high
    set enclosure [nm $::template::nwell_enclosure_c1]
    set nwell [dict get $cell nwell]

    set violations {}
    foreach kind {thick_n thick_p thick_tie} {
        foreach item [dict get $cell $kind] {
            set rect [lrange $item 1 4]
            lassign $rect x1 y1 x2 y2
            set name "[lindex $item 0] ([box_um $rect])"
            set from_left [expr {$x1 - $left}]
            set from_right [expr {$right - $x2}]

            if {$from_left < $side - $tolerance} {
                lappend violations "$name [um $from_left] from the left side, under [um $side]"
            }
            if {$from_right < $side - $tolerance} {
                lappend violations "$name [um $from_right] from the right side, under [um $side]"
            }

            # N+ beside the kit neighbour's NWell (NW.d1)
            if {$kind eq "thick_n" && $y1 < $window_high - $tolerance && $y2 > $window_low + $tolerance} {
                set window "between y = [um $window_low] and [um $window_high]"
                if {$from_left < $n_side - $tolerance} {
                    lappend violations "$name [um $from_left] from the left side, under [um $n_side] $window"
                }
                if {$from_right < $n_side - $tolerance} {
                    lappend violations "$name [um $from_right] from the right side, under [um $n_side] $window"
                }
            }

            # P+ in its NWell (NW.c1)
            if {$kind eq "thick_p"} {
                lassign [enclosure $rect $nwell $enclosure] inside reach
                if {!$inside} {
                    lappend violations "$name not inside NWell"
                } elseif {$reach < $enclosure - $tolerance} {
                    lappend violations "$name enclosed [um $reach] by NWell, under [um $enclosure]"
                }
            }
        }
    }
    return $violations
}

# parts of each piece outside the cutter
proc island::subtract {pieces cutter} {
    set tolerance 1e-6
    lassign $cutter cx1 cy1 cx2 cy2
    set result {}
    foreach piece $pieces {
        if {[overlap $piece $cutter] eq ""} {
            lappend result $piece
            continue
        }
        lassign $piece px1 py1 px2 py2
        set parts [list \
            [list $px1 $py1 [expr {min($px2, $cx1)}] $py2] \
            [list [expr {max($px1, $cx2)}] $py1 $px2 $py2] \
            [list [expr {max($px1, $cx1)}] $py1 [expr {min($px2, $cx2)}] [expr {min($py2, $cy1)}]] \
            [list [expr {max($px1, $cx1)}] [expr {max($py1, $cy2)}] [expr {min($px2, $cx2)}] $py2]]
        foreach part $parts {
            lassign $part x1 y1 x2 y2
            if {$x2 - $x1 > $tolerance && $y2 - $y1 > $tolerance} {
                lappend result $part
            }
        }
    }
    return $result
}

# whether the NWell union covers the rect, and how far it reaches past the rect on every side,
# measured square, up to the limit
proc island::enclosure {rect nwell limit} {
    lassign $rect x1 y1 x2 y2
    set pieces [list [list [expr {$x1 - $limit}] [expr {$y1 - $limit}] [expr {$x2 + $limit}] [expr {$y2 + $limit}]]]
    foreach well $nwell {
        set pieces [subtract $pieces $well]
    }
    set reach $limit
    foreach piece $pieces {
        if {[overlap $piece $rect] ne ""} {
            return [list 0 0.0]
        }
        lassign $piece ax1 ay1 ax2 ay2
        set dx [expr {max(0.0, max($ax1, $x1) - min($ax2, $x2))}]
        set dy [expr {max(0.0, max($ay1, $y1) - min($ay2, $y2))}]
        set reach [expr {min($reach, max($dx, $dy))}]
    }
    return [list 1 $reach]
}

proc island::main {paths} {
    if {[llength $paths] == 0} {
        puts stderr "usage: tclsh tcl/island.tcl mag/CELL.mag ..."
        return 2
    }
    set status 0
    foreach path $paths {
        set cell [file rootname [file tail $path]]
        if {[catch {check $path} result]} {
            puts "$cell error: $result"
            set status 1
            continue
        }
        set count [dict get $result islands]
        set violations [dict get $result violations]
        if {[llength $violations] > 0} {
            puts "$cell fail: [join $violations {; }]"
            set status 1
        } else {
            set pins [dict get $result pins]
            puts "$cell ok: $count island[expr {$count == 1 ? {} : {s}}],\
                $pins upper-supply pin piece[expr {$pins == 1 ? {} : {s}}]"
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [island::main $::argv]
}
