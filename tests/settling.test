source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [run_folder settling]
file delete -force $folder
file mkdir $folder

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$value against $expected"
}

# A stand-in value that sits at target plus or minus amplitude until t0,
# then decays with tau (s) and leaves the band about target (V) at time
# enter after t0, plus an offset.
proc decay {t t0 target band enter tau sign {offset 0.0}} {
    set age [expr {max($t - $t0, 0.0)}]
    return [expr {$target + $offset + $sign * $band * exp(($enter - $age) / $tau)}]
}

# Writes the four wave files of a deck run in the wrdata layout, on a 10 ps
# grid with the deck's CLK. The options give the settling time of each
# direction and the acquisition time of each channel and direction in ns,
# and the offsets (mV) by which a step run misses its reference.
proc standin {name args} {
    global folder
    set options [dict create rise 3.0 fall 4.0 miss_rise 0.0 miss_fall 0.0 \
        xp_rise 2.0 xn_rise 2.0 xp_fall 2.0 xn_fall 2.0 m_miss 0.0 clock 1 length 70.1e-9]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "standin: no option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    set target [file join $folder $name]
    file mkdir $target

    # references: -0.66 V per volt of differential input, M the input less 1 V
    set final {plus -0.66 minus 0.66}
    set band [expr {1e-3 * 1.32}]
    set mband 1e-3
    set settled {plus {xp 1.45 xn 0.45} minus {xp 0.45 xn 1.45}}
    set vdd 3.3
    set count [expr {int(round($length / 1e-11))}]

    foreach run {plus minus rise fall} {
        set clocked [expr {$run in {rise fall}}]
        set low [expr {$clocked ? 0.0 : $vdd}]
        set new [dict get {plus plus minus minus rise plus fall minus} $run]
        set lines [list " time v(clk) diff xp_m xn_m"]
        for {set index 0} {$index <= $count} {incr index} {
            set t [expr {$index * 1e-11}]
            set ps [expr {$index * 10}]
            if {!$clock} {
                set c $vdd
            } elseif {$ps <= 10000} {
                set c $vdd
            } elseif {$ps <= 10100} {
                set c [expr {$vdd + ($low - $vdd) * ($ps - 10000) / 100.0}]
            } elseif {$ps <= 20000} {
                set c $low
            } elseif {$ps <= 20100} {
                set c [expr {$low + ($vdd - $low) * ($ps - 20000) / 100.0}]
            } elseif {$ps <= 30000} {
                set c $vdd
            } elseif {$ps <= 30100} {
                set c [expr {$vdd * (30100 - $ps) / 100.0}]
            } else {
                set c 0.0
            }
            set goal [dict get $final $new]
            if {$clocked} {
                set offset [expr {1e-3 * [dict get $options miss_$run]}]
                set d [decay $t 30.05e-9 $goal $band [expr {[dict get $options $run] * 1e-9}] 1e-9 \
                    [expr {$goal < 0 ? 1 : -1}] $offset]
                set m {}
                foreach channel {xp xn} {
                    lappend m [decay $t 20.05e-9 [dict get $settled $new $channel] $mband \
                        [expr {[dict get $options ${channel}_$run] * 1e-9}] 0.5e-9 1 [expr {1e-3 * $m_miss}]]
                }
            } else {
                set d $goal
                set m [list [dict get $settled $new xp] [dict get $settled $new xn]]
            }
            lappend lines [format " %.12e %.12e %.12e %.12e %.12e" $t $c $d {*}$m]
        }
        set channel [open [file join $target settling_$run.txt] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $target
}

proc figures {name args} {
    return [lamhold::settling::measure [standin $name {*}$args]]
}

# settling time against the 5 ns row

test settling-1.1 {an output that enters the band 5.02 ns after the hold edge reads 5.02 ns} -body {
    set result [figures late rise 5.02 fall 3.0]
    list [near [dict get $result settle_rise_ns] 5.02 0.005] [near [dict get $result settle_ns] 5.02 0.005] \
        [expr {[dict get $result settle_ns] > 5}]
} -result {1 1 1}

test settling-1.2 {an output that enters the band at 4.98 ns reads 4.98 ns} -body {
    set result [figures early rise 3.0 fall 4.98]
    list [near [dict get $result settle_fall_ns] 4.98 0.005] [near [dict get $result settle_ns] 4.98 0.005] \
        [expr {[dict get $result settle_ns] < 5}]
} -result {1 1 1}

test settling-1.3 {the worse direction is taken, and each keeps its own figure, in both orders} -body {
    set found {}
    foreach {rise fall} {3.0 4.0 4.0 3.0} {
        set result [figures order$rise rise $rise fall $fall]
        lappend found [near [dict get $result settle_ns] 4.0 0.005] \
            [near [dict get $result settle_rise_ns] $rise 0.005] [near [dict get $result settle_fall_ns] $fall 0.005]
    }
    set found
} -result {1 1 1 1 1 1}

test settling-1.4 {an output that never enters the band reads the 40 ns window} -body {
    # the step run ends 3 mV from its reference, past the 1.32 mV band
    set result [figures never miss_rise 3.0]
    list [near [dict get $result settle_ns] 40.0 1e-6] [near [dict get $result settle_rise_ns] 40.0 1e-6] \
        [near [dict get $result final_rise_mv] 3.0 1e-3] [near [dict get $result settle_fall_ns] 4.0 0.005]
} -result {1 1 1 1}

test settling-1.5 {the band is 0.1 % of the references' step, and each final is read against its reference} -body {
    set result [figures finals miss_rise 0.5 miss_fall -0.25]
    list [near [dict get $result step_mv] -1320.0 1e-6] [near [dict get $result band_mv] 1.32 1e-9] \
        [near [dict get $result final_rise_mv] 0.5 1e-6] [near [dict get $result final_fall_mv] -0.25 1e-6]
} -result {1 1 1 1}

# acquisition at M, the worst of both channels and both directions

test settling-1.6 {acquisition reads the slowest M, whichever channel and direction it is} -body {
    set found {}
    foreach slow {xp_rise xn_rise xp_fall xn_fall} {
        set result [figures acq_$slow $slow 3.5]
        lappend found [near [dict get $result acquisition_ns] 3.5 0.005]
    }
    set result [figures acq_fast xp_rise 1.2 xn_rise 1.4 xp_fall 1.3 xn_fall 1.1]
    lappend found [near [dict get $result acquisition_ns] 1.4 0.005]
} -result {1 1 1 1 1}

test settling-1.7 {an M that never reaches its settled value reads the 10 ns window} -body {
    # M ends 2 mV above its reference, past the 1 mV band of the 1 V span
    set result [figures acq_never m_miss 2.0]
    list [near [dict get $result acquisition_ns] 10.0 1e-6] [near [dict get $result acquisition_left_mv] 2.0 1e-3]
} -result {1 1}

# inputs that cannot be read

test settling-2.1 {a missing wave file fails naming the file} -body {
    set target [standin missing]
    file delete [file join $target settling_fall.txt]
    failure {lamhold::settling::measure $target}
} -result {missing/settling_fall.txt: file: cannot be read}

test settling-2.2 {a garbled wave file fails naming the file and the line} -body {
    set target [standin garbled]
    set file [file join $target settling_rise.txt]
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 99 " 9.8e-10 3.3 0.6x6 1.45 0.45"
    set channel [open $file w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    failure {lamhold::settling::measure $target}
} -result {garbled/settling_rise.txt: line 100: '0.6x6' is not a number}

test settling-2.3 {a wave without a vector, or too short for its final value, fails naming the file and the vector} -body {
    set target [standin short length 60e-9]
    set messages [list [failure {lamhold::settling::measure $target}]]
    set file [file join $target settling_minus.txt]
    set channel [open $file]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel [string map {xn_m xm_n} $text]
    close $channel
    lappend messages [failure {lamhold::settling::measure $target}]
} -result {{short/settling_plus.txt: diff: no value at 70.05 ns, the run spans 0 to 60 ns} {short/settling_minus.txt: xn_m: no such vector in the file}}

test settling-2.4 {a run without a hold edge fails naming the file and the clock} -body {
    failure {lamhold::settling::measure [standin unclocked clock 0]}
} -result {unclocked/settling_plus.txt: v(clk): swings only from 3.3 to 3.3 V}

# the deck and the post script on a stand-in for sha with known responses

# Output after the hold edge: -0.66 V per volt of input, first order with
# 0.6 ns to +FS and 0.5 ns to -FS, 0.66 V from the acquisition level, so
# each enters the 1.32 mV band after tau ln 500: 3.7288 and 3.1073 ns. M
# moves 1 ns after the CLK edge from 2.2 V to the input less 1 V with
# 0.5 ns; the largest move is 1.75 V and the band 1 mV of the 1 V span, so
# 1 + 0.5 ln 1750 = 4.7332 ns.

test settling-3 {the deck and the post script read the hand values of a stand-in within 1 %} -body {
    set run [file join $folder stub]
    lamhold::spice::run [lamhold::spice::deck build/benches/settling.spice tests/cases/settling_stub.sp tt] $run
    set printed [lamhold::spice::figures [exec tclsh benches/settling.tcl $run] benches/settling.tcl]
    set found {}
    foreach {name expected} {settle_ns 3.7288 settle_rise_ns 3.7288 settle_fall_ns 3.1073
            band_mv 1.32 step_mv -1320.0 acquisition_ns 4.7332} {
        set value [lamhold::spice::figure $printed $name benches/settling.tcl]
        if {abs($value - $expected) > 0.01 * abs($expected)} {
            lappend found "$name $value, expected $expected"
        }
    }
    foreach name {final_rise_mv final_fall_mv} {
        set value [lamhold::spice::figure $printed $name benches/settling.tcl]
        if {abs($value) > 0.01} {
            lappend found "$name $value, expected 0"
        }
    }
    set found
} -result {}

test settling-4 {a stand-in that tracks too slowly gives the window, and the run returns every figure} -body {
    # a 20 ns track leaves the sample 0.79 V short after 10 ns
    set channel [open tests/cases/settling_stub.sp]
    set text [read $channel]
    close $channel
    set stub [file join $folder slow.sp]
    set channel [open $stub w]
    puts -nonewline $channel [string map {1p/0.2n 1p/20n} $text]
    close $channel
    set result [lamhold::settling::run $stub tt [file join $folder slow]]
    list [near [dict get $result settle_ns] 40.0 1e-6] [near [dict get $result meas_rise_ns] 40.0 1e-6] \
        [expr {[dict get $result final_rise_mv] > 2.0}] [expr {[dict get $result final_fall_mv] < -2.0}]
} -result {1 1 1 1}

# the schematic of the sized block at tt

set netlist [lamhold::netlist::write $block [file join $folder sha.spice]]

test settling-5 {on the schematic at tt the post script agrees with the deck's meas within 20 ps} -body {
    set run [file join $folder tt]
    set deck [lamhold::spice::run [lamhold::spice::deck build/benches/settling.spice $netlist tt] $run]
    set printed [lamhold::spice::figures [exec tclsh benches/settling.tcl $run] benches/settling.tcl]
    set measured $printed
    set line {}
    foreach name {settle_ns settle_rise_ns settle_fall_ns band_mv step_mv final_rise_mv final_fall_mv
            acquisition_ns acquisition_left_mv} {
        lappend line $name [format %.4g [dict get $printed $name]]
    }
    lappend line meas_rise_ns [format %.4g [dict get $deck meas_rise_ns]] meas_fall_ns [format %.4g [dict get $deck meas_fall_ns]]
    puts "settling-5: $line"
    list [near [dict get $printed settle_rise_ns] [dict get $deck meas_rise_ns] 0.02] \
        [near [dict get $printed settle_fall_ns] [dict get $deck meas_fall_ns] 0.02]
} -result {1 1}

# the predictions of lamhold predict against the same run, each in its band

proc predicted {} {
    global predicted block netlist folder
    if {![info exists predicted]} {
        set predicted [lamhold::predict::corner $block $netlist tt [file join $folder predict]]
    }
    return $predicted
}

foreach {name figure} {6.1 settle_ns 6.2 acquisition_ns} {
    test settling-$name "the predicted $figure at tt lies within its band of the bench on the schematic" -body {
        if {![info exists measured]} {
            error "settling-5 did not run"
        }
        set band [dict get $lamhold::predict::bands $figure]
        set value [dict get [predicted] $figure]
        set bench [dict get $measured $figure]
        puts [format "settling-%s: %s predicted %.3f, bench %.3f, band %.0f %%" $name $figure $value $bench [expr {100 * $band}]]
        near $value $bench [expr {$band * $bench}]
    } -result 1
}

# the settling prediction at the other two corners of the row, each against
# the bench on the schematic at that corner

foreach {name corner} {6.3 ss_hot 6.4 ff_cold} {
    test settling-$name "the predicted settle_ns at $corner lies within its band of the bench on the schematic" -body {
        set bench [dict get [lamhold::settling::run $netlist $corner [file join $folder $corner]] settle_ns]
        set value [dict get [lamhold::predict::corner $block $netlist $corner [file join $folder predict_$corner]] settle_ns]
        set band [dict get $lamhold::predict::bands settle_ns]
        puts [format "settling-%s: settle_ns predicted %.3f, bench %.3f, band %.0f %%" $name $value $bench [expr {100 * $band}]]
        near $value $bench [expr {$band * $bench}]
    } -result 1
}

cleanupTests
