# Build one cell and write its GDS
# Magic is run with CELL, CELL_TCL and GDS_OUT in the environment.

set cell $env(CELL)
# stop on a missing drawing or a Tcl error in it
if {[catch {source $env(CELL_TCL)} message]} {
    puts "magic: $env(CELL_TCL) failed: $message"
    exit 1
}
load $cell
select top cell
drc on
drc style drc(full)

# check before catching up, or the count comes back empty
drc check
drc catchup
set errors [drc list count total]
if {$errors != 0} {
    puts "magic drc: $cell has $errors errors; no GDS was written"
    exit 1
}
gds write $env(GDS_OUT)
puts "magic: wrote $env(GDS_OUT)"
quit -noprompt
