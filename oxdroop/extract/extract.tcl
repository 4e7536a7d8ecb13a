proc sort_coupling {path} {
    set handle [open $path]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    set first [lsearch -glob $lines "cap *"]
    if {$first < 0} {
        return
    }
    set couplings [lsort [lsearch -all -inline -glob $lines "cap *"]]
    set others [lsearch -all -inline -not -glob $lines "cap *"]
    set handle [open $path w]
    puts $handle [join [linsert $others $first {*}$couplings] "\n"]
    close $handle
}

set cell $::env(OXDROOP_CELL)
set parasitics $::env(OXDROOP_PARASITICS)

# LOAD
# The cell is loaded by name from the working folder, never by path. Magic numbers the
# resistor nodes in an order that shifts with the length of the path string, so a path
# would make the netlist depend on where the folder is.
load $cell
select top cell

# EXTRACT
# Magic writes the coupling capacitors in hash order, which changes from run to run. Later
# steps sum them in file order, and some sums sit on a rounding tie of the printed value,
# so the lines are sorted before anything reads them.
extract all
sort_coupling $cell.ext
if {$parasitics eq "rc"} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}

# NETLIST
ext2spice cthresh 0
if {$parasitics eq "rc"} {
    ext2spice extresist on
}
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice

quit -noprompt
