source [file join [file dirname [info script]] lib.tcl]

# A copy of the runner in a scratch project that holds only the given tests.
proc runner_on {name tests} {
    global test_root
    set folder [scratch runner_$name]
    file mkdir $folder/tests
    file copy $test_root/tests/run.tcl $folder/tests/run.tcl
    dict for {file text} $tests {
        write_file $folder/tests/$file $text
    }
    return [run tclsh $folder/tests/run.tcl]
}

case runner_counts_passes {
    lassign [runner_on pass {test_a.tcl "puts {PASS one}\nputs {PASS two}\n"}] code output
    expr {$code == 0 && [string match "*\n2 passed, 0 failed" $output]}
}

case runner_fails_on_a_failed_case {
    lassign [runner_on fail {test_a.tcl "puts {PASS one}\nputs {FAIL two: wrong}\n"}] code output
    expr {$code != 0 && [string match "*\n1 passed, 1 failed" $output]}
}

case runner_fails_on_a_crashed_script {
    lassign [runner_on crash {test_a.tcl "puts {PASS one}\nerror broken\n"}] code output
    expr {$code != 0 && [string match "*\n1 passed, 1 failed" $output]}
}

case runner_fails_on_a_script_with_no_case {
    lassign [runner_on empty {test_a.tcl "puts {nothing here}\n"}] code output
    expr {$code != 0 && [string match "*\n0 passed, 1 failed" $output]}
}

case runner_keeps_misses_apart {
    lassign [runner_on miss {test_a.tcl "puts {PASS one}\nputs {MISS two: known}\n"}] code output
    expr {$code == 0 && [string match "*listed misses: 1\n1 passed, 0 failed" $output]}
}
