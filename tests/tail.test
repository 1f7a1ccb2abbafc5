source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes $block

proc tail_figures {args} {
    set figures {late_mv 0.05 tail5_mv 0.2 band_mv 1.3 step_mv -1300}
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

proc outcome {corner figures} {
    set rows [lamhold::tail::judge $corner $figures]
    return [list [lamhold::tail::met $rows] [format %.3g [lindex $rows 0 3]] [format %.3g [lindex $rows 1 3]]]
}

# the judgement

test tail-1.1 {late movement just under and just over 0.2 mV} -body {
    list [outcome tt [tail_figures late_mv 0.199]] [outcome tt [tail_figures late_mv 0.201]]
} -result {{1 0.001 1.1} {0 -0.001 1.1}}

test tail-1.2 {the 5 ns tail just inside and just outside 0.1 % of the step} -body {
    list [outcome ss_hot [tail_figures tail5_mv 1.299]] [outcome ss_hot [tail_figures tail5_mv 1.301]]
} -result {{1 0.15 0.001} {0 0.15 -0.001}}

test tail-1.3 {the band follows the step of the run, in either sense} -body {
    set small [tail_figures band_mv 0.9 step_mv 900 tail5_mv 1.0]
    set large [tail_figures band_mv 1.1 step_mv -1100 tail5_mv 1.0]
    list [lindex [outcome tt $small] 0] [lindex [outcome tt $large] 0]
} -result {0 1}

test tail-1.4 {a band that is not 0.1 % of the step fails with both figures} -body {
    catch {lamhold::tail::judge ff_cold [tail_figures band_mv 2.6]} message
    set message
} -result {ff_cold: figures band_mv (2.6) and step_mv (-1300) disagree}

test tail-1.5 {a missing and a garbled figure fail with the corner and key} -body {
    set messages {}
    catch {lamhold::tail::judge tt [dict remove [tail_figures] late_mv]} message
    lappend messages $message
    catch {lamhold::tail::judge ss_hot [tail_figures tail5_mv 0.2x]} message
    lappend messages $message
} -result {{tt: figure late_mv is missing from the run} {ss_hot: figure tail5_mv is not a number: '0.2x'}}

# the schematic after a -FS to +FS step

set netlist [lamhold::netlist::write $sizes [file join [run_folder tail] sha.spice]]
set runs {}

foreach corner $lamhold::tail::corners {
    test tail-2.$corner "the output settles at $corner, and its bias lines are printed" -body {
        set figures [lamhold::tail::run $corner $netlist]
        dict set runs $corner $figures
        set rows [lamhold::tail::judge $corner $figures]
        set printed {}
        foreach name {late_mv tail5_mv band_mv ibias_mv nout_mv nsw_mv vb1_late_mv vb1_end_mv} {
            lappend printed $name [format %.4g [dict get $figures $name]]
        }
        puts "tail-2.$corner: $printed"
        lamhold::tail::met $rows
    } -result 1
}

# the step of the run against two holds of a settled DC input
proc held {vin} {
    global sizes netlist
    set levels [dict get [lamhold::sizes::read $sizes] levels]
    set text [lamhold::spice::deck benches/hold.sp $netlist tt]
    set line ".param vin=$vin vcm=[dict get $levels vcm_v] ibias=[dict get $levels ibias_ua]u"
    if {[regsub -line {^\.param vin=.*$} $text $line text] != 1} {
        error "benches/hold.sp: no .param vin line"
    }
    set folder [file join [run_folder tail] [expr {$vin > 0 ? "plus" : "minus"}]]
    set figures [lamhold::spice::run $text $folder]
    return [lamhold::spice::figure $figures held_v $folder/run.log]
}

test tail-3 {the step at tt agrees with two settled holds within 0.5 %} -body {
    if {![dict exists $runs tt]} {
        error "tail-2.tt did not run"
    }
    set step [dict get $runs tt step_mv]
    set settled [expr {1000 * ([held 1.0] - [held -1.0])}]
    puts "tail-3: step [format %.2f $step] mV, settled holds [format %.2f $settled] mV"
    expr {abs($step - $settled) <= 0.005 * abs($settled)}
} -result 1

test tail-4 {the bench reads the hand values from a stand-in with a known tail} -body {
    # diff = -0.66 V - 1 mV exp(-(t - 90 ns)/5 ns) after +0.66 V: at 5 ns
    # 1 mV (e^-1 - e^-8) = 0.3675 mV, from 10 to 40 ns 1 mV (e^-2 - e^-8) =
    # 0.1350 mV; V_B1 10 mV (e^-2 - e^-8) = 1.350 mV and 10 mV (e^-4 - e^-8)
    # = 0.1798 mV; lines 5, 20 and 10 mV
    set folder [file join [run_folder tail] stub]
    set figures [lamhold::spice::run [lamhold::spice::deck benches/tail.sp tests/cases/tail_stub.sp tt] $folder]
    set found {}
    foreach {name expected} {step_mv -1320.0 band_mv 1.32 tail5_mv 0.3675 late_mv 0.1350
            ibias_mv 5 nout_mv 20 nsw_mv 10 vb1_late_mv 1.350 vb1_end_mv 0.1798} {
        set value [lamhold::levels::value $figures stub $name]
        if {abs($value - $expected) > 0.01 * abs($expected)} {
            lappend found "$name $value, expected $expected"
        }
    }
    set found
} -result {}

# bias lines from start-up

test tail-5.1 {a line settles from the first period that stays within the tolerance of the last} -body {
    list [lamhold::tail::settled {0 5 1.05 1.0} 0.1] [lamhold::tail::settled {5 0 1.05 1.0} 0.1] \
        [lamhold::tail::settled {2 1.0999 1.0} 0.1] [lamhold::tail::settled {2 1.1001 1.0} 0.1] \
        [lamhold::tail::settled {1.0 1.0 1.0} 0.1] [lamhold::tail::settled {1.0 1.0 1.2} 0.1]
} -result {2 2 1 2 0 2}

test tail-5.2 {too short a line fails} -body {
    failure {lamhold::tail::settled {1.0} 0.1}
} -result {expected at least two values, got 1}

test tail-5.4 {a missing wave, a garbled row, a missing vector and a wave too short fail with the file} -setup {
    set folder [file join [run_folder tail] waves]
    file delete -force $folder
    write_file $folder/garbled.txt "time v(xdut.nout) v(xdut.nsw) v(ibias)\n0 1 1 1\n1e-9 1 x 1\n"
    write_file $folder/short.txt "time v(xdut.nout) v(ibias)\n0 1 1\n1e-9 1 1\n"
    write_file $folder/early.txt "time v(xdut.nout) v(xdut.nsw) v(ibias)\n0 1 1 1\n1e-9 1 1 1\n"
} -body {
    lmap name {missing garbled short early} {failure {lamhold::tail::recovered $folder/$name.txt}}
} -result {{missing.txt: file: cannot be read} {garbled.txt: line 3: 'x' is not a number} {short.txt: v(xdut.nsw): no such vector in the file} {early.txt: v(xdut.nout): no value at 19.5 ns, the run spans 0 to 1 ns}}

test tail-5.5 {the bench reads the hand values from a stand-in with known recoveries} -body {
    # NOUT: 10 mV exp(-t/50 ns) is within 0.1 mV from t = 50 ns ln 100 =
    # 230.3 ns, first read at 239.5 ns in period 11, and it moves
    # -10 mV exp(-19.5/50) = -6.771 mV; NSW steps 2 mV at 300 ns, so it
    # settles in period 15, whose read at 299.5 ns is the last before it
    set figures [lamhold::tail::recovery tt tests/cases/recovery_stub.sp $sizes [file join [run_folder tail] recovery_stub]]
    list [dict get $figures nout_periods] [format %.3f [dict get $figures nout_moved_mv]] \
        [dict get $figures nsw_periods] [format %.3f [dict get $figures nsw_moved_mv]] \
        [dict get $figures ibias_periods]
} -result {11 -6.771 15 2.000 0}

foreach corner $lamhold::tail::corners {
    test tail-6.$corner "the bias lines settle from start-up at $corner within half of the thd bench's warm-up" -body {
        set figures [lamhold::tail::recovery $corner $netlist $sizes [file join [run_folder tail] recovery $corner]]
        set printed {}
        dict for {name value} $figures {
            lappend printed $name [format %.4g $value]
        }
        puts "tail-6.$corner: $printed"
        set late {}
        foreach line {nout nsw ibias} {
            if {[dict get $figures ${line}_periods] > [dict get $lamhold::tail::recovery limit]} {
                lappend late $line [dict get $figures ${line}_periods]
            }
        }
        set late
    } -result {}
}

cleanupTests
