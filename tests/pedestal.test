source [file join [file dirname [file normalize [info script]]] common.tcl]

set bench build/benches/pedestal.spice
set folder [run_folder pedestal]
file delete -force $folder
file mkdir $folder

# the bench on a stand-in

test pedestal-1 {the deck reads the hand steps and their mean from a stand-in} -body {
    # steps of 1.2, -0.6, 2.0 and 3.4 mV at the hold edges, so the mean is
    # 1.5 mV; a read before the acquisition settles or late in the hold
    # picks up other values
    set figures [lamhold::spice::run [lamhold::spice::deck $bench tests/cases/pedestal_stub.sp tt] $folder/stub]
    set found {}
    foreach {name expected} {step1_mv 1.2 step2_mv -0.6 step3_mv 2.0 step4_mv 3.4 pedestal_mv 1.5} {
        set value [lamhold::spice::figure $figures $name $folder/stub/run.log]
        if {abs($value - $expected) > 0.01 * abs($expected)} {
            lappend found "$name $value, expected $expected"
        }
    }
    set found
} -result {}

# the kit's mismatch in the runner

test pedestal-2.1 {a missing or unknown corner fails naming the corner} -setup {
    set saved $lamhold::spice::corners
    dict set lamhold::spice::corners mc_only {section mc vdd 3.3 temp 27}
} -body {
    list [failure {lamhold::spice::header "" 1}] \
        [failure {lamhold::spice::header ss_warm 1}] \
        [failure {lamhold::spice::deck $bench build/netlist/sha.spice ff_warm 1}] \
        [failure {lamhold::spice::header mc_only 1}]
} -cleanup {
    set lamhold::spice::corners $saved
} -result {{no corner given} {unknown corner 'ss_warm'} {unknown corner 'ff_warm'} {corner mc_only: the kit has no mismatch section mc_mm}}

test pedestal-2.2 {a seed that is not a whole number of 1 or more fails with the corner} -body {
    list [failure {lamhold::spice::header tt 0}] [failure {lamhold::spice::header ss_hot 2.5}] \
        [failure {lamhold::spice::header ff_cold seven}]
} -result {{corner tt: seed: expected a whole number of 1 or more, got '0'} {corner ss_hot: seed: expected a whole number of 1 or more, got '2.5'} {corner ff_cold: seed: expected a whole number of 1 or more, got 'seven'}}

test pedestal-2.3 {with a seed the corner reads its mismatch section and fixes the seed} -body {
    set header [lamhold::spice::header ss_hot 7]
    set plain [lamhold::spice::header ss_hot]
    list [string match "*.param MC_MM_SWITCH=1\n*" $header] \
        [string match "*parameters_fet_ss.spice*" $header] \
        [string match "*parameters_res_high.spice*parameters_cap_high.spice*" $header] \
        [string match "*\n.option seed=7\n*" $header] [string match "*\n.temp 125\n*" $header] \
        [string match "*MC_MM_SWITCH=0*" $plain] [string match "*seed*" $plain]
} -result {1 1 1 1 1 1 0}

test pedestal-2.4 {two seeds draw differently, a seed repeats exactly, and no seed draws nothing} -body {
    set jobs {}
    foreach {name seed} {first 1 second 2 again 1 none {}} {
        lappend jobs [list [lamhold::spice::deck tests/cases/pedestal_pair.sp /dev/null tt $seed] $folder/pair_$name]
    }
    set values {}
    foreach {name seed} {first 1 second 2 again 1 none {}} result [lamhold::spice::batch $jobs] {
        lassign $result status figures
        if {$status ne "ok"} {
            error $figures
        }
        dict set values $name [lamhold::spice::figure $figures dvgs_mv $folder/pair_$name/run.log]
    }
    puts "pedestal-2.4: dV_GS of the pair $values mV"
    dict with values {}
    list [expr {$first != $second}] [expr {$first eq $again}] [expr {abs($first) > 0.01}] \
        [expr {abs($none) < 1e-6}]
} -result {1 1 1 1}

test pedestal-2.5 {a run of the samples that fails names its folder} -body {
    set file [file join $folder broken.sp]
    set channel [open $file w]
    puts $channel "* broken measure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nmeas op x find v(nowhere)\n.endc\n.end"
    close $channel
    list [failure {lamhold::spice::samples $file /dev/null tt {} $folder/broken}] \
        [string match "seed3/deck.sp: *" [failure {lamhold::spice::samples $file /dev/null tt {3 4} $folder}]]
} -result {{broken.sp: no seeds given at tt} 1}

# the mean and 3 sigma of the samples

test pedestal-3.1 {unequal samples give the hand mean and sample sigma in either order} -body {
    # mean 0.4, squares 22.7 over 4, sigma 2.38223
    set values {1.0 -2.0 4.0 0.5 -1.5}
    set found {}
    foreach order [list $values [lreverse $values]] {
        set spread [lamhold::spice::spread $order hand]
        lappend found [dict get $spread count]
        foreach name {mean sigma low high} {
            lappend found [format %.5f [dict get $spread $name]]
        }
    }
    set found
} -result {5 0.40000 2.38223 -6.74668 7.54668 5 0.40000 2.38223 -6.74668 7.54668}

test pedestal-3.2 {no samples, one sample or one that is not a number fails naming the source} -body {
    list [failure {lamhold::spice::spread {} run_tt}] [failure {lamhold::spice::spread {1.5} run_tt}] \
        [failure {lamhold::spice::spread {1.5 nan 2} run_ss_hot}] \
        [failure {lamhold::spice::spread {1.5 2 1.2x} run_ff_cold}] \
        [failure {lamhold::spice::spread {1.5 {} 2} run_ff_cold}]
} -result {{run_tt: no samples} {run_tt: one sample, which gives no sigma} {run_ss_hot: sample 2: 'nan' is not a number} {run_ff_cold: sample 3: '1.2x' is not a number} {run_ff_cold: sample 2: '' is not a number}}

# the schematic

set netlist [lamhold::netlist::write $block [file join $folder sha.spice]]

test pedestal-4 {the two equal channels of the schematic give no pedestal at tt without mismatch} -body {
    set figures [lamhold::spice::run [lamhold::spice::deck $bench $netlist tt] $folder/tt]
    set value [lamhold::spice::figure $figures pedestal_mv $folder/tt/run.log]
    puts "pedestal-4: [format %.3g $value] mV at tt, schematic, no mismatch"
    expr {abs($value) < 0.01}
} -result 1

test pedestal-5 {40 samples at tt give a 3 sigma within the band of the prediction} -body {
    set seeds {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend seeds $seed
    }
    set values {}
    foreach figures [lamhold::spice::samples $bench $netlist tt $seeds $folder/samples] seed $seeds {
        lappend values [lamhold::spice::figure $figures pedestal_mv $folder/samples/seed$seed/run.log]
    }
    set spread [lamhold::spice::spread $values "$folder/samples at tt"]
    set measured [expr {3 * [dict get $spread sigma]}]
    set predicted [dict get [lamhold::predict::corner $block $netlist tt $folder/predict] pedestal_mv]
    set band [dict get $lamhold::predict::bands pedestal_mv]
    puts [format "pedestal-5: %d samples at tt, schematic, mean %.3f mV, sigma %.3f mV, 3 sigma %.2f mV (%.2f to %.2f mV), predicted 3 sigma %.2f mV" \
        [dict get $spread count] [dict get $spread mean] [dict get $spread sigma] $measured \
        [dict get $spread low] [dict get $spread high] $predicted]
    list [llength [lsort -unique $values]] [expr {abs($measured - $predicted) <= $band * $predicted}]
} -result {40 1}

cleanupTests
