source [file join [file dirname [info script]] .. .. spec template.tcl]

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# port numbers follow the cell's .subckt line, given as ::ports
proc pin {name layer use x1 y1 x2 y2 {class inout}} {
    set index [lsearch -exact $::ports $name]
    if {$index < 0} {
        error "pin $name is not in the port list $::ports"
    }
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {$index + 1}]
    port use $use
    port class $class
}

proc cell_frame {width} {
    set half [expr {$::template::rail_width / 2.0}]
    set height $::template::site_height
    set tap $::template::ptap_activ_half

    # rails
    foreach y $::template::vss_rail_y {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        pin VSS metal1 ground 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
    set y $::template::vdd_rail_y
    rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    pin VDD metal1 power 0 [expr {$y - $half}] $width [expr {$y + $half}]

    # ptap under each vss rail, contacts on the kit's 0.48 pitch
    foreach y $::template::vss_rail_y {
        rect psd 0 [expr {$y - $tap}] $width [expr {$y + $tap}]
        for {set x 0.16} {$x + 0.16 <= $width} {set x [expr {$x + 0.48}]} {
            rect psc $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}]
        }
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }

    # pSD at the sides as the kit's, written as mask hints
    set over $::template::psd_overhang
    set hints {}
    foreach band $::template::psd_bands {
        lappend hints [expr {-$over}] [lindex $band 0] [expr {$width + $over}] [lindex $band 1]
    }
    property MASKHINTS_PSD {*}$hints

    # boundary and abstract
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass CORE
    property LEFsite $::template::site_name
    property LEFsymmetry $::template::site_symmetry
}

# upper-supply island with its ntap and the Metal2 pin, centred on a Metal2 track
proc island {name x1 x2} {
    lassign $::template::island_band y1 y2
    lassign $::template::upper_pin_band bottom top
    set enclosure $::template::island_ntap_enclosure
    rect nwell $x1 $y1 $x2 $y2

    # ntap at the foot of the island, where its Via1 lands on the pin band
    set pitch $::template::upper_pin_pitch
    set xc [expr {$pitch * round(($x1 + $x2) / 2.0 / $pitch)}]
    set tap_bottom [expr {$y1 + $enclosure + 0.12}]
    set tap_top [expr {$tap_bottom + 0.30}]
    rect nsd [expr {$x1 + $enclosure}] $tap_bottom [expr {$x2 - $enclosure}] $tap_top
    set cy [expr {($tap_bottom + $tap_top) / 2.0}]
    if {$cy - 0.10 < $bottom || $cy + 0.10 > $top} {
        error "island tie via at y = $cy is off the pin band $bottom to $top"
    }
    set tap_centre [expr {($x1 + $x2) / 2.0}]
    foreach dx {-0.20 0.20} {
        set cx [expr {$tap_centre + $dx}]
        rect nsc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
    }
    rect metal1 [expr {$tap_centre - 0.33}] [expr {$cy - 0.13}] [expr {$tap_centre + 0.33}] [expr {$cy + 0.13}]
    rect via1 [expr {$xc - 0.10}] [expr {$cy - 0.10}] [expr {$xc + 0.10}] [expr {$cy + 0.10}]

    set w [expr {$::template::upper_pin_width / 2.0}]
    rect metal2 [expr {$xc - $w}] $bottom [expr {$xc + $w}] $top
    pin $name metal2 power [expr {$xc - $w}] $bottom [expr {$xc + $w}] $top
}

# devices and wiring for drawn cells

proc ordered {a b} {
    if {$a > $b} {
        return [list $b $a]
    }
    return [list $a $b]
}

# a box in chain coordinates: u runs along the chain, v across it
proc chain_box {orient u1 v1 u2 v2} {
    lassign [ordered $u1 $u2] u1 u2
    lassign [ordered $v1 $v2] v1 v2
    if {$orient eq "h"} {
        return [list $u1 $v1 $u2 $v2]
    }
    return [list $v1 $u1 $v2 $u2]
}

proc chain_rect {orient layer u1 v1 u2 v2} {
    rect $layer {*}[chain_box $orient $u1 $v1 $u2 $v2]
}

# contact cuts of one source or drain, spread across the diffusion width
proc cut_positions {low high} {
    set room [expr {$high - $low}]
    set count [expr {max(1, int(($room + 0.18 + 1e-6) / 0.34))}]
    set used [expr {$count * 0.16 + ($count - 1) * 0.18}]
    set first [expr {$low + ($room - $used) / 2.0}]
    set first [expr {round($first * 200) / 200.0}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$first + $i * 0.34}]
    }
    return $result
}

# a row of transistors sharing one diffusion strip
#   type n or p (thin), hvn or hvp (thick), orient h (gates vertical) or v (gates horizontal)
#   u0 where the strip starts, v0 the edge it grows from, direction +1 or -1
#   items {c NET ?LENGTH?} contacted, {s ?LENGTH?} shared without contact, {g NET W L}
# an h chain keeps its cuts inside ::cut_window {low high} when that is set
# a contact between a wide gate and a narrow one keeps 0.07 um of the narrow width
# next to the narrow gate, so that its poly end cap keeps Gat.d from the wide part
proc chain {type orient u0 v0 direction items} {
    switch -- $type {
        n {lassign {ndiff ndc} diffusion cut}
        p {lassign {pdiff pdc} diffusion cut}
        hvn {lassign {hvndiff hvndc} diffusion cut}
        hvp {lassign {hvpdiff hvpdc} diffusion cut}
        default {error "unknown device type $type"}
    }
    set count [llength $items]
    set u $u0
    set across [expr {$direction > 0 ? 1 : -1}]

    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set kind [lindex $item 0]
        set left ""
        set right ""
        if {$i > 0 && [lindex $items $i-1 0] eq "g"} {
            set left [lindex $items $i-1 2]
        }
        if {$i < $count - 1 && [lindex $items $i+1 0] eq "g"} {
            set right [lindex $items $i+1 2]
        }

        switch -- $kind {
            g {
                lassign [lrange $item 2 3] width length
                set v1 $v0
                set v2 [expr {$v0 + $across * $width}]
                chain_rect $orient $diffusion $u $v1 [expr {$u + $length}] $v2
                set p1 [expr {$v0 - $across * 0.18}]
                set p2 [expr {$v2 + $across * 0.18}]
                chain_rect $orient poly $u $p1 [expr {$u + $length}] $p2
                set u [expr {$u + $length}]
            }
            s {
                set length [expr {[llength $item] > 1 ? [lindex $item 1] : 0.25}]
                if {$left eq "" || $right eq "" || $left != $right} {
                    error "shared diffusion $i needs equal gates on both sides"
                }
                chain_rect $orient $diffusion $u $v0 [expr {$u + $length}] [expr {$v0 + $across * $left}]
                set u [expr {$u + $length}]
            }
            c {
                set height 0.30
                foreach width [list $left $right] {
                    if {$width ne "" && $width > $height} {
                        set height $width
                    }
                }
                set notch_left [expr {$left ne "" && $left < $height}]
                set notch_right [expr {$right ne "" && $right < $height}]
                set space_left [expr {$left eq "" ? 0.07 : ($notch_left ? 0.14 : 0.11)}]
                set space_right [expr {$right eq "" ? 0.07 : ($notch_right ? 0.14 : 0.11)}]
                set length [expr {$space_left + 0.16 + $space_right}]
                if {[llength $item] > 2} {
                    set length [expr {max($length, [lindex $item 2])}]
                }
                set end [expr {$u + $length}]
                set main_start [expr {$notch_left ? $u + 0.07 : $u}]
                set main_end [expr {$notch_right ? $end - 0.07 : $end}]
                chain_rect $orient $diffusion $main_start $v0 $main_end [expr {$v0 + $across * $height}]
                if {$notch_left} {
                    chain_rect $orient $diffusion $u $v0 $main_start [expr {$v0 + $across * $left}]
                }
                if {$notch_right} {
                    chain_rect $orient $diffusion $main_end $v0 $end [expr {$v0 + $across * $right}]
                }

                # cuts centred between the gates, across the full width
                set centre [expr {$u + $space_left + 0.08 + ($length - $space_left - $space_right - 0.16) / 2.0}]
                set c1 [expr {$centre - 0.08}]
                set c2 [expr {$centre + 0.08}]
                lassign [ordered $v0 [expr {$v0 + $across * $height}]] low high
                set low [expr {$low + 0.07}]
                set high [expr {$high - 0.07}]
                if {$orient eq "h" && [info exists ::cut_window]} {
                    set low [expr {max($low, [lindex $::cut_window 0])}]
                    set high [expr {min($high, [lindex $::cut_window 1])}]
                }
                set cuts [cut_positions $low $high]
                foreach position $cuts {
                    chain_rect $orient $cut $c1 $position $c2 [expr {$position + 0.16}]
                }
                set m1 [chain_box $orient $c1 [expr {[lindex $cuts 0] - 0.05}] $c2 [expr {[lindex $cuts end] + 0.21}]]
                rect metal1 {*}$m1
                set u $end
            }
            default {
                error "unknown chain item $item"
            }
        }
    }
    return $u
}

# poly contact centred on x y, with its poly pad and metal1
proc poly_contact {x y {metal horizontal}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$metal eq "horizontal"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

# via1 centred on x y, with metal1 and metal2 end caps along the given directions
proc via {x y {metal1 horizontal} {metal2 ""}} {
    if {$metal2 eq ""} {
        set metal2 $metal1
    }
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    foreach layer {metal1 metal2} direction [list $metal1 $metal2] {
        if {$direction eq "horizontal"} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
        } else {
            rect $layer [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
        }
    }
}

# wire of the given width along a path of x y points, each leg horizontal or vertical
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    set points $args
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i $i+3] x1 y1 x2 y2
        lassign [ordered $x1 $x2] xa xb
        lassign [ordered $y1 $y2] ya yb
        rect $layer [expr {$xa - $half}] [expr {$ya - $half}] [expr {$xb + $half}] [expr {$yb + $half}]
    }
}

# a net label on metal1 at a point, for probes and fault patches
proc tag {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}
