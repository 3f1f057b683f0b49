source [file join [file dirname [info script]] lib.tcl]

set cases $test_root/tests/cases/row_template
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]
set env(TEMPLATE) $test_root/tech/row_template.tcl

proc draw {name script} {
    global magic
    set folder [scratch row_template_$name]
    file mkdir $folder/build/gds $folder/build/mag
    set home [pwd]
    cd $folder
    set result [run {*}$magic $script < /dev/null]
    cd $home
    return [list $folder {*}$result]
}

# By hand: contact 0.07 + 0.16, then 0.11 to the gate, a gate of 0.45, 0.11,
# the second cut of 0.16 and 0.07, from x = 0.155.
case row_template_active_edges {
    lassign [draw good $cases/good.tcl] folder code output
    regexp {GATES \{(\S+) (\S+)\}} $output -> left right
    regexp {RIGHT (\S+)} $output -> edge
    regexp {CUTS \{(\S+) \S+\} \{(\S+) \S+\}} $output -> first second
    expr {[file size $folder/build/gds/probe_cell.gds] > 0
          && abs($left - 0.495) < 1e-6 && abs($right - 0.945) < 1e-6
          && abs($first - 0.225) < 1e-6 && abs($second - 1.055) < 1e-6 && abs($edge - 1.285) < 1e-6}
}

case row_template_garbled_item_writes_nothing {
    lassign [draw garbled $cases/garbled.tcl] folder code output
    expr {![file exists $folder/build/gds/probe_cell.gds] && [string match "*unknown active item x0.45*" $output]}
}

case row_template_missing_template_writes_nothing {
    set env(TEMPLATE) $test_root/tech/absent.tcl
    lassign [draw missing $cases/good.tcl] folder code output
    set env(TEMPLATE) $test_root/tech/row_template.tcl
    expr {![file exists $folder/build/gds/probe_cell.gds]}
}
