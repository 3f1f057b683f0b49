set cell $env(CELL)
drc off
addpath build/mag
load $cell
select top cell
lef write build/mag/$cell.lef
quit -noprompt
