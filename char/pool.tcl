# Runs ngspice decks side by side, each in its own folder with one thread.
namespace eval pool {
    variable running 0
    variable queue {}
    variable failed {}
    variable seconds 900         ;# a safety stop only; a run that hits it fails
}

# jobs is a list of {folder deck_text}; every folder gets deck.sp, and
# ngspice writes ngspice.out and ngspice.err beside it. The two are kept
# apart because ngspice's notes on standard error would otherwise break
# into the middle of result lines. The shell's times leave ngspice's
# processor time in cpu.txt.
proc pool::run {jobs workers corner netlists} {
    variable queue {}
    variable running 0
    variable failed {}
    foreach job $jobs {
        lassign $job folder text
        spice::prepare $folder $corner $netlists
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle $text
        close $handle
        lappend queue [file normalize $folder]
    }
    fill $workers
    while {$running > 0} {
        vwait pool::running
        fill $workers
    }
    if {[llength $failed]} {
        error "ngspice failed in [join $failed {, }]"
    }
}

proc pool::fill {workers} {
    variable queue
    variable running
    variable seconds
    while {$running < $workers && [llength $queue]} {
        set queue [lassign $queue folder]
        set command [list sh -c {cd "$1" || exit 1; timeout "$2" ngspice -b deck.sp > ngspice.out 2> ngspice.err; code=$?; times > cpu.txt; exit $code} sh $folder $seconds]
        set pipe [open |$command r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list pool::done $pipe $folder]
        incr running
    }
}

proc pool::done {pipe folder} {
    variable running
    variable failed
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        lappend failed $folder
    }
    incr running -1
}
