package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stress.tcl]
set cases [file join $root tests cases stress]
set runs [file join $root build tests stress]
set limit $::template::stress_limit

proc case {name} {
    global cases
    return [file join $cases $name]
}

# runs the bench in its own folder and returns its exit status, figures, worst devices and errors
proc bench {name settings {bench_cases edge_50p_20f} {options {}}} {
    global root runs
    set folder [file join $runs $name]
    file delete -force $folder $folder.err
    file mkdir $runs

    set command [list env]
    foreach variable [concat $stress::settings SIGNOFF_VDDH SIGNOFF_VDDIO] {
        lappend command -u $variable
    }
    set settings [dict merge [dict create SIGNOFF_NETLIST [case vgs_first.spice] \
        SIGNOFF_HEADER [case header_tt.spice] SIGNOFF_VDD 1.2 SIGNOFF_VDDH 2.4] $settings]
    dict set settings SIGNOFF_DIR $folder
    dict for {variable value} $settings {
        if {$value ne "-"} {
            lappend command $variable=$value
        }
    }
    lappend command [info nameofexecutable] [file join $root tcl stress.tcl] {*}$options -cases $bench_cases
    set status [catch {exec {*}$command 2> $folder.err} output]

    set handle [open $folder.err r]
    set errors [string trim [read $handle]]
    close $handle
    set figures {}
    set worst {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        } elseif {[regexp {^worst (\w+) (\S+) } $line -> figure device]} {
            dict set worst $figure $device
        }
    }
    return [dict create status $status figures $figures worst $worst errors $errors folder $folder]
}

# the thick-oxide shifter, with dividers from VDDIO at 4.0 V so that a pair can pass 3.63 V
proc hv_bench {name settings {bench_cases edge_50p_20f}} {
    set settings [dict merge [dict create SIGNOFF_NETLIST [case hv_vgs_first.spice] SIGNOFF_VDDIO 4.0] $settings]
    bench $name $settings $bench_cases {-cell LS_UP_HV_1}
}

# gating pairs over the limit in the maxima the bench keeps
proc over {result} {
    global limit
    set handle [open [file join [dict get $result folder] maxima.txt] r]
    set count 0
    foreach line [split [read $handle] \n] {
        if {[regexp {^\S+\s+(vgs|vgd|vds)\s+(\S+)} $line -> pair value] && $value > $limit} {
            incr count
        }
    }
    close $handle
    return $count
}

proc one_over {name pair} {
    global limit
    set result [bench $name [dict create SIGNOFF_NETLIST [case $name.spice]]]
    set value [dict get $result figures $pair]
    set others {}
    foreach other {vgs vgd vds} {
        if {$other ne $pair} {
            lappend others [expr {[dict get $result figures $other] <= $limit}]
        }
    }
    list [dict get $result status] [expr {$value > $limit && $value <= $limit + 0.011}] \
        [dict get $result worst $pair] $others [over $result]
}

# cases

test cases-judged {the bench runs every edge, ramp, wake and start case and no hold or leak case} -body {
    set kinds [lmap case [stress::stress_cases] {dict get $study::cases $case kind}]
    list [llength $kinds] [lsort -unique $kinds]
} -result {17 {edge ramp start wake}}

test cases-r16 {the bench writes the 92.5 ps edge at signoff's conditions with the cut step and the guess} -body {
    set conditions [dict create label probe vdd 1.2 vddh 2.4 header {{.include /tmp/header.spice}} checks 0]
    lassign [study::deck [study::read_cdl $stress::cdl] edge_92p5_23p2f $conditions ".include /tmp/cells.spice"] text
    list [expr {"edge_92p5_23p2f" in [stress::stress_cases]}] [regexp -all -line {^\.(?:lib|temp) } $text] \
        [regexp -line -inline {^\.tran .*$} $text] [regexp -line -inline {^\.nodeset .*$} $text] \
        [regexp -line -inline {^cload .*$} $text]
} -result {1 0 {{.tran 4.86842105263e-12 8.49977631579e-08}} {{.nodeset v(x1.xa)=2.4 v(x1.xb)=1.2 v(x1.xbn)=2.4 v(y)=1.2}} {{cload y 0 23.2e-15}}}

test cases-r16-run {the bench runs the 92.5 ps edge to its end} -body {
    set result [bench r16 {} edge_92p5_23p2f]
    list [dict get $result status] [dict get $result figures devices] [dict get $result errors]
} -result {0 3 {}}

test cases-other {a case outside the stress set fails} -body {
    set result [bench cases_other {} leak]
    list [dict get $result status] [dict get $result figures] [dict get $result errors]
} -match glob -result {1 {} {stress: leak is not a stress case*}}

# one device just over the limit

foreach pair {vgs vgd vds} {
    foreach order {first last} {
        test over-$pair-$order "the one device 10 mV over in $pair is reported when it comes $order" -body {
            one_over ${pair}_$order $pair
        } -result {0 1 XOVER {1 1} 1}
    }
}

test limit-exact {a device exactly at the limit prints the limit itself} -body {
    set result [bench at_limit [dict create SIGNOFF_NETLIST [case at_limit.spice]]]
    set figures [dict get $result figures]
    list [dict get $result status] [dict get $figures vgs] [dict get $figures vgd] \
        [expr {[dict get $figures vgs] <= $limit && [dict get $figures vgd] <= $limit}] [over $result]
} -result {0 1.320000 1.320000 1 0}

test limit-vgb {a vgb over the limit shows in vgb only, and a thick device under hv_ only} -body {
    set result [bench vgb_thick [dict create SIGNOFF_NETLIST [case vgb_thick.spice]]]
    set figures [dict get $result figures]
    list [dict get $result status] [dict get $figures devices] [dict get $result worst vgb] \
        [expr {[dict get $figures vgb] > $limit}] \
        [lmap pair {vgs vgd vds} {expr {[dict get $figures $pair] <= $limit}}] \
        [dict get $figures hv_vgs] [dict get $result worst hv_vgs] [over $result]
} -result {0 2 XBULK 1 {1 1 1} 2.400000 XTHICK 0}

test merge-first {the larger of two runs is kept when it comes first} -body {
    set maxima [stress::merge {} {mcka_vgs 1.3110 mn2a_vds 1.1} edge_2n5_300f]
    stress::merge $maxima {mcka_vgs 1.3090 mn2a_vds 1.2} ramp_a1
} -result {mcka_vgs {1.3110 edge_2n5_300f} mn2a_vds {1.2 ramp_a1}}

test merge-second {the larger of two runs is kept when it comes second} -body {
    set maxima [stress::merge {} {mcka_vgs 1.3090 mn2a_vds 1.2} ramp_a1]
    stress::merge $maxima {mcka_vgs 1.3110 mn2a_vds 1.1} edge_2n5_300f
} -result {mcka_vgs {1.3110 edge_2n5_300f} mn2a_vds {1.2 ramp_a1}}

test figures-oxide {thin and thick devices give separate figures and a thick vgb none} -body {
    set devices [list [dict create name MN2A model sg13_lv_nmos] [dict create name XTHICK model sg13_hv_nmos] \
        [dict create name MCKA model sg13_lv_nmos]]
    stress::figures {mn2a_vgs {1.2 ramp_a0} xthick_vgs {2.4 edge_50p_20f} xthick_vgb {2.5 edge_50p_20f}
        mcka_vgs {1.3 wake_a1_xa}} $devices
} -result {vgs {1.3 MCKA wake_a1_xa} hv_vgs {2.4 XTHICK edge_50p_20f}}

test figures-unknown {a measure of no known device fails} -body {
    stress::figures {mp9_vgs {1.2 ramp_a0}} [list [dict create name MN2A model sg13_lv_nmos]]
} -returnCodes error -result {measure mp9_vgs belongs to no device}

# inputs that must fail

foreach {name settings pattern} [list \
    netlist-missing [dict create SIGNOFF_NETLIST [case no_such.spice]] {*no such file*} \
    netlist-empty [dict create SIGNOFF_NETLIST [case empty.spice]] {*no .SUBCKT LS_STK_1} \
    netlist-garbled [dict create SIGNOFF_NETLIST [case garbled.spice]] {*unsupported line in LS_STK_1: %%#@*} \
    nets-few-terminals [dict create SIGNOFF_NETLIST [case few_terminals.spice]] {*XUNDER2: nets not found*} \
    nets-model-moved [dict create SIGNOFF_NETLIST [case model_moved.spice]] {*XUNDER2: nets not found*} \
    supply-vdd [dict create SIGNOFF_VDD -] {*SIGNOFF_VDD is not set} \
    supply-vddh [dict create SIGNOFF_VDDH -] {*SIGNOFF_VDDH is not set} \
    supply-garbled [dict create SIGNOFF_VDDH 2.4V] {*SIGNOFF_VDDH is '2.4V', not a supply voltage} \
    header-missing [dict create SIGNOFF_HEADER -] {*SIGNOFF_HEADER is not set} \
    run-failed [dict create SIGNOFF_HEADER [case header_no_models.spice]] {*1 of 1 runs failed} \
] {
    test fail-$name "the bench fails and prints no figure: $name" -body {
        set result [bench $name $settings]
        list [dict get $result status] [dict get $result figures] [dict get $result errors]
    } -match glob -result [list 1 {} $pattern]
}

# thick-oxide shifter

set hv_limit 3.63

test hv-cases {the thick-oxide shifter runs every edge and ramp and both supply orders} -body {
    stress::select LS_UP_HV_1
    set names [stress::stress_cases]
    set kinds [lsort -unique [lmap case $names {dict get $study::cases $case kind}]]
    stress::select LS_STK_1
    list [llength $names] $kinds [lsearch -all -inline $names order_*] [llength [stress::stress_cases]]
} -result {13 {edge order ramp} {order_vdd_a0 order_vdd_a1 order_upper_a0 order_upper_a1} 17}

test hv-schematic {the schematic's thick devices are read with its thin ones} -body {
    stress::select LS_UP_HV_1
    set devices [study::read_cdl $stress::cdl]
    stress::select LS_STK_1
    set count 0
    foreach device $devices {
        incr count [stress::thick $device]
    }
    list [llength $devices] $count
} -result {14 11}

proc hv_over {name pair} {
    global hv_limit limit
    set result [hv_bench $name [dict create SIGNOFF_NETLIST [case $name.spice]]]
    set figures [dict get $result figures]
    set others {}
    foreach other {hv_vgs hv_vgd hv_vds} {
        if {$other ne $pair} {
            lappend others [expr {[dict get $figures $other] <= $hv_limit}]
        }
    }
    list [dict get $result status] [dict get $figures devices] \
        [expr {[dict get $figures $pair] > $hv_limit && [dict get $figures $pair] <= $hv_limit + 0.011}] \
        [dict get $result worst $pair] $others \
        [lmap thin {vgs vgd vds vgb} {expr {[dict get $figures $thin] <= $limit}}] [over $result]
}

foreach pair {vgs vgd vds} {
    foreach order {first last} {
        test hv-over-$pair-$order "the one thick device 10 mV over in $pair is reported as hv_$pair when it comes $order" -body {
            hv_over hv_${pair}_$order hv_$pair
        } -result {0 1 1 XOVER {1 1} {1 1 1 1} 0}
    }
}

test hv-limit-exact {a thick device exactly at the limit prints the limit itself} -body {
    set result [hv_bench hv_at_limit [dict create SIGNOFF_NETLIST [case hv_at_limit.spice]]]
    set figures [dict get $result figures]
    list [dict get $result status] [dict get $figures hv_vgs] [dict get $figures hv_vgd] \
        [dict get $result worst hv_vgs] [dict get $result worst hv_vgd]
} -result {0 3.630000 3.630000 XEXACT XEXACTD}

foreach {name settings options pattern} [list \
    vddio-missing [dict create SIGNOFF_VDDIO - SIGNOFF_VDDH 2.4] {-cell LS_UP_HV_1} {*SIGNOFF_VDDIO is not set} \
    vddio-garbled [dict create SIGNOFF_VDDIO 3.3V] {-cell LS_UP_HV_1} {*SIGNOFF_VDDIO is '3.3V', not a supply voltage} \
    stacked-ports [dict create SIGNOFF_NETLIST [case hv_vddh_ports.spice]] {-cell LS_UP_HV_1} \
        {*LS_UP_HV_1 has pins 'A Y VDD VDDH VSS', expected 'A Y VDD VDDIO VSS'} \
    stacked-netlist [dict create SIGNOFF_NETLIST [case vgs_first.spice]] {-cell LS_UP_HV_1} {*no .SUBCKT LS_UP_HV_1} \
    thick-netlist [dict create SIGNOFF_NETLIST [case hv_vgs_first.spice]] {} {*no .SUBCKT LS_STK_1} \
    no-thick [dict create SIGNOFF_NETLIST [case hv_thin_only.spice]] {-cell LS_UP_HV_1} \
        {*no thick-oxide device has a vgs value} \
    cell-unknown {} {-cell LS_DN_HV_9} {stress: no stress cases for cell LS_DN_HV_9 *} \
    cell-case [dict create SIGNOFF_VDDIO 4.0] {-cell LS_UP_HV_1} {stress: wake_a0_xa is not a stress case*} \
] {
    set bench_cases [expr {$name eq "cell-case" ? "wake_a0_xa" : "edge_50p_20f"}]
    test fail-$name "the bench fails and prints no figure: $name" -body {
        set result [bench $name [dict merge [dict create SIGNOFF_VDDIO 4.0] $settings] $bench_cases $options]
        list [dict get $result status] [dict get $result figures] [dict get $result errors]
    } -match glob -result [list 1 {} $pattern]
}

# second simulation of the thick-oxide figures, at typ with 50 ps edges and 20 fF

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

test hv-check-circuit {the plain check deck holds the committed schematic} -body {
    stress::select LS_UP_HV_1
    set subckt [study::subckt_text [study::read_cdl $stress::cdl]]
    stress::select LS_STK_1
    set text [read_text [file join $root bench stress_check_LS_UP_HV_1.sp]]
    regexp {(?w)^\.subckt LS_UP_HV_1 .*?^\.ends$} $text deck_subckt
    expr {$deck_subckt eq $subckt}
} -result 1

test hv-check-values {the bench's thick-oxide pairs equal the plain deck's within 1 mV} -body {
    stress::select LS_UP_HV_1
    set subckt [study::subckt_text [study::read_cdl $stress::cdl]]
    stress::select LS_STK_1
    file mkdir $runs
    set netlist [file join $runs hv_schematic.spice]
    set handle [open $netlist w]
    puts $handle $subckt
    close $handle
    set result [bench hv_check [dict create SIGNOFF_NETLIST $netlist SIGNOFF_VDDIO 3.3] edge_50p_20f {-cell LS_UP_HV_1}]
    if {[dict get $result status]} {
        error "bench failed: [dict get $result errors]"
    }

    set folder [file join $runs hv_check_plain]
    file delete -force $folder
    study::prepare $folder [read_text [file join $root bench stress_check_LS_UP_HV_1.sp]]
    set pairs {mp1_vgs mp1_vgd mp2_vds mn2_vds mn3_vgd mp3_vds mp6_vds}
    set status [study::run_all [list $folder]]
    if {[dict get $status $folder] ne "ok"} {
        error "plain deck: [dict get $status $folder]"
    }
    set plain [study::parse_log [file join $folder run.log] [lmap pair $pairs {string cat check_ $pair}]]

    set bench_values {}
    foreach line [split [read_text [file join [dict get $result folder] edge_50p_20f values.txt]] \n] {
        if {[regexp {^(\S+)\s+hv_(\S+)\s+(\S+)$} $line -> device pair value]} {
            dict set bench_values [string tolower ${device}_$pair] $value
        }
    }
    set far {}
    foreach pair $pairs {
        set difference [expr {abs([dict get $bench_values $pair] - [dict get $plain check_$pair])}]
        if {$difference > 1e-3} {
            lappend far "$pair [dict get $bench_values $pair] [dict get $plain check_$pair]"
        }
    }
    set figures [dict get $result figures]
    list $far [expr {abs([dict get $figures hv_vgs] - [dict get $plain check_mp1_vgs]) <= 1e-3}] \
        [expr {abs([dict get $figures hv_vds] - [dict get $plain check_mp2_vds]) <= 1e-3}] \
        [expr {abs([dict get $figures hv_vgd] - [dict get $plain check_mn3_vgd]) <= 1e-3}]
} -result {{} 1 1 1}

# device finding

test find-fingers {fingers fold under the schematic name and the faulty device keeps its own} -body {
    set devices [stress::find_devices [case fingers.spice] [study::read_cdl $stress::cdl]]
    lmap device $devices {
        list [dict get $device name] [lmap finger [dict get $device fingers] {dict get $finger source}]
    }
} -result {{MP3A {X0 X4}} {MP2A X2} {MCKA {X3 X5}} {X1 X1} {X6 X6}}

test find-swapped {a finger drawn with source and drain swapped takes the schematic order} -body {
    set devices [stress::find_devices [case fingers.spice] [study::read_cdl $stress::cdl]]
    lmap device [lrange $devices 0 1] {
        list [dict get $device nets] [lmap finger [dict get $device fingers] {dict get $finger nodes}]
    }
} -result {{{JA VDD XA VDDH} {{ja VDD xa VDDH} {ja VDD xa__t1 VDDH}}} {{XA XB VDDH VDDH} {{xa xb VDDH VDDH}}}}

test find-measured {each finger is measured and folds back into its device} -body {
    set devices [stress::find_devices [case fingers.spice] [study::read_cdl $stress::cdl]]
    lassign [stress::measured $devices] elements owners
    list [lmap element $elements {dict get $element name}] $owners
} -result {{MP3A_F1 MP3A_F2 MP2A MCKA_F1 MCKA_F2 X1 X6} {mp3a_f1 mp3a mp3a_f2 mp3a mcka_f1 mcka mcka_f2 mcka}}

test find-latch {the forced latch nodes are the schematic's XA and XB} -body {
    set schematic [study::read_cdl $stress::cdl]
    list [study::latch_node $schematic P2A] [study::latch_node $schematic P2B]
} -result {x1.xa x1.xb}

# signoff's own extraction

set extracted [file join $runs extracted LS_STK_1.spice]

test extracted-count {the extraction has as many thin devices as the schematic, each under its schematic name} -body {
    file delete -force $extracted
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract --out [file join $runs extract] --to [file dirname $extracted] \
        signoff/ifstack.toml LS_STK_1 2>@1} output]
    cd $here
    if {$status} {
        error "signoff extract failed: $output"
    }
    set schematic [study::read_cdl $stress::cdl]
    set devices [stress::find_devices $extracted $schematic]
    list [expr {[llength $devices] == [llength $schematic]}] \
        [expr {[lsort [lmap device $devices {dict get $device name}]] eq [lsort [lmap device $schematic {dict get $device name}]]}]
} -result {1 1}

# the N2A gate moved from VDD to VSS, as the planted fault does
proc n2a_fault {} {
    global extracted runs
    set handle [open $extracted r]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^(X\S+ (ja|ma)) VDD ((ma|ja) VSS sg13_lv_nmos )} $text {\1 VSS \3} text]
    if {$count != 1} {
        error "$extracted: $count N2A devices, expected 1"
    }
    file mkdir $runs
    set path [file join $runs n2a_fault.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test extracted-fault {a device that matches no schematic device is still followed and its vgd reported} -body {
    set path [n2a_fault]
    set schematic [study::read_cdl $stress::cdl]
    set names [lmap device [stress::find_devices $path $schematic] {dict get $device name}]
    set result [bench n2a_fault [dict create SIGNOFF_NETLIST $path]]
    list [expr {[llength $names] == [llength $schematic]}] [expr {"MN2A" in $names}] [dict get $result status] \
        [expr {[dict get $result figures devices] == [llength $schematic]}] \
        [expr {[dict get $result figures vgd] > $limit + 0.5}] \
        [expr {[dict get $result worst vgd] ni [lmap device $schematic {dict get $device name}]}]
} -result {1 0 0 1 1 1}

cleanupTests
