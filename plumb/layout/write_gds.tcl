# Build one cell and write its GDS
# Magic is run with CELL, CELL_TCL and GDS_OUT in the environment.

set cell $env(CELL)
source $env(CELL_TCL)
load $cell
select top cell
drc on
drc catchup
drc check
set errors [drc list count total]
if {$errors != 0} {
    puts "magic drc: $cell has $errors errors"
    foreach item [drc listall why] { puts $item }
    exit 1
}
gds write $env(GDS_OUT)
puts "magic: wrote $env(GDS_OUT)"
quit -noprompt
