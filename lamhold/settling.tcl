# Settling of sha after a full-scale step, from the waves that the settling
# bench (benches/settling.sch) writes

namespace eval lamhold::settling {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck build/benches/settling.spice

    # the runs of the deck, a wave file each: the reference holds of +FS and
    # -FS, then the steps from -FS to +FS (rise) and back (fall)
    variable runs {plus minus rise fall}
    variable references {rise plus fall minus}

    # the final value is read this long after the hold edge, which is also
    # the window of the settling time
    variable hold 40e-9

    # the band, a part of the full-scale step
    variable accuracy 1e-3

    # vectors of each wave file
    variable vectors {time v(clk) diff xp_m xn_m}

    # measures of the deck that fail where the output never stays in the band
    variable may_fail {settled_rise settled_fall}
}

proc lamhold::settling::wavefile {folder run} {
    return [file join $folder settling_$run.txt]
}

# One run's wave, with its hold edge (the midpoint of the last falling CLK
# edge) and the rising edge before it, if any.
proc lamhold::settling::load {folder run} {
    variable vectors
    set file [wavefile $folder $run]
    set wave [lamhold::bench::wave $file]
    set result [dict create file $file]
    foreach name $vectors {
        dict set result $name [lamhold::bench::column $wave $name $file]
    }
    set times [lamhold::bench::rising [dict get $result time] $file]

    # edges at the midpoint of the clock's swing
    set clock [dict get $result v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    set low [tcl::mathfunc::min {*}$clock]
    if {$high - $low < 1.0} {
        lamhold::bench::fail $file v(clk) [format "swings only from %.4g to %.4g V" $low $high]
    }
    set middle [expr {($high + $low) / 2}]
    set hold {}
    set rise {}
    foreach {time direction} [crossings $times $clock $middle] {
        if {$direction < 0} {
            set hold $time
        } else {
            set rise $time
            set hold {}
        }
    }
    if {$hold eq ""} {
        lamhold::bench::fail $file v(clk) "no falling edge after the last rising edge"
    }
    dict set result hold $hold
    dict set result rise $rise
    return $result
}

# Times at which values cross a level, each with +1 rising or -1 falling,
# interpolated linearly.
proc lamhold::settling::crossings {times values level} {
    set found {}
    set before {}
    foreach time $times value $values {
        if {$before ne ""} {
            lassign $before t0 v0
            if {($v0 < $level) != ($value < $level)} {
                set at [expr {$t0 + ($level - $v0) / ($value - $v0) * ($time - $t0)}]
                lappend found $at [expr {$value > $v0 ? 1 : -1}]
            }
        }
        set before [list $time $value]
    }
    return $found
}

# A vector of a run at a time, interpolated linearly, or an error naming
# the file and the vector where the run does not reach that time.
proc lamhold::settling::at {run name time} {
    set times [dict get $run time]
    set values [dict get $run $name]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        lamhold::bench::fail [dict get $run file] $name \
            [format "no value at %.4g ns, the run spans %.4g to %.4g ns" [expr {$time * 1e9}] \
                [expr {$first * 1e9}] [expr {$last * 1e9}]]
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time from start until a vector stays within band of target up to end, in
# s, or the length of the window where it is outside the band at the end.
proc lamhold::settling::settle {run name start end target band} {
    set points [list [list $start [at $run $name $start]]]
    foreach time [dict get $run time] value [dict get $run $name] {
        if {$time > $start && $time < $end} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $end [at $run $name $end]]

    set outside {}
    set index 0
    foreach point $points {
        if {abs([lindex $point 1] - $target) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside eq ""} {
        return 0.0
    }
    if {$outside == [llength $points] - 1} {
        return [expr {$end - $start}]
    }

    # the crossing of the edge of the band that was left last
    lassign [lindex $points $outside] t0 v0
    lassign [lindex $points $outside+1] t1 v1
    set e0 [expr {$v0 - $target}]
    set e1 [expr {$v1 - $target}]
    set edge [expr {$e0 > 0 ? $band : -$band}]
    return [expr {$t0 + ($edge - $e0) / ($e1 - $e0) * ($t1 - $t0) - $start}]
}

# Every figure of a run of the deck, from the wave files in its folder:
# times in ns, voltages in mV.
proc lamhold::settling::measure {folder} {
    variable runs
    variable references
    variable hold
    variable accuracy
    foreach run $runs {
        set wave($run) [load $folder $run]
    }

    # the references, read at the end of the hold, and M at the hold edge
    foreach run {plus minus} {
        set edge [dict get $wave($run) hold]
        set final($run) [at $wave($run) diff [expr {$edge + $hold}]]
        foreach channel {xp_m xn_m} {
            set settled($run,$channel) [at $wave($run) $channel $edge]
        }
    }
    set step [expr {$final(plus) - $final(minus)}]
    set band [expr {$accuracy * abs($step)}]
    if {$band == 0} {
        lamhold::bench::fail [dict get $wave(plus) file] diff "holds the same value as [file tail [dict get $wave(minus) file]]"
    }
    foreach channel {xp_m xn_m} {
        set span($channel) [expr {abs($settled(plus,$channel) - $settled(minus,$channel))}]
        if {$span($channel) == 0} {
            lamhold::bench::fail [dict get $wave(plus) file] $channel "holds the same value as [file tail [dict get $wave(minus) file]]"
        }
    }

    # the steps, each against the reference of its new input
    set result [dict create]
    set worst 0.0
    set acquisition 0.0
    set left 0.0
    foreach {run reference} $references {
        set edge [dict get $wave($run) hold]
        set end [expr {$edge + $hold}]
        set time [settle $wave($run) diff $edge $end $final($reference) $band]
        dict set result settle_${run}_ns [expr {1e9 * $time}]
        set worst [expr {max($worst, $time)}]
        dict set result final_${run}_mv [expr {1e3 * ([at $wave($run) diff $end] - $final($reference))}]

        set start [dict get $wave($run) rise]
        if {$start eq ""} {
            lamhold::bench::fail [dict get $wave($run) file] v(clk) "no rising edge before the hold edge"
        }
        foreach channel {xp_m xn_m} {
            set target $settled($reference,$channel)
            set time [settle $wave($run) $channel $start $edge $target [expr {$accuracy * $span($channel)}]]
            set acquisition [expr {max($acquisition, $time)}]
            set left [expr {max($left, abs([at $wave($run) $channel $edge] - $target))}]
        }
    }
    dict set result settle_ns [expr {1e9 * $worst}]
    dict set result band_mv [expr {1e3 * $band}]
    dict set result step_mv [expr {1e3 * $step}]
    dict set result acquisition_ns [expr {1e9 * $acquisition}]
    dict set result acquisition_left_mv [expr {1e3 * $left}]
    return $result
}

# The figures as the post script prints them, one name = number a line.
proc lamhold::settling::report {figures} {
    set lines {}
    foreach name {settle_ns settle_rise_ns settle_fall_ns band_mv step_mv final_rise_mv final_fall_mv
            acquisition_ns acquisition_left_mv} {
        lappend lines [format "%s = %.6g" $name [dict get $figures $name]]
    }
    return [join $lines \n]
}

# Runs the deck on a netlist at a corner in its own folder, then reads its
# waves. Returns the deck's figures and the post script's together. The
# deck's second reading fails where the output never stays in the band,
# which is a result here and not a broken run, so those measures alone are
# let through.
proc lamhold::settling::run {netlist corner folder} {
    variable root
    variable deck
    variable may_fail
    set text [lamhold::spice::deck [file join $root $deck] $netlist $corner]
    return [dict merge [lamhold::spice::run $text $folder $may_fail] [measure $folder]]
}
