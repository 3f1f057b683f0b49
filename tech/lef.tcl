# Writes build/lef/$CELL.lef from build/mag/$CELL.mag.
set cell $env(CELL)
drc off
addpath build/mag
load $cell
select top cell
lef write build/lef/$cell.lef -toplayer
quit -noprompt
