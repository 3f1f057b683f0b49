#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0
set missed 0
foreach script [lsort [glob -nocomplain tests/test_*.tcl]] {
    puts "# $script"
    set code [catch {exec tclsh $script 2>@1} output]
    set lines [split $output \n]
    set counted 0
    foreach line $lines {
        puts $line
        switch -glob -- $line {
            "PASS *" { incr passed; incr counted }
            "FAIL *" { incr failed; incr counted }
            "MISS *" { incr missed; incr counted }
        }
    }
    if {$code || $counted == 0} {
        puts "FAIL $script: the script stopped or ran no case"
        incr failed
    }
}
puts "listed misses: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
