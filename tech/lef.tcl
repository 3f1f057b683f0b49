set cell $env(CELL)

# Magic would load a missing cell as a new empty one and write its abstract.
if {![file exists build/mag/$cell.mag]} {
    puts "lef: no build/mag/$cell.mag"
    quit -noprompt
}

drc off
addpath build/mag
load $cell
select top cell
lef write build/mag/$cell.lef
quit -noprompt
