source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [run_folder split]
file delete -force $folder
file mkdir $folder

# the split of the settling time, read from the waves of benches/split.sp

set netlist [lamhold::netlist::write $block [file join $folder sha.spice]]

test split-1 {the split's step times agree with the settling bench on the schematic at tt within 20 ps} -body {
    set split [lamhold::split::run $netlist tt $block [file join $folder tt]]
    set bench [lamhold::settling::run $netlist tt [file join $folder bench]]
    puts "split-1: [lamhold::split::report $split]"
    set found {}
    foreach {run name} {rise settle_rise_ns fall settle_fall_ns} {
        set step [dict get $split $run step_ns]
        if {abs($step - [dict get $bench $name]) > 0.02} {
            lappend found "$run $step against [dict get $bench $name]"
        }
    }
    set found
} -result {}

test split-2 {the parts come in the order of the hold edge} -body {
    set figures [dict get $split rise]
    dict with figures {}
    list [expr {0 < $s2_ns && $s2_ns < $s1_ns}] [expr {$s1_ns < $m_ns && $m_ns < $reference_ns}] \
        [expr {$reference_ns <= $step_ns}] [expr {$vb1_sag_mv < 0}] [expr {$conversion > 0 && $conversion < 0.1}]
} -result {1 1 1 1 1}

test split-3 {the band and the residue of each step are read against the references} -body {
    # the settling bench's final value of each step against its reference
    list [expr {abs([dict get $split band_mv] - [dict get $bench band_mv]) < 1e-3}] \
        [expr {abs([dict get $split rise residue_mv] - [dict get $bench final_rise_mv]) < 1e-3}] \
        [expr {abs([dict get $split fall residue_mv] - [dict get $bench final_fall_mv]) < 1e-3}]
} -result {1 1 1}

test split-4 {a missing wave file fails naming it} -body {
    set empty [file join $folder empty]
    file mkdir $empty
    catch {lamhold::split::measure $empty} message
    string match "*split_plus.txt*" $message
} -result 1

test split-5 {a wave without its PHB column fails naming the file and the vector} -body {
    set cut [file join $folder cut]
    file mkdir $cut
    foreach run {plus minus rise fall} {
        set channel [open [file join $folder tt split_$run.txt]]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set out [open [file join $cut split_$run.txt] w]
        foreach line $lines {
            # v(xdut.phb) is the fifth column
            puts $out [join [lreplace $line 5 5] " "]
        }
        close $out
    }
    catch {lamhold::split::measure $cut} message
    list [string match "*split_plus.txt*" $message] [string match "*v(xdut.phb)*" $message]
} -result {1 1}

test split-6 {a run that ends in acquisition fails naming v(clk)} -body {
    set high [file join $folder high]
    file mkdir $high
    foreach run {plus minus rise fall} {
        set channel [open [file join $folder tt split_$run.txt]]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set out [open [file join $high split_$run.txt] w]
        puts $out [lindex $lines 0]
        foreach line [lrange $lines 1 end] {
            # CLK held high from the start
            puts $out [join [lreplace $line 1 1 3.3] " "]
        }
        close $out
    }
    catch {lamhold::split::measure $high} message
    list [string match "*split_plus.txt*" $message] [string match "*v(clk)*" $message]
} -result {1 1}

cleanupTests
