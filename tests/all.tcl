#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# each file in its own tclsh, so one that crashes is counted, not lost
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "$name: $skip skipped, counted as failed"
            incr failed $skip
        }
    } else {
        puts "$name: no summary line, counted as one failure"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
