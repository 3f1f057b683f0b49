namespace eval tie_table {}

# TIE TABLE
# Reads the table of tech/tie_columns.py. Returns a dict of master ->
# {width {left right ...}} in um.
proc tie_table::load {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "no tie table $path"
    }
    set text [read $handle]
    close $handle

    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set values [lrange $fields 1 end]
        set usable [expr {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] && [llength $values] % 2 == 1}]
        foreach value $values {
            if {![string is double -strict $value] || $value < 0} {
                set usable 0
            }
        }
        if {!$usable} {
            error "$path line $number: unparsed line: $line"
        }
        set width [lindex $values 0]
        set columns [lrange $values 1 end]
        set previous 0
        foreach {left right} $columns {
            if {$left < $previous || $right <= $left || $right > $width} {
                error "$path line $number: columns must be ordered and lie inside the cell: $line"
            }
            set previous $right
        }
        if {[dict exists $table $name]} {
            error "$path line $number: $name is listed twice"
        }
        dict set table $name [list $width $columns]
    }
    if {[dict size $table] == 0} {
        error "$path lists no cell"
    }
    return $table
}
