package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc layout_body {path} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    return [lsearch -all -inline -not -regexp $lines {^timestamp }]
}

# each generator repaints its committed layout exactly
foreach gen [glob -nocomplain -directory [file join $root mag gen] *.tcl] {
    set cell [file rootname [file tail $gen]]
    if {$cell eq "common"} continue
    test mag-generated-$cell "mag/$cell.mag is what mag/gen/$cell.tcl writes" -setup {
        set work [makeDirectory gen_$cell]
        file mkdir $work/mag/gen $work/spec
        file copy -force {*}[glob $root/mag/gen/*.tcl] $work/mag/gen
        file copy -force $root/spec/template.tcl $work/spec
    } -body {
        set here [pwd]
        cd $work
        set status [catch {exec magic -dnull -noconsole -rcfile $magicrc mag/gen/$cell.tcl < /dev/null} output]
        cd $here
        if {![file exists $work/mag/$cell.mag]} {
            error "generator wrote no layout: $output"
        }
        expr {[layout_body $work/mag/$cell.mag] eq [layout_body $root/mag/$cell.mag]}
    } -cleanup {
        removeDirectory gen_$cell
    } -result 1
}

# the planted strong latch follows the committed layout
test mag-fault-p2-latch-strong {tests/faults/p2_latch_strong.patch is what its script writes} -body {
    set here [pwd]
    cd $root
    set status [catch {exec bash tests/faults/p2_latch_strong.sh < /dev/null} output]
    cd $here
    set in [open [file join $root tests faults p2_latch_strong.patch]]
    set committed [read $in]
    close $in
    list $status [expr {[string trimright $output] eq [string trimright $committed]}]
} -result {0 1}

# the planted n2a gate on vss follows the committed layout
test mag-fault-n2a-gate-vss {tests/faults/n2a_gate_vss.patch is what its script writes} -body {
    set here [pwd]
    cd $root
    set status [catch {exec bash tests/faults/n2a_gate_vss.sh < /dev/null} output]
    cd $here
    set in [open [file join $root tests faults n2a_gate_vss.patch]]
    set committed [read $in]
    close $in
    list $status [expr {[string trimright $output] eq [string trimright $committed]}]
} -result {0 1}

# the planted cut in ja follows the committed layout
test mag-fault-p2a-n2a-cut {tests/faults/p2a_n2a_cut.patch is what its script writes} -body {
    set here [pwd]
    cd $root
    set status [catch {exec bash tests/faults/p2a_n2a_cut.sh < /dev/null} output]
    cd $here
    set in [open [file join $root tests faults p2a_n2a_cut.patch]]
    set committed [read $in]
    close $in
    list $status [expr {[string trimright $output] eq [string trimright $committed]}]
} -result {0 1}

# the planted open via of vddoff follows the committed layout
test mag-fault-vddoff-via-open {tests/faults/vddoff_via_open.patch is what its script writes} -body {
    set here [pwd]
    cd $root
    set status [catch {exec bash tests/faults/vddoff_via_open.sh < /dev/null} output]
    cd $here
    set in [open [file join $root tests faults vddoff_via_open.patch]]
    set committed [read $in]
    close $in
    list $status [expr {[string trimright $output] eq [string trimright $committed]}]
} -result {0 1}

cleanupTests
