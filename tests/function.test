source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes $block

# figures of the tt run at +FS
set plus_figures {
    vm_acq 0.9544466 vout_hold 1.482311 vn_hold 2.685532
    load_in 0.0251355 load_out 0.03215548
}

# One hold after a settled acquisition at +FS (side 1) or -FS (side -1),
# run once and kept for the later cases
proc hold_run {side} {
    global sizes held
    if {[info exists held($side)]} {
        return $held($side)
    }
    set levels [dict get [lamhold::sizes::read $sizes] levels]
    set vin [expr {$side * [dict get $levels fs_diff_vpp] / 2.0}]
    set folder [run_folder function]
    set netlist [lamhold::netlist::write $sizes [file join $folder sha.spice]]
    set text [lamhold::spice::deck benches/hold.sp $netlist tt]
    set line ".param vin=$vin vcm=[dict get $levels vcm_v] ibias=[dict get $levels ibias_ua]u"
    if {[regsub -line {^\.param vin=.*$} $text $line text] != 1} {
        error "benches/hold.sp: no .param vin line"
    }
    set run [file join $folder [expr {$side > 0 ? "plus" : "minus"}]]
    set held($side) [list $vin [lamhold::spice::run $text $run] $run/run.log]
    return $held($side)
}

# sign and band of one hold, with the figures when they miss
proc hold_check {side} {
    global sizes
    lassign [hold_run $side] vin figures log
    set gain [dict get [lamhold::gain::predict $sizes $figures $log] gain]
    set predicted [expr {$gain * $vin}]
    set measured [lamhold::spice::figure $figures held_v $log]
    set result [list [expr {$measured * $predicted > 0}] \
        [lamhold::gain::agrees $measured $predicted]]
    if {$result ne {1 1}} {
        lappend result "held $measured V, predicted $predicted V"
    }
    return $result
}

# The spec sizes with the channel set to the values the hand cases were
# worked with, then each path set to its value, or removed where it is "-"
proc hand_sizes {name args} {
    global handset
    set sizes [lamhold::sizes::read $handset]
    dict set sizes channel bin {type nfet w 15 l 0.5 nf 8}
    dict set sizes channel bout {type nfet w 10 l 0.5 nf 6}
    dict set sizes channel s2 {type nfet w 5 l 0.5 nf 2}
    dict set sizes channel ch {type mim w 15.6 l 15.6}
    foreach {path value} $args {
        if {$value eq "-"} {
            dict unset sizes {*}$path
        } else {
            dict set sizes {*}$path $value
        }
    }
    set folder [run_folder function]
    file mkdir $folder
    set file [file join $folder $name.tcl]
    set channel [open $file w]
    puts $channel $sizes
    close $channel
    return $file
}

test function-1 {at +FS the hold has the predicted sign and lies within 10 % of the prediction} -body {
    hold_check 1
} -result {1 1}

test function-2 {at -FS the hold has the predicted sign and lies within 10 % of the prediction} -body {
    hold_check -1
} -result {1 1}

test function-3 {the hold is inverted at +FS} -body {
    lassign [hold_run 1] vin figures log
    expr {[lamhold::spice::figure $figures held_v $log] < 0}
} -result 1

test function-4 {held gain from written numbers} -body {
    format %.6f [lamhold::gain::held 0.8 0.9 500 25]
} -result -0.685714

test function-5 {follower, body factor and MIM from written numbers} -body {
    list [format %.4f [lamhold::gain::follower 0.2 0.05]] \
        [format %.4f [lamhold::gain::body_factor 10 0.5 1.5]] \
        [format %.3f [lamhold::gain::mim_capacitance 15.6 15.6]]
} -result {0.8000 0.1432 496.125}

# 23.1 um square at the kit's capacitor corners: 2.23 fF/um2 over 23.345 um
# square, 1.78 fF/um2 over 23.155 um square

test function-5.1 {MIM at the high and the low capacitor corner} -body {
    list [format %.2f [lamhold::gain::mim_capacitance 23.1 23.1 high]] \
        [format %.2f [lamhold::gain::mim_capacitance 23.1 23.1 low]] \
        [format %.2f [lamhold::gain::mim_capacitance 23.1 23.1]]
} -result {1215.33 954.35 1081.12}

test function-5.2 {an unknown capacitor corner fails naming the argument} -body {
    lamhold::gain::mim_capacitance 23.1 23.1 nokit
} -returnCodes error -result {mim_capacitance: passives: expected high or low, got 'nokit'}

test function-6 {prediction from written sizes and levels} -body {
    set prediction [lamhold::gain::predict [hand_sizes hand] $plus_figures written]
    lmap key {a_in a_out divider gain} {format %.4f [dict get $prediction $key]}
} -result {0.8380 0.8503 0.9294 -0.6622}

test function-7 {just inside the band on both sides} -body {
    list [lamhold::gain::agrees [expr {-0.67 * 1.0999}] -0.67] \
        [lamhold::gain::agrees [expr {-0.67 * 0.9001}] -0.67]
} -result {1 1}

test function-8 {just outside the band on both sides} -body {
    list [lamhold::gain::agrees [expr {-0.67 * 1.1001}] -0.67] \
        [lamhold::gain::agrees [expr {-0.67 * 0.8999}] -0.67]
} -result {0 0}

test function-9 {the opposite sign fails} -body {
    lamhold::gain::agrees 0.67 -0.67
} -result 0

test function-10 {a missing figure fails with the source and key} -body {
    set file [hand_sizes hand]
    catch {lamhold::gain::predict $file [dict remove $plus_figures vout_hold] plus/run.log} message
    set message
} -result {plus/run.log: vout_hold: missing}

test function-11 {a garbled figure fails with the source and key} -body {
    set file [hand_sizes hand]
    catch {lamhold::gain::predict $file [dict replace $plus_figures load_in 0.02x] plus/run.log} message
    set message
} -result {plus/run.log: load_in: expected a number, got '0.02x'}

test function-12 {a missing size fails with the file and key} -body {
    set file [hand_sizes missing {channel bout l} -]
    catch {lamhold::gain::predict $file $plus_figures written} message
    set message
} -match glob -result {*missing.tcl: channel.bout.l: missing}

test function-13 {a follower outside the bin table fails with the file and key} -body {
    set file [hand_sizes wide {channel bout w} 25]
    catch {lamhold::gain::predict $file $plus_figures written} message
    set message
} -match glob -result {*wide.tcl: channel.bout: body_factor: w: no nfet_g5v0d10v5 bin *}

test function-14 {a zero prediction has no band} -body {
    catch {lamhold::gain::agrees -0.67 0} message
    set message
} -result {deviation: predicted: a zero prediction has no relative band}

# the pfet channel, whose followers have their bodies on their sources

set pfet_sizes tests/cases/sha_pfet.sizes.tcl

test function-15 {pfet prediction from written figures, without body effect} -body {
    # 1/1.025 and 1/1.03; C_N = 9.525 fF of S2 (N at 0.8 V) and 44.645 fF
    # of B_out, 38.834 fF of gate-drain overlap and 2.9 % of 199.50 fF
    # bootstrapped, against 496.125 fF
    set figures {vm_acq 1.8 vout_hold 2.0 vn_hold 0.8 load_in 0.025 load_out 0.03}
    set prediction [lamhold::gain::predict $pfet_sizes $figures written]
    concat [lmap key {eta_in eta_out a_in a_out divider gain} {format %.4f [dict get $prediction $key]}] \
        [format %.2f [dict get $prediction c_n]]
} -result {0.0000 0.0000 0.9756 0.9709 0.9016 -0.8540 54.17}

test function-16 {the pfet channel's hold at +FS lies within 10 % of the prediction} -body {
    # hold.sp names B_in, its source, B_out and its sink with one model,
    # which in the pfet channel is the pfet
    set levels [dict get [lamhold::sizes::read $pfet_sizes] levels]
    set folder [run_folder function]
    set netlist [lamhold::netlist::write $pfet_sizes [file join $folder sha_pfet.spice]]
    set text [lamhold::spice::deck benches/hold.sp $netlist tt]
    set text [string map {msky130_fd_pr__nfet_g5v0d10v5 msky130_fd_pr__pfet_g5v0d10v5} $text]
    set line ".param vin=1.0 vcm=[dict get $levels vcm_v] ibias=[dict get $levels ibias_ua]u"
    if {[regsub -line {^\.param vin=.*$} $text $line text] != 1} {
        error "benches/hold.sp: no .param vin line"
    }
    set figures [lamhold::spice::run $text [file join $folder pfet_plus]]
    set log [file join $folder pfet_plus run.log]
    set predicted [dict get [lamhold::gain::predict $pfet_sizes $figures $log] gain]
    set measured [lamhold::spice::figure $figures held_v $log]
    puts "function-16: held [format %.4f $measured] V at +1 V, predicted [format %.4f $predicted]"
    lamhold::gain::agrees $measured $predicted
} -result 1

test function-17 {a pfet channel with an nfet B_out is refused by the hand gain} -body {
    set sizes [lamhold::sizes::read $pfet_sizes]
    dict set sizes channel bout type nfet
    set folder [run_folder function]
    set file [file join $folder mixed.tcl]
    set channel [open $file w]
    puts $channel $sizes
    close $channel
    catch {lamhold::gain::predict $file {vm_acq 1.8 vout_hold 2.0 vn_hold 0.8 load_in 0.025 load_out 0.03} written} message
    set message
} -match glob -result {*mixed.tcl: channel.bout.type: the pfet channel needs a pfet here, got nfet}

cleanupTests
