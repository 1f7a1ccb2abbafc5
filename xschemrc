# xschem set-up of the project: the kit's libraries, then our own views
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set lamhold_root [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$lamhold_root/xschem
set XSCHEM_START_WINDOW {}

# The testbenches take the input common mode, the full-scale amplitude and
# IBIAS from the sizes that make writes, through tcleval in their parameter
# block, so that no bench carries a level of its own.
proc lamhold_levels {} {
    global lamhold_root auto_path
    if {$lamhold_root ni $auto_path} {
        lappend auto_path $lamhold_root
    }
    package require lamhold
    return [lamhold::bench::parameter_line [file join $lamhold_root build sha sizes.tcl]]
}
