package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl study.tcl]
set cases [file join $root tests cases study]

proc case {name} {
    global cases
    return [file join $cases $name]
}

set names {mn2a_vgs mn2a_vgd mn2a_vds mn2a_vgb}
set pair_names {mn2a_vgs mn2a_vds mp3a_vgs mp3a_vds mn2a_vgb mp3a_vgb}

# cdl reading and deck writing

test cdl-continuation {a continued device line is joined} -body {
    set devices [study::read_cdl [case one_device.cdl]]
    list [llength $devices] [dict get [lindex $devices 0] nets]
} -result {2 {JA VDD A VSS}}

test cdl-missing {a missing netlist fails} -body {
    study::read_cdl [case no_such.cdl]
} -returnCodes error -match glob -result {*no such file*}

test deck-measures {internal nets are prefixed and tied pairs are not measured} -body {
    set devices [study::read_cdl [case one_device.cdl]]
    lassign [study::measures $devices] lines measured zero
    list [lindex $lines 0] $zero [llength $measured]
} -result {{bmn2a_vgs s_mn2a_vgs 0 v=abs(v(vdd)-v(a))} mcka_vds 7}

test deck-drain {vgd uses the drain net} -body {
    set devices [study::read_cdl [case one_device.cdl]]
    lassign [study::measures $devices] lines
    lindex $lines 2
} -result {bmn2a_vgd s_mn2a_vgd 0 v=abs(v(vdd)-v(x1.ja))}

test deck-conditions {a header and both supplies given as conditions replace the corner's} -body {
    set devices [study::read_cdl [case one_device.cdl]]
    set conditions [dict create label probe vdd 1.24 vddh 2.6 header {{.include /tmp/header.spice}}]
    lassign [study::deck $devices ramp_a0 $conditions] text
    list [regexp -all -line {^\.(lib|temp) } $text] [regexp -line {^\.include /tmp/header.spice$} $text] \
        [regexp -line {^vvddh vddh 0 pwl\(0 0 1e-07 0 1.1e-06 2.6 } $text] [regexp -line {^va a 0 pwl\(0 0 1e-07 0 } $text]
} -result {0 1 1 1}

test deck-corner {a study corner gives its models, temperature and twice VDD} -body {
    study::conditions slow
} -result {label slow vdd 1.08 vddh 2.16 header {{.lib cornerMOSlv.lib mos_ss} {.temp 125}}}

test deck-temperature {a temperature given for the run replaces the corner's} -body {
    study::conditions ss_cold 1.20 10
} -result {label ss_cold vdd 1.20 vddh 2.4 header {{.lib cornerMOSlv.lib mos_ss} {.temp 10}}}

test deck-temperature-garbled {a temperature that is not a number fails} -body {
    study::conditions typ "" 10C
} -returnCodes error -result {-temp takes degrees C, not '10C'}

test deck-models {every model corner is run cold and hot at the maximum supply} -body {
    lmap corner [dict get $study::groups models] {
        list $corner {*}[dict get $study::corners $corner lib] {*}[dict get $study::corners $corner temp] \
            [dict get $study::corners $corner vdd]
    }
} -result {{tt_cold mos_tt -40 1.22} {tt_hot mos_tt 125 1.22} {ss_cold mos_ss -40 1.22} {ss_hot mos_ss 125 1.22} {ff_cold mos_ff -40 1.22} {ff_hot mos_ff 125 1.22} {sf_cold mos_sf -40 1.22} {sf_hot mos_sf 125 1.22} {fs_cold mos_fs -40 1.22} {fs_hot mos_fs 125 1.22}}

test deck-no-checks {checks 0 leaves out the delay and level measures} -body {
    set devices [study::read_cdl [case one_device.cdl]]
    lassign [study::deck $devices edge_50p_20f [dict replace [study::conditions typ] checks 0]] text measured
    list [regexp -all -line {^\.meas tran (delay|level)_} $text] [lsearch -all -inline -regexp $measured {^(delay|level)_}] [llength $measured]
} -result {0 {} 7}

# the thick-oxide shifter

proc thick_deck {case conditions} {
    study::use_cell LS_UP_HV_1
    set status [catch {
        set devices [study::read_cdl [file join $::root cdl LS_UP_HV_1.cdl]]
        lindex [study::deck $devices $case $conditions] 0
    } text]
    study::use_cell LS_STK_1
    return -code $status $text
}

test deck-thick-ports {the thick-oxide shifter is placed on its own ports and supplied from VDDIO} -body {
    set text [thick_deck edge_50p_20f {label probe vdd 1.2 vddio 3.3 header {}}]
    list [regexp -line {^x1 a y vdd vddio vss LS_UP_HV_1$} $text] [regexp -line {^vvddio vddio 0 3.3$} $text] \
        [regexp -all -line {vddh} $text] [regexp -line {^XMP3 Y QB VDDIO VDDIO sg13_hv_pmos } $text]
} -result {1 1 0 1}

test deck-order-upper {with VDDIO first, VDD and A come up after it and go down while it stays} -body {
    set text [thick_deck order_upper_a1 {label probe vdd 1.2 vddio 3.3 header {}}]
    list [lindex [regexp -line -inline {^vvddio .*$} $text] 0] [lindex [regexp -line -inline {^vvdd .*$} $text] 0] \
        [lindex [regexp -line -inline {^va .*$} $text] 0]
} -result {{vvddio vddio 0 pwl(0 0 1e-07 0 1.1e-06 3.3 6.1e-06 3.3 7.1e-06 0 7.3e-06 0)} {vvdd vdd 0 pwl(0 0 2.1e-06 0 3.1e-06 1.2 4.1e-06 1.2 5.1e-06 0 7.3e-06 0)} {va a 0 pwl(0 0 2.1e-06 0 3.1e-06 1.2 4.1e-06 1.2 5.1e-06 0 7.3e-06 0)}}

test deck-order-vdd {with VDD first, VDDIO comes up after it and goes down first, and A low stays at 0} -body {
    set text [thick_deck order_vdd_a0 {label probe vdd 1.08 vddio 3.0 header {}}]
    list [lindex [regexp -line -inline {^vvddio .*$} $text] 0] [lindex [regexp -line -inline {^vvdd .*$} $text] 0] \
        [lindex [regexp -line -inline {^va .*$} $text] 0]
} -result {{vvddio vddio 0 pwl(0 0 2.1e-06 0 3.1e-06 3 4.1e-06 3 5.1e-06 0 7.3e-06 0)} {vvdd vdd 0 pwl(0 0 1e-07 0 1.1e-06 1.08 6.1e-06 1.08 7.1e-06 0 7.3e-06 0)} {va a 0 pwl(0 0 1e-07 0 1.1e-06 0 6.1e-06 0 7.1e-06 0 7.3e-06 0)}}

test deck-no-vddio {conditions without VDDIO fail for the thick-oxide shifter} -body {
    thick_deck edge_50p_20f {label probe vdd 1.2 vddh 2.4 header {}}
} -returnCodes error -result {no vddio among the conditions}

test cdl-thick-refused {the stacked cell's study refuses a thick-oxide device} -body {
    study::read_cdl [case thick_device.cdl]
} -returnCodes error -match glob -result {*MP1 is sg13_hv_pmos, only sg13_lv_nmos and sg13_lv_pmos are judged}

test cell-unknown {a cell without a profile fails} -body {
    study::use_cell LS_DN_HV_9
} -returnCodes error -result {no profile for cell LS_DN_HV_9 (LS_STK_1, LS_UP_HV_1)}

test deck-committed {the committed plain deck is what the study writes from the committed schematic} -body {
    set path [file join [tcltest::temporaryDirectory] ls_stk_1_study.sp]
    study::main [list -deck $path [file join $root cdl LS_STK_1.cdl]]
    set handle [open $path r]
    set written [read $handle]
    close $handle
    set handle [open [file join $root bench ls_stk_1_study.sp] r]
    set committed [read $handle]
    close $handle
    file delete $path
    expr {$written eq $committed}
} -result 1

test deck-checks {the study deck holds the delay and level measures} -body {
    set devices [study::read_cdl [case one_device.cdl]]
    lassign [study::deck $devices edge_50p_20f [study::conditions typ]] text measured
    llength [lsearch -all -regexp $measured {^(delay|level)_}]
} -result 7

test deck-limits {typ keeps the margin, slow takes the limit} -body {
    list [study::limit_for typ] [study::limit_for slow]
} -result {1.27 1.32}

# edge timing against ngspice's time grid

# every input corner of an edge deck, in steps of the deck's own .tran step
proc corner_steps {text} {
    regexp -line {^\.tran (\S+) (\S+)$} $text -> step stop
    regexp -line {^va a 0 pwl\((.*)\)$} $text -> points
    set steps {}
    foreach {time value} [lrange $points 2 end] {
        lappend steps [expr {$time / [study::number $step]}]
    }
    return $steps
}

proc off_whole {steps} {
    set worst 0.0
    foreach count $steps {
        set worst [expr {max($worst, abs($count - round($count)))}]
    }
    return $worst
}

test timing-plain {a transition of whole 5 ps steps keeps the plain timing} -body {
    study::edge_timing 50e-12
} -result {5p {5e-9 25e-9 45e-9 65e-9} 85e-9}

test timing-past {transitions just over and just under whole 5 ps steps get a shorter step} -body {
    list [lindex [study::edge_timing 50.1e-12] 0] [lindex [study::edge_timing 49.9e-12] 0]
} -result {4.55454545455e-12 4.99e-12}

test timing-r16 {the 92.5 ps transition takes 19 steps and every corner moves to a whole step} -body {
    lassign [study::edge_timing 92.5e-12] step times stop
    list $step [lmap time $times {format %.9g $time}] $stop
} -result {4.86842105263e-12 {4.99986842e-09 2.49993421e-08 4.49988158e-08 6.49982895e-08} 8.49977631579e-08}

test timing-garbled {a transition that is not a positive time fails} -body {
    list [catch {study::edge_timing 92.5p} one] $one [catch {study::edge_timing 0} two] $two
} -result {1 {transition '92.5p' is not a time} 1 {transition '0' is not a time}}

test timing-every-edge {every edge case puts its corners whole steps apart} -body {
    set devices [study::read_cdl [case one_device.cdl]]
    set far {}
    dict for {name spec} $study::cases {
        if {[dict get $spec kind] ne "edge"} continue
        lassign [study::deck $devices $name [study::conditions typ]] text
        if {[off_whole [corner_steps $text]] > 1e-6} {
            lappend far $name
        }
    }
    set far
} -result {}

# the case of design review R16

test r16-case {the 92.5 ps, 23.2 fF edge is a case at mos_ff, 97 C and 1.217 V} -body {
    dict get $study::cases edge_92p5_23p2f
} -result {kind edge slew 92.5e-12 load 23.2e-15 corner ff_hot vdd 1.217 temp 97}

test r16-runs {the case runs once at its own corner, after the cases of the corners given} -body {
    study::runs {typ slow} {edge_92p5_23p2f edge_50p_20f} 1.22 ""
} -result {{typ 1.22 {} edge_50p_20f typ_1p22 typ} {slow 1.22 {} edge_50p_20f slow_1p22 slow} {ff_hot 1.217 97 edge_92p5_23p2f ff_hot_1p217_97C ff_hot_1p217_97C}}

test r16-unknown {an unknown case or corner fails before any run} -body {
    list [catch {study::runs {typ} {edge_92p5_23p3f} "" ""} one] $one [catch {study::runs {ff_warm} {leak} "" ""} two] $two
} -result {1 {unknown case edge_92p5_23p3f} 1 {unknown corner ff_warm}}

test r16-deck {the case's deck holds its models, temperature, supplies, load and the cut step} -body {
    set devices [study::read_cdl [file join $root cdl LS_STK_1.cdl]]
    lassign [study::deck $devices edge_92p5_23p2f [study::conditions ff_hot 1.217 97]] text
    set steps [corner_steps $text]
    list [regexp -line {^\.lib cornerMOSlv.lib mos_ff$} $text] [regexp -line {^\.temp 97$} $text] \
        [regexp -line {^vvdd vdd 0 1.217$} $text] [regexp -line {^vvddh vddh 0 2.434$} $text] \
        [regexp -line {^cload y 0 23.2e-15$} $text] [regexp -line -inline {^\.tran .*$} $text] \
        [expr {[off_whole $steps] < 1e-6}] [expr {round([lindex $steps 1] - [lindex $steps 0])}]
} -result {1 1 1 1 1 {{.tran 4.86842105263e-12 8.49977631579e-08}} 1 19}

# the latch and output state guessed at the operating point

test start-edge {an edge deck guesses the latch and output where A low holds them} -body {
    set devices [study::read_cdl [file join $root cdl LS_STK_1.cdl]]
    lassign [study::deck $devices edge_1n_20f [study::conditions slow]] text
    regexp -all -line -inline {^\.(?:nodeset|ic) .*$} $text
} -result {{.nodeset v(x1.xa)=2.16 v(x1.xb)=1.08 v(x1.xbn)=2.16 v(y)=1.08}}

test start-leak {the leak deck holds A high in a second copy, each copy guessed at its own state} -body {
    set devices [study::read_cdl [file join $root cdl LS_STK_1.cdl]]
    lassign [study::deck $devices leak [study::conditions typ]] text measured
    list [regexp -all -line -inline {^\.nodeset .*$} $text] [regexp -all -line -inline {^x2 .*$} $text] \
        [regexp -all -line -inline {^v\w+_a1 .*$} $text] [regexp -all -line -inline {^\.dc .*$} $text] \
        [regexp -all -line -inline {^\.meas dc leak_vddh_a1 .*$} $text] $measured
} -result {{{.nodeset v(x1.xa)=2.4 v(x1.xb)=1.2 v(x1.xbn)=2.4 v(y)=1.2} {.nodeset v(x2.xa)=1.2 v(x2.xb)=2.4 v(x2.xbn)=1.2 v(y_a1)=2.4}} {{x2 a_a1 y_a1 vdd_a1 vddh_a1 vss LS_STK_1}} {{vvdd_a1 vdd_a1 0 1.20} {vvddh_a1 vddh_a1 0 2.4} {va_a1 a_a1 0 1.20}} {{.dc va 0 0 1}} {{.meas dc leak_vddh_a1 max i(vvddh_a1)}} {leak_vdd_a0 leak_vddh_a0 leak_vdd_a1 leak_vddh_a1}}

test start-others {ramps start from zero supplies and forced starts keep their own .ic only} -body {
    set devices [study::read_cdl [file join $root cdl LS_STK_1.cdl]]
    lmap case {ramp_a1 start_a1_xa wake_a0_xb hold_a1_xa} {
        lassign [study::deck $devices $case [study::conditions typ]] text
        regexp -all -line -inline {^\.(?:nodeset|ic) .*$} $text
    }
} -result {{} {{.ic v(x1.xa)=0.3 v(x1.xb)=0}} {{.ic v(x1.xb)=1.2 v(x1.xa)=0.6}} {{.ic v(x1.xa)=2.4 v(x1.xb)=1.2}}}

test start-thick {the thick-oxide shifter has no latch to guess} -body {
    set text [thick_deck edge_50p_20f {label probe vdd 1.2 vddio 3.3 header {}}]
    regexp -all -line {^\.nodeset } $text
} -result 0

# runs a deck in its own folder and returns the path of its log
proc simulate {name text} {
    global root
    set folder [file join $root build tests study $name]
    study::prepare $folder $text
    set here [pwd]
    cd $folder
    catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b -o run.log deck.sp 2>@1}
    cd $here
    return [file join $folder run.log]
}

test r16-run {the case's deck runs to its end on the schematic and Y holds its levels} -body {
    set devices [study::read_cdl [file join $root cdl LS_STK_1.cdl]]
    lassign [study::deck $devices edge_92p5_23p2f [study::conditions ff_hot 1.217 97]] text measured
    set values [study::parse_log [simulate r16 $text] $measured]
    list [study::level_failures $values 1.217] [study::over_limit $values [study::limit_for ff_hot]]
} -result {{} {}}

# the operating point of the edge deck at ss_cold, where it failed to converge from zero
proc operating_point {name guess} {
    global root
    set devices [study::read_cdl [file join $root cdl LS_STK_1.cdl]]
    lassign [study::deck $devices edge_50p_20f [study::conditions ss_cold 1.22]] text
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^(\.meas|\.tran|\.nodeset|\.end$)}]
    lappend lines {*}$guess .op .end
    set handle [open [simulate $name [join $lines \n]\n] r]
    set log [read $handle]
    close $handle
    set state {}
    foreach node {x1.xa x1.xb y} {
        if {![regexp -line "^\\s+[string map {. \\.} $node]\\s+(\\S+)" $log -> value]} {
            error "$folder: no operating point of $node"
        }
        lappend state [format %.3f $value]
    }
    list $state [regexp -all -line {gmin|source stepping|Transient op} $log]
}

test start-opposite {the guess and the opposite guess end in the same latch state, the guess without stepping} -body {
    lassign [operating_point guess {{.nodeset v(x1.xa)=2.44 v(x1.xb)=1.22 v(x1.xbn)=2.44 v(y)=1.22}}] state notes
    lassign [operating_point opposite {{.nodeset v(x1.xa)=1.22 v(x1.xb)=2.44 v(x1.xbn)=1.22 v(y)=2.44}}] opposite
    list $state $notes $opposite
} -result {{2.440 1.220 1.220} 0 {2.440 1.220 1.220}}

test start-leak-cold {the leak deck at tt_cold, where the sweep from A low stopped, runs without stepping} -body {
    set devices [study::read_cdl [file join $root cdl LS_STK_1.cdl]]
    lassign [study::deck $devices leak [study::conditions tt_cold 1.22]] text measured
    set log [simulate leak_cold $text]
    set values [study::parse_log $log $measured]
    set handle [open $log r]
    set notes [regexp -all -line {gmin|source stepping|Transient op} [read $handle]]
    close $handle
    list [dict size $values] $notes [expr {[dict get $values leak_vddh_a0] < 0 && [dict get $values leak_vddh_a1] < 0}]
} -result {4 0 1}

# log parsing

test parse-over {one pair just over the typ limit is the only one reported} -body {
    set values [study::parse_log [case over_limit.out] $names]
    study::over_limit $values [study::limit_for typ]
} -result {{mn2a_vgd 1.270100e+00}}

test limit-at-typ {a pair exactly at the typ limit passes and one 0.1 mV over fails} -body {
    study::over_limit {mn2a_vds 1.270000e+00 mp3a_vgs 1.2701} [study::limit_for typ]
} -result {{mp3a_vgs 1.2701}}

test limit-at-slow {a pair exactly at the slow limit passes and one 0.1 mV over fails} -body {
    study::over_limit {mn2a_vds 1.3201 mp3a_vgs 1.320000e+00} [study::limit_for slow]
} -result {{mn2a_vds 1.3201}}

test limit-vgb-not-gating {vgb over the limit is not reported} -body {
    study::over_limit {mn2a_vgb 2.4 mn2a_vds 1.2} [study::limit_for slow]
} -result {}

test parse-worst-first {the larger value wins when it comes first} -body {
    set values [study::parse_log [case first_worst.out] $pair_names]
    study::worst $values
} -result {{mn2a vgs 1.250000e+00} {mp3a vgb 2.400000e+00}}

test parse-worst-second {the larger value wins when it comes second} -body {
    set values [study::parse_log [case second_worst.out] $pair_names]
    study::worst $values
} -result {{mp3a vgs 1.250000e+00} {mn2a vgb 2.400000e+00}}

test parse-missing-value {a measure absent from the log fails} -body {
    study::parse_log [case missing.out] $names
} -returnCodes error -match glob -result {*no value for mn2a_vds}

test parse-garbled {a value that is not a number fails} -body {
    study::parse_log [case garbled.out] $names
} -returnCodes error -match glob -result {*is not a number}

test parse-failed-measure {a failed measure fails} -body {
    study::parse_log [case failed_measure.out] $names
} -returnCodes error -match glob -result {*ngspice reports: Error: measure*}

test parse-aborted {an aborted run fails} -body {
    study::parse_log [case aborted.out] $names
} -returnCodes error -match glob -result {*singular matrix*}

test parse-missing-node {a forced start on a node the netlist lacks fails} -body {
    study::parse_log [case missing_node.out] $names
} -returnCodes error -match glob -result {*ngspice reports: Warning : Nodeset on non-existent node*}

test parse-no-log {a missing log fails} -body {
    study::parse_log [case no_such.out] $names
} -returnCodes error -match glob -result {*no ngspice log}

# extracted netlist

proc extracted {name} {
    study::read_extracted [case $name] [study::read_cdl [case four_devices.cdl]]
}

test extracted-names {fingers are named after their schematic device in schematic order} -body {
    lassign [extracted four_devices_rc.spice] devices
    lmap device $devices {list [dict get $device name] [dict get $device source]}
} -result {{MN2A X0} {MCKA_F1 X1} {MCKA_F2 X4} {MP2A X2} {MP2B X3}}

test extracted-swapped {a device drawn with source and drain swapped keeps the schematic order} -body {
    lassign [extracted four_devices_rc.spice] devices
    set device [lindex $devices 0]
    list [dict get $device nets] [dict get $device nodes]
} -result {{JA VDD MA VSS} {JA__a_62_118t0 VDD MA__label5xt1 VSS__label4xt0}}

test extracted-measures {pairs are taken at the device's own split nodes} -body {
    lassign [extracted four_devices_rc.spice] devices
    lassign [study::measures $devices] lines measured zero
    list [lindex $lines 0] [lsearch -inline $measured mcka_f2_vds] $zero [llength $measured]
} -result {{bmn2a_vgs s_mn2a_vgs 0 v=abs(v(vdd)-v(x1.ma__label5xt1))} mcka_f2_vds {} 20}

test extracted-latch {the forced state is set on the latch device's own node} -body {
    lassign [extracted four_devices_rc.spice] devices
    list [study::latch_node $devices P2A] [study::latch_node $devices P2B]
} -result {x1.xa__a_180_40t0 x1.xb}

test extracted-deck {the deck holds the extracted subcircuit as written} -body {
    lassign [extracted four_devices_rc.spice] devices subckt
    lassign [study::deck $devices edge_50p_20f [study::conditions typ] $subckt] text
    list [regexp -line {^Rw9 XA__a_180_40t0 XA__a_180_40t2 22.8$} $text] \
        [regexp -all -line {^\.subckt } $text] [regexp -line {^x1 a y vdd vddh vss LS_STK_1$} $text]
} -result {1 1 1}

test extracted-latch-given {latch nodes given as conditions replace the devices' own} -body {
    lassign [extracted four_devices_rc.spice] devices subckt
    set conditions [dict replace [study::conditions typ] latch {P2A x1.xa P2B x1.xb}]
    lassign [study::deck $devices wake_a1_xb $conditions $subckt] text
    regexp -line -inline {^\.ic .*$} $text
} -result {{.ic v(x1.xb)=1.2 v(x1.xa)=0.6}}

test start-extracted {on a resistive extraction the guess takes a node of the net itself and skips absent nets} -body {
    lassign [extracted four_devices_rc.spice] devices subckt
    lassign [study::deck $devices edge_50p_20f [study::conditions typ] $subckt] text
    regexp -all -line -inline {^\.nodeset .*$} $text
} -result {{.nodeset v(x1.xa__a_180_40t1)=2.4 v(x1.xb)=1.2 v(y)=1.2}}

test extracted-plain-nets {a netlist without resistors is read} -body {
    lassign [extracted plain.spice] devices
    lmap device $devices {list [dict get $device name] [dict get $device nodes]}
} -result {{MN2A {JA VDD MA VSS}} {MCKA {MA XA MA VSS}} {MP2A {XA XB VDDH VDDH}} {MP2B {XB XA VDDH VDDH}}}

test extracted-narrow {a device 1.4 % narrower than the schematic fails} -body {
    extracted narrow.spice
} -returnCodes error -match glob -result {*MCKA is 6.9 um wide in 1 devices, the schematic has 7 um}

test extracted-width-limit {widths within 1 % match and just past it do not} -body {
    list [study::within 0.5049e-6 0.5e-6] [study::within 0.5051e-6 0.5e-6] \
        [study::within 0.4951e-6 0.5e-6] [study::within 0.4949e-6 0.5e-6]
} -result {1 0 1 0}

test extracted-numbers {spice suffixes are scaled} -body {
    lmap text {0.74u 130.00n 1.2e-16 2meg 5} {study::number $text}
} -result {7.4e-7 1.3e-7 1.2e-16 2000000.0 5.0}

test extracted-unnamed-net {a terminal on a net that the schematic lacks fails} -body {
    extracted unnamed_net.spice
} -returnCodes error -match glob -result {*X0 terminal s on a_40_12#, which is not a net of the schematic}

test extracted-loose-split {a split node tied to no resistor fails} -body {
    extracted loose_split.spice
} -returnCodes error -match glob -result {*X0 terminal s on MA__label5xt9, which is not a net of the schematic}

test extracted-shorted {a resistor between two nets fails} -body {
    extracted shorted.spice
} -returnCodes error -match glob -result {*a resistor joins nets MA and JA}

test extracted-unmatched {a device unlike every schematic device fails} -body {
    extracted unmatched.spice
} -returnCodes error -match glob -result {*X0 (sg13_lv_nmos d JA g XA s MA b VSS, 0.5/0.13 um) matches no schematic device}

test extracted-count {a schematic device absent from the extraction fails} -body {
    extracted no_mp2b.spice
} -returnCodes error -match glob -result {*follows 3 of the schematic's 4 thin devices, none found for MP2B}

test extracted-missing {a missing netlist fails} -body {
    extracted no_such.spice
} -returnCodes error -match glob -result {*no such file*}

test extracted-garbled {a size that is not a number fails} -body {
    extracted garbled.spice
} -returnCodes error -match glob -result {*X0: '0.5#u' is not a number}

test extracted-truncated {a netlist cut short fails} -body {
    extracted truncated.spice
} -returnCodes error -match glob -result {*.SUBCKT LS_STK_1 has no .ENDS}

set owners {mcka_f1 mcka mcka_f2 mcka mn2a mn2a}

test fold-first {the larger finger wins when it comes first} -body {
    study::fold {mcka_f1_vgs 1.2610 mcka_f2_vgs 1.2590 mn2a_vds 1.1 delay_rise 6.2e-10} $owners
} -result {mcka_vgs 1.2610 mn2a_vds 1.1 delay_rise 6.2e-10}

test fold-second {the larger finger wins when it comes second} -body {
    study::fold {mcka_f1_vgs 1.2590 mcka_f2_vgs 1.2610 mn2a_vds 1.1 delay_rise 6.2e-10} $owners
} -result {mcka_vgs 1.2610 mn2a_vds 1.1 delay_rise 6.2e-10}

# output levels

test levels-high {a high level just under VDDH - 0.1 VDD fails} -body {
    study::level_failures {level_high_1 2.2790 level_high_3 2.2810} 1.2
} -result {{level_high_1 2.279}}

test levels-low {a low level just over 1.1 VDD fails} -body {
    study::level_failures {level_low_0 1.3210 level_low_2 1.3190} 1.2
} -result {{level_low_0 1.321}}

cleanupTests
