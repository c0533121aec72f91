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

# output levels

test levels-high {a high level just under VDDH - 0.1 VDD fails} -body {
    study::level_failures {level_high_1 2.2790 level_high_3 2.2810} 1.2
} -result {{level_high_1 2.279}}

test levels-low {a low level just over 1.1 VDD fails} -body {
    study::level_failures {level_low_0 1.3210 level_low_2 1.3190} 1.2
} -result {{level_low_0 1.321}}

cleanupTests
