source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [run_folder bench]
file delete -force $folder
file mkdir $folder

# levels of the benches against the sizes (review RV7)

test bench-1.1 {every netlisted testbench drives the levels of the sizes} -body {
    set decks [lsort [glob -nocomplain build/benches/*.spice]]
    set found {}
    foreach deck $decks {
        if {[catch {lamhold::bench::agree $deck $block} message]} {
            lappend found $message
        }
    }
    list [expr {[llength $decks] > 0}] $found
} -result {1 {}}

test bench-1.2 {a deck that drives 2.0 V where the sizes give another common mode fails with both} -body {
    set deck [write_file $folder/wrong.spice "* wrong common mode\n.param vcm=2.0 amp=0.5 ibias=5e-05\n.end\n"]
    set sizes [lamhold::sizes::read $block]
    dict set sizes levels vcm_v 1.95
    set sizesfile [write_file $folder/sizes.tcl $sizes]
    failure {lamhold::bench::agree $deck $sizesfile}
} -result {wrong.spice: vcm: 2.0, where sizes.tcl gives 1.95}

test bench-1.3 {the same deck passes once the sizes give 2.0 V} -body {
    set sizes [lamhold::sizes::read $block]
    dict set sizes levels vcm_v 2.0
    set sizesfile [write_file $folder/sizes2.tcl $sizes]
    set deck [write_file $folder/right.spice "* right common mode\n.param vcm=2.0 amp=0.5 ibias=5e-05\n.end\n"]
    lamhold::bench::agree $deck $sizesfile
} -result {vcm 2.0 amp 0.5 ibias 5e-05}

test bench-1.4 {a missing, doubled or garbled level fails naming the deck and the parameter} -body {
    set messages {}
    lappend messages [failure {lamhold::bench::agree [write_file $folder/none.spice "* none\n.param amp=0.5 ibias=5e-05\n"] $block}]
    lappend messages [failure {lamhold::bench::agree [write_file $folder/twice.spice "* twice\n.param vcm=1.95 amp=0.5\n.param vcm=2 ibias=5e-05\n"] $block}]
    lappend messages [failure {lamhold::bench::agree [write_file $folder/garbled.spice "* garbled\n.param vcm=1.9x5 amp=0.5 ibias=5e-05\n"] $block}]
    lappend messages [failure {lamhold::bench::agree $folder/nosuch.spice $block}]
    set messages
} -result {{none.spice: vcm: not set by a .param line} {twice.spice: vcm: set more than once} {garbled.spice: vcm: expected a number, got '1.9x5'} {nosuch.spice: file: cannot be read}}

test bench-1.5 {no testbench sets a level of its own} -body {
    set found {}
    foreach schematic [lsort [glob benches/*.sch]] {
        set channel [open $schematic]
        set text [read $channel]
        close $channel
        if {[regexp -line {\.param.*\y(vcm|amp|ibias)\s*=} $text line]} {
            lappend found "$schematic: $line"
        }
        if {[string first {tcleval([lamhold_levels])} $text] < 0} {
            lappend found "$schematic: no parameter block from the sizes"
        }
    }
    set found
} -result {}

test bench-1.6 {the parameter line carries a quarter of the full scale on each input} -body {
    set sizes [lamhold::sizes::read $block]
    dict set sizes levels fs_diff_vpp 1.6
    dict set sizes levels ibias_ua 40
    lamhold::bench::parameter_line [write_file $folder/sizes3.tcl $sizes]
} -result {.param vcm=1.95 amp=0.4 ibias=4e-05}

# waveforms written by wrdata

test bench-2.1 {a wave is read by its vector names} -body {
    set file [write_file $folder/wave.txt " time diff v(xdut.xp.m)\n 0 1.5 2\n 1e-9 -0.25 2.5\n"]
    set wave [lamhold::bench::wave $file]
    list [lamhold::bench::column $wave time $file] [lamhold::bench::column $wave DIFF $file] \
        [lamhold::bench::column $wave v(xdut.xp.m) $file]
} -result {{0 1e-9} {1.5 -0.25} {2 2.5}}

test bench-2.2 {a missing, empty, short or garbled wave fails naming the file and the line} -body {
    set messages {}
    lappend messages [failure {lamhold::bench::wave $folder/nosuch.txt}]
    lappend messages [failure {lamhold::bench::wave [write_file $folder/empty.txt ""]}]
    lappend messages [failure {lamhold::bench::wave [write_file $folder/header.txt " time diff\n"]}]
    lappend messages [failure {lamhold::bench::wave [write_file $folder/short.txt " time diff\n 0 1\n 1e-9\n"]}]
    lappend messages [failure {lamhold::bench::wave [write_file $folder/word.txt " time diff\n 0 1\n 1e-9 nan\n"]}]
    lappend messages [failure {lamhold::bench::wave [write_file $folder/numbers.txt " 0 1\n 1e-9 2\n"]}]
    set messages
} -result {{nosuch.txt: file: cannot be read} {empty.txt: line 1: expected a header of vector names, got ''} {header.txt: rows: no data} {short.txt: line 3: expected 2 values, got 1} {word.txt: line 3: 'nan' is not a number} {numbers.txt: line 1: expected a header of vector names, got numbers}}

test bench-2.3 {a vector that the file does not hold fails with its name} -body {
    set file [write_file $folder/wave.txt " time diff\n 0 1.5\n 1e-9 -0.25\n"]
    failure {lamhold::bench::column [lamhold::bench::wave $file] v(outp) $file}
} -result {wave.txt: v(outp): no such vector in the file}

cleanupTests
