set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]

set passed 0
set failed 0
set skipped 0

if {[llength $files] == 0} {
    puts "no test files in [file tail $here]"
    incr failed
}

# each file runs in its own interpreter, so one that exits or crashes cannot take the others down
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output options]
    puts $output

    set pattern {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    set found [regexp -all -inline -line $pattern $output]
    if {[llength $found] == 0} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    lassign [lrange $found end-4 end] -> total pass skip fail
    incr passed $pass
    incr skipped $skip
    incr failed $fail

    if {$status != 0 && $fail == 0} {
        puts "$name: exited with an error after its tests, counted as one failure"
        incr failed
    }
}

set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
