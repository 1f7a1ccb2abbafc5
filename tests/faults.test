source [file join [file dirname [file normalize [info script]]] common.tcl]

# A copy of the tool, its benches and the sized block, with a planted patch
# applied. Fails when the patch does not apply.
proc patched_copy {patch folder} {
    global root block
    file delete -force $folder
    file mkdir $folder/build/sha
    foreach part {bin lamhold benches} {
        file copy [file join $root $part] $folder/$part
    }
    file copy $block $folder/build/sha/sizes.tcl
    exec patch -s -p1 -d $folder -i [file join $root $patch]
    return $folder
}

proc predicted_in {folder} {
    package require json
    set here [pwd]
    cd $folder
    set failed [catch {exec tclsh bin/lamhold predict --json} output]
    cd $here
    if {$failed} {
        error "$folder: lamhold predict failed: $output"
    }
    return [json::json2dict $output]
}

# the B_in sink cut of follower_bias_cut (review BU5, RV11)

set cut [run_folder faults/follower_bias_cut]

test faults-1.1 {the cut sink leaves the acquisition unfinished at every corner} -body {
    patched_copy tests/faults/follower_bias_cut.patch $cut
    set data [predicted_in $cut]
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        set time [dict get $data corners $corner acquisition_ns]
        set finished [dict get $data corners $corner acquisition_finished]
        puts [format "faults-1.1: %s acquisition %.1f ns, finished %s" $corner $time $finished]
        lappend found $finished [expr {$time > 10.0}]
    }
    set found
} -result {0 1 0 1 0 1}

proc sink_fingers {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set counts {}
    foreach line [regexp -all -inline -line {^XSINK .*$} $text] {
        regexp {nf=(\d+)} $line -> count
        lappend counts $count
    }
    return $counts
}

test faults-1.2 {the patched copy writes a one-finger sink into the netlist, where the sizes give more} -body {
    set here [pwd]
    cd $cut
    exec tclsh bin/lamhold netlist build/sha/sizes.tcl build/netlist/sha.spice
    cd $here
    set clean [lamhold::netlist::write $block [file join [run_folder faults] clean.spice]]
    list [sink_fingers [file join $cut build netlist sha.spice]] \
        [expr {[sink_fingers $clean] == [dict get [lamhold::sizes::read $block] channel sink nf]}]
} -result {1 1}

test faults-1.3 {the starved step misses its settled reference by more than 2 mV, and settling reads the window} -body {
    set figures [lamhold::settling::run [file join $cut build netlist sha.spice] tt [file join $cut run]]
    set rise [dict get $figures final_rise_mv]
    set fall [dict get $figures final_fall_mv]
    puts [format "faults-1.3: final against the settled reference %.1f and %.1f mV, settle_ns %.4g, acquisition_ns %.4g" \
        $rise $fall [dict get $figures settle_ns] [dict get $figures acquisition_ns]]
    list [expr {abs($rise) > 2.0}] [expr {abs($fall) > 2.0}] \
        [expr {abs([dict get $figures settle_ns] - 40) < 1e-6}] [expr {abs([dict get $figures acquisition_ns] - 10) < 1e-6}]
} -result {1 1 1 1}

# the quartered hold capacitor of hold_cap_quarter (review BU4)

set quarter [run_folder faults/hold_cap_quarter]

proc hold_capacitors {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [regexp -all -inline -line {^XCH .*$} $text] {
        regexp {W=(\S+) L=(\S+)} $line -> w l
        lappend found [lamhold::gain::mim_capacitance $w $l]
    }
    return $found
}

test faults-2.1 {the patched copy draws C_H at a quarter of the sized capacitance, and the sizes are unchanged} -body {
    patched_copy tests/faults/hold_cap_quarter.patch $quarter
    set here [pwd]
    cd $quarter
    exec tclsh bin/lamhold netlist build/sha/sizes.tcl build/netlist/sha.spice
    cd $here
    set clean [lamhold::netlist::write $block [file join [run_folder faults] clean.spice]]
    set ratio [expr {[lindex [hold_capacitors [file join $quarter build netlist sha.spice]] 0] / [lindex [hold_capacitors $clean] 0]}]
    puts [format "faults-2.1: C_H of the patched copy over the sized one %.5f" $ratio]
    list [expr {abs($ratio - 0.25) < 1e-3}] [string equal [exec cat $block] [exec cat $quarter/build/sha/sizes.tcl]]
} -result {1 1}

cleanupTests
