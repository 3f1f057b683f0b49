set test_root [file dirname [file dirname [file normalize [info script]]]]
set test_misses {}
if {[file exists $test_root/tests/misses]} {
    set handle [open $test_root/tests/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend test_misses [lindex $line 0]
        }
    }
    close $handle
}

# One line a case: PASS, FAIL, or MISS for a case listed in tests/misses.
proc case {name script} {
    global test_misses
    if {[catch {uplevel 1 $script} result options]} {
        set ok 0
        set why "error: [string range [lindex [split $result \n] 0] 0 200]"
    } elseif {[string is true -strict $result]} {
        set ok 1
    } else {
        set ok 0
        set why "returned $result"
    }
    if {$ok} {
        puts "PASS $name"
    } elseif {$name in $test_misses} {
        puts "MISS $name: $why"
    } else {
        puts "FAIL $name: $why"
    }
}

# Run a command; returns {exit_code output}.
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# A fresh folder under build/tests for one case.
proc scratch {name} {
    global test_root
    set folder $test_root/build/tests/$name
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
