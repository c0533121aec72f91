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
