#!/usr/bin/env tclsh

set limit_pct 15.0
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Any of these in the output means the run cannot be trusted, even when
# both figures were printed.
set error_patterns {
    {^\s*error\M}
    {\mfatal\M}
    {\maborted\M}
    {\minterrupted\M}
    {timestep too small}
}

# READ THE FIGURES
proc read_figures {path} {
    global number error_patterns
    if {![file isfile $path]} {
        error "no ngspice output at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set figures [dict create]
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                error "ngspice reported an error: [string trim $line]"
            }
        }
        if {![regexp -nocase {\m(tf_ps|tr_ps)\M} $line]} {
            continue
        }
        if {![regexp {^\s*(tf_ps|tr_ps)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![regexp $number $value]} {
            error "unparsed figure line: [string trim $line]"
        }
        if {[dict exists $figures $name]} {
            error "$name is printed twice"
        }
        if {$value <= 0} {
            error "$name is not positive: $value"
        }
        dict set figures $name [expr {double($value)}]
    }

    foreach name {tf_ps tr_ps} {
        if {![dict exists $figures $name]} {
            error "$name is missing"
        }
    }
    return $figures
}

# JUDGE
if {$argc != 3} {
    puts stderr "usage: tclsh benches/fo4_check.tcl CORNER NGSPICE_OUTPUT REPORT"
    exit 2
}
lassign $argv corner output report

if {[catch {read_figures $output} figures]} {
    set line "$corner: FAIL, $figures"
    set failed 1
} else {
    set fall [dict get $figures tf_ps]
    set rise [dict get $figures tr_ps]
    set smaller [expr {min($fall, $rise)}]
    set difference [expr {abs($rise - $fall) / $smaller * 100.0}]

    # Compared as a product so that a difference of exactly the limit fails
    # without depending on rounding in the division.
    set failed [expr {abs($rise - $fall) * 100.0 >= $limit_pct * $smaller}]
    set verdict [expr {$failed ? "FAIL" : "PASS"}]
    set line [format "%s: tf %.1f ps, tr %.1f ps, difference %.2f %% (limit %.0f %%), %s" \
        $corner $fall $rise $difference $limit_pct $verdict]
}

puts $line
set handle [open $report w]
puts $handle $line
close $handle
exit $failed
