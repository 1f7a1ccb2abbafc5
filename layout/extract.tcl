# Parasitic extraction of sha, from build/mag into build/pex/sha.spice.

set root [pwd]
source $root/lamhold/topology.tcl

# Magic carries on after a script error, so every step is caught and
# turned into an exit code.
if {[catch {
    file mkdir build/pex
    cd build/pex
    file delete -force sha.spice {*}[glob -nocomplain *.ext]

    # Magic quietly makes a new empty cell when the file is missing, so
    # we check for it before the load.
    if {![file exists ../mag/sha.mag]} {
        error "build/mag/sha.mag is missing"
    }
    addpath ../mag
    drc off
    load sha
    select top cell

    # .ext files go to the working directory, build/pex
    extract do local
    extract all

    # We write the netlist flat so that every parasitic capacitor lands on
    # a top-level net (XP_N, for example) and none stays inside a device cell.
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o sha.spice

    # output and port order
    if {![file exists sha.spice] || [file size sha.spice] == 0} {
        error "sha.spice is missing or empty"
    }
    set netlist [open sha.spice]
    set text [read $netlist]
    close $netlist
    if {![regexp -line {^\.subckt sha (.*)$} $text -> ports]} {
        error "sha.spice holds no .subckt sha"
    }
    set expected [dict get $lamhold::topology::cells sha ports]
    if {[string trim $ports] ne $expected} {
        error "ports of sha are \"[string trim $ports]\", not \"$expected\""
    }
} message]} {
    puts stderr "extract: $message"
    exit 1
}
exit 0
