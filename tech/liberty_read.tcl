namespace eval liberty_read {}

# STATEMENTS OF A LIBERTY FILE
# Returns {groups name value} for every attribute, in file order, where
# groups is the chain of group headers above it, each as {kind argument}.
# A complex attribute's value is its list of entries without quotes or
# commas.
proc liberty_read::statements {path} {
    if {![file isfile $path]} {
        error "no Liberty file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text
    set pieces [regexp -all -inline -- {[^{};]*[{};]} $text]
    if {[string trim [string range $text [string length [join $pieces ""]] end]] ne ""} {
        error "text after the last statement in $path"
    }
    set result {}
    set groups {}
    foreach piece $pieces {
        set mark [string index $piece end]
        set body [string trim [string range $piece 0 end-1]]
        if {$mark eq "\{"} {
            if {![regexp {^(\w+)\s*\((.*)\)$} $body -> kind argument]} {
                error "cannot read the group header \"$body\" in $path"
            }
            lappend groups [list $kind [string trim $argument {" }]]
        } elseif {$mark eq "\}"} {
            if {$body ne "" || [llength $groups] == 0} {
                error "unbalanced braces in $path"
            }
            set groups [lrange $groups 0 end-1]
        } elseif {[regexp {^(\w+)\s*:\s*(.*)$} $body -> name value]} {
            lappend result [list $groups $name [string trim $value {" }]]
        } elseif {[regexp {^(\w+)\s*\((.*)\)$} $body -> name value]} {
            lappend result [list $groups $name [string map {\" "" , " "} $value]]
        } elseif {$body ne ""} {
            error "cannot read the statement \"$body\" in $path"
        }
    }
    if {[llength $groups]} {
        error "unclosed group in $path"
    }
    if {[llength $result] == 0} {
        error "no statement in $path"
    }
    return $result
}
