# Command line of bin/lamhold

namespace eval lamhold {}

proc lamhold::usage {} {
    return "usage: lamhold netlist \[SIZES\] \[OUTPUT\] | lamhold levels \[SIZES\]\
 | lamhold fit NETLIST \[CORNER\] \[SIZES\] | lamhold hd3_model \[NETLIST CORNER\] \[SIZES\]\
 | lamhold noise \[NETLIST \[FOLDER \[SIZES\]\]\] | lamhold noise_row \[NETLIST CORNER\] \[SIZES\]\
 | lamhold sndr \[NETLIST CORNER\] \[SIZES\]\
 | lamhold rc_sampler \[CORNER \[SIZES\]\]\
 | lamhold spec \[--json\] SPEC\
 | lamhold predict \[--json\] \[SIZES\]\
 | lamhold size \[--channels LIST\] SPEC\
 | lamhold run DECK \[CORNER\] \[NETLIST\]\
 | lamhold split \[NETLIST\] \[CORNER\] \[SIZES\]\
 | lamhold agree DECK \[SIZES\]"
}

proc lamhold::main {arguments} {
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        netlist {
            if {[llength $rest] > 2} {
                puts stderr [usage]
                return 2
            }
            lassign $rest sizes output
            if {$sizes eq ""} {set sizes build/sha/sizes.tcl}
            if {$output eq ""} {set output build/netlist/sha.spice}
            if {[catch {netlist::write $sizes $output} message]} {
                puts stderr "lamhold netlist: $message"
                return 1
            }
            puts $output
            return 0
        }
        levels {
            return [levels::main $rest]
        }
        fit - hd3_model {
            return [fit::main $command $rest]
        }
        noise {
            return [noise::main $rest]
        }
        noise_row {
            return [noise::main_row $rest]
        }
        sndr {
            return [sndr::main $rest]
        }
        rc_sampler {
            return [rc_sampler::main $rest]
        }
        predict {
            return [predict::main $rest]
        }
        spec {
            return [spec::main $rest]
        }
        size {
            return [sizer::main $rest]
        }
        run {
            if {[llength $rest] < 1 || [llength $rest] > 3} {
                puts stderr [usage]
                return 2
            }
            lassign $rest deck corner netlist
            if {$corner eq ""} {set corner tt}
            if {$netlist eq ""} {set netlist build/netlist/sha.spice}
            set folder [file join build run [file rootname [file tail $deck]].$corner]
            if {[catch {spice::run [spice::deck $deck $netlist $corner] $folder} figures]} {
                puts stderr "lamhold run: $figures"
                return 1
            }
            dict for {name value} $figures {
                puts "$name = $value"
            }
            return 0
        }
        split {
            if {[llength $rest] > 3} {
                puts stderr [usage]
                return 2
            }
            lassign $rest netlist corner sizes
            if {$netlist eq ""} {set netlist build/netlist/sha.spice}
            if {$corner eq ""} {set corner ss_hot}
            if {$sizes eq ""} {set sizes build/sha/sizes.tcl}
            set folder [file join build split [file rootname [file tail $netlist]].$corner]
            if {[catch {split::run $netlist $corner $sizes $folder} figures]} {
                puts stderr "lamhold split: $figures"
                return 1
            }
            puts "band_mv = [format %.4f [dict get $figures band_mv]]"
            puts [split::report $figures]
            return 0
        }
        agree {
            if {[llength $rest] < 1 || [llength $rest] > 2} {
                puts stderr [usage]
                return 2
            }
            lassign $rest deck sizes
            if {$sizes eq ""} {set sizes build/sha/sizes.tcl}
            if {[catch {bench::agree $deck $sizes} levels]} {
                puts stderr "lamhold agree: $levels"
                return 1
            }
            puts "$deck: $levels"
            return 0
        }
        default {
            puts stderr [usage]
            return 2
        }
    }
}
