# Equivalent-time step response of the bare RC sampler of
# benches/rc_sampler.sch, S2's nfet half into C_H from a source resistance,
# held to the two time constants of "Fundamental Design Consideration of
# Sampling Circuit" (Sections III to V)

namespace eval lamhold::rc_sampler {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck build/benches/rc_sampler.spice

    # the deck that gives the level of the switch, V_B2
    variable level_deck benches/vb2.sp

    # what the deck writes into its run folder: v(c) once a period, or on a
    # fine grid where the switch is held on
    variable output rc_sampler.txt

    # the input step, V: small, so that the switch keeps the on-resistance
    # of its level, and the source resistance, ohm
    variable step 5e-3
    variable source 50.0

    # the source resistance added for the second run held on, which gives
    # the capacitance at the node, ohm
    variable added 1000.0

    # held values per tau1 of equivalent time
    variable density 25

    # periods of each kind in a reference
    variable repeats 3

    # the step in which the period and the first reading are given, s
    variable grain 1e-12

    # a period, in tau1: the edges of the gate and the input, the gap
    # between the end of the reset and the opening of the window, the span
    # of the plateau (steps while the reset is on), the wait from the
    # close to the reading, and the span of the baseline (steps after the
    # reading)
    variable edge 0.01
    variable gap 0.05
    variable plateau 0.5
    variable wait 0.05
    variable baseline 0.3

    # more lead ahead of the plateau, in tau1: none in the bench, whose
    # reset ends just before the window; a form that tracks up to its
    # window needs it to reach its plateau
    variable track 0.0

    # the run held on: the step's time, the run's length and its grid, s
    variable held_start 1e-9
    variable held_span 40e-9
    variable held_grid 4e-12

    # the last part of the run held on over which v(c) must stay within
    # this share of the step
    variable held_tail 0.1
    variable settled 1e-4

    # the plateau and the baseline must each be flat within this share of
    # the input step
    variable flat 2e-3

    # tau2/tau1 of the sweep, the point whose figures head the report, the
    # window of the reference (fully settled), the bits of the settling
    # condition and how far short of and past it the pair of windows lies
    variable ratios {0.5 1 1.5 2 3 5}
    variable headline 1.5
    variable reference 25.0
    variable bits 10
    variable margin 0.05

    # the bandwidth is compared with the .ac at tau2/tau1 of at least this
    variable wide 5.0

    # tau2/tau1 of the series at one rise time (eq. 11)
    variable strobe {1 1.25 1.5 1.75 2}
}

proc lamhold::rc_sampler::fail {source key message} {
    return -code error -errorcode {LAMHOLD RC_SAMPLER} "$source: $key: $message"
}

# The times of a deck with the switch pulsed for tau2 (s) at tau1 (s). A
# sweep moves the input's edge by tau1/density of equivalent time each
# period; a reference steps the input in every other period only, so its
# held values are the plateau and the baseline in turn. A dict of the
# deck's parameters, and those the analysis reads, with the equivalent time
# of each held value (the time from the input's edge to the close of the
# window, and -1 s for a period without a step).
proc lamhold::rc_sampler::timing {tau1 tau2 {mode sweep}} {
    variable edge
    variable gap
    variable plateau
    variable wait
    variable baseline
    variable density
    variable grain
    variable repeats
    variable track
    foreach {name value} [list tau1 $tau1 tau2 $tau2] {
        if {![string is double -strict $value] || $value <= 0} {
            fail timing $name "expected a time above 0, got '$value'"
        }
    }
    set u [expr {double($tau1)}]
    set e [expr {$edge * $u}]
    set g [expr {$gap * $u}]
    set lead [expr {$g + $e + ($plateau + $track) * $u}]
    set hold [expr {$e + $wait * $u}]
    set tail [expr {$hold + ($wait + $baseline) * $u}]
    set open [expr {$lead + 0.2 * $u}]
    set pw_in [expr {$tau2 + $lead + $hold + 0.1 * $u - $e}]

    # ngspice writes the times of the control block to six digits, so the
    # period and the first reading are whole picoseconds
    set read [expr {ceil(($open + $tau2 + $hold) / $grain) * $grain}]
    set hold [expr {$read - $open - $tau2}]
    set per [expr {ceil(($open + $tau2 + $tail + $pw_in + 0.2 * $u) / $grain) * $grain}]

    set times {}
    switch -- $mode {
        sweep {
            set delta [expr {$u / $density}]
            set count [expr {int(floor(($tau2 + $lead + $tail) / $delta + 1e-9)) + 1}]
            for {set index 0} {$index < $count} {incr index} {
                lappend times [expr {$tau2 + $lead - $index * $delta}]
            }
        }
        reference {
            set delta $per
            set count [expr {2 * $repeats}]
            for {set index 0} {$index < $repeats} {incr index} {
                lappend times [expr {$tau2 + $lead}] -1.0
            }
        }
        default {
            fail timing mode "expected sweep or reference, got '$mode'"
        }
    }
    return [dict create held 0 reset 1 edge $e tau2 $tau2 per $per delta $delta \
        t_in [expr {$open - $lead - $e / 2}] pw_in $pw_in \
        t_gate [expr {$open - $e / 2}] \
        t_reset [expr {$open - $g - $e / 2}] reset_off [expr {$read + $wait * $u - ($open - $g) - $e}] \
        tstep $per tstart $read tstop [expr {$read + ($count - 0.5) * $per}] tmax [expr {$u / 20}] \
        tau1 $u count $count times $times lead $lead plateau [expr {$plateau * $u}] hold $hold tail $tail]
}

# The times of the deck with the switch held on: one step, a fine grid.
proc lamhold::rc_sampler::held_timing {} {
    variable held_start
    variable held_span
    variable held_grid
    set e 1e-12
    return [dict create held 1 reset 0 edge $e tau2 1e-9 per [expr {4 * $held_span}] delta 0 \
        t_in [expr {$held_start - $e / 2}] pw_in [expr {2 * $held_span}] t_gate 0 t_reset 0 reset_off 1e-9 \
        tstep $held_grid tstart 0 tstop [expr {$held_start + $held_span}] tmax $held_grid \
        start $held_start]
}

# The deck's parameter lines: the level, the step, the source resistance,
# the sizes of S2's nfet half and C_H, and the times.
proc lamhold::rc_sampler::parameters {level resistance sizes timing} {
    variable step
    set s2 [dict get $sizes channel s2]
    set ch [dict get $sizes channel ch]
    set values [list v0 $level dv $step rs $resistance \
        s2_w [expr {[dict get $s2 w] * [dict get $s2 nf]}] s2_l [dict get $s2 l] s2_nf [dict get $s2 nf] \
        ch_w [dict get $ch w] ch_l [dict get $ch l]]
    foreach name {held reset edge tau2 per delta t_in pw_in t_gate t_reset reset_off tstep tstart tstop tmax} {
        lappend values $name [dict get $timing $name]
    }
    set line .param
    foreach {name value} $values {
        append line " $name=[format %.12g $value]"
    }
    return $line
}

# The deck: the bench with the header and the parameter line after its title.
proc lamhold::rc_sampler::deck {bench header level resistance sizes timing} {
    return [lamhold::spice::assemble $bench [list $header [parameters $level $resistance $sizes $timing]]]
}

# The columns of the record: time and v(c).
proc lamhold::rc_sampler::record {file} {
    set wave [lamhold::bench::wave $file]
    set times [lamhold::bench::column $wave time $file]
    set values [lamhold::bench::column $wave v(c) $file]
    return [list $times $values]
}

# tau1 (s) from the 10 to 90 % rise of the run held on, over ln 9, with the
# level before the step and the final value. Fails where the wave has not
# settled by its end, or never crosses a level.
proc lamhold::rc_sampler::held_tau {file timing} {
    variable held_tail
    variable settled
    variable step
    lassign [record $file] times values
    set start [dict get $timing start]
    set end [lindex $times end]
    set before {}
    set last {}
    foreach time $times value $values {
        if {$time < $start} {
            lappend before $value
        } elseif {$time >= $end - $held_tail * ($end - $start)} {
            lappend last $value
        }
    }
    if {[llength $before] < 2 || [llength $last] < 2} {
        fail $file v(c) "too few points before the step or in the last part of the run"
    }
    set initial [mean $before]
    set final [lindex $values end]
    set spread [expr {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last]}]
    if {$spread > $settled * $step} {
        fail $file v(c) "not settled: it moves by [format %.3g $spread] V over the last part of the run"
    }
    set rise [expr {$final - $initial}]
    if {$rise <= 0} {
        fail $file v(c) "the step does not raise the node"
    }
    set crossings {}
    foreach share {0.1 0.9} {
        set level [expr {$initial + $share * $rise}]
        lappend crossings [crossing $times $values $level $file]
    }
    lassign $crossings t10 t90
    return [dict create tau1 [expr {($t90 - $t10) / log(9)}] rise [expr {$t90 - $t10}] initial $initial final $final]
}

# The first time at which values rise through a level, by linear
# interpolation; fails where they never do.
proc lamhold::rc_sampler::crossing {times values level source} {
    foreach {time sense} [lamhold::settling::crossings $times $values $level] {
        if {$sense > 0} {
            return $time
        }
    }
    fail $source crossing "never rises through [format %.6g $level]"
}

# The held values of a pulsed run, one a period, each with its equivalent
# time. ngspice's linearize adds a point at or past the end of the run,
# which is left out.
proc lamhold::rc_sampler::held {file timing} {
    lassign [record $file] times values
    set count [dict get $timing count]
    if {[llength $values] ni [list $count [expr {$count + 1}]]} {
        fail $file v(c) "expected $count held values, one a period, got [llength $values]"
    }
    set per [dict get $timing per]
    set start [dict get $timing tstart]
    set points {}
    foreach time [lrange $times 0 $count-1] value [lrange $values 0 $count-1] equivalent [dict get $timing times] {
        set index [llength $points]
        set expected [expr {$start + $index * $per}]
        if {abs($time - $expected) > 1e-6 * $per} {
            fail $file time "held value [expr {$index + 1}] at $time s, expected $expected s"
        }
        lappend points [list $equivalent $value]
    }
    return $points
}

# The plateau (the earliest steps, which come while the reset is on) and
# the baseline (steps after the reading, or none) of a pulsed run, each the
# mean of its held values, and the points from the close of the window on.
proc lamhold::rc_sampler::levels {points timing source} {
    variable flat
    variable step
    set first [expr {[dict get $timing tau2] + [dict get $timing lead]}]
    set plateau {}
    set baseline {}
    set inside {}
    foreach point $points {
        lassign $point time value
        if {$time >= $first - [dict get $timing plateau] - 1e-15} {
            lappend plateau $value
        } elseif {$time <= -[dict get $timing hold] - 1e-15} {
            lappend baseline $value
        }
        if {$time >= 0} {
            lappend inside $point
        }
    }
    foreach {name list} [list plateau $plateau baseline $baseline] {
        if {[llength $list] < 2} {
            fail $source $name "[llength $list] held values, fewer than 2"
        }
        set spread [expr {[tcl::mathfunc::max {*}$list] - [tcl::mathfunc::min {*}$list]}]
        if {$spread > $flat * $step} {
            fail $source $name "not flat: its held values spread over [format %.3g $spread] V"
        }
    }
    set high [mean $plateau]
    set low [mean $baseline]
    set span [expr {$high - $low}]
    if {$span <= 0.1 * $step} {
        fail $source plateau "the held step is [format %.3g $span] V, less than a tenth of the input step"
    }
    return [dict create plateau $high baseline $low span $span inside $inside]
}

# The levels of a sweep and its trace from the close on, each value less
# the baseline over the held step, with its 10 to 90 % rise time.
proc lamhold::rc_sampler::trace {points timing source} {
    set found [levels $points $timing $source]
    set times {}
    set shares {}
    foreach point [lsort -real -index 0 [dict get $found inside]] {
        lassign $point time value
        lappend times $time
        lappend shares [expr {($value - [dict get $found baseline]) / [dict get $found span]}]
    }
    set t10 [crossing $times $shares 0.1 $source]
    set t90 [crossing $times $shares 0.9 $source]
    dict unset found inside
    return [dict merge $found [dict create rise [expr {$t90 - $t10}] t10 $t10 t90 $t90 times $times shares $shares]]
}

proc lamhold::rc_sampler::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# The 10 to 90 % rise time over tau1 that eq. 10 gives at tau2/tau1.
proc lamhold::rc_sampler::rise_share {ratio} {
    return [lamhold::equations::rise_time 1.0 $ratio]
}

# tau2/tau1 of the pair of windows about the N-bit settling condition,
# (N + 1) ln 2 less and more the margin.
proc lamhold::rc_sampler::settling_pair {} {
    variable bits
    variable margin
    set ratio [lamhold::equations::settling_ratio $bits]
    return [list [expr {$ratio * (1 - $margin)}] [expr {$ratio * (1 + $margin)}]]
}

# Runs the deck held on at a source resistance: tau1 (s), the 3 dB
# frequency of its .ac (Hz), and its rise (s).
proc lamhold::rc_sampler::held_on {bench header level resistance sizes folder} {
    variable output
    set timing [held_timing]
    set figures [lamhold::spice::run [deck $bench $header $level $resistance $sizes $timing] $folder]
    set found [held_tau [file join $folder $output] $timing]
    dict set found f3db [lamhold::spice::figure $figures f3db_hz $folder/run.log]
    return $found
}

# Runs the reference at tau1 (s): the plateau and the baseline of a window
# of `reference` tau1.
proc lamhold::rc_sampler::reference_run {bench header level resistance sizes tau1 folder} {
    variable reference
    variable output
    set timing [timing $tau1 [expr {$reference * $tau1}] reference]
    lamhold::spice::run [deck $bench $header $level $resistance $sizes $timing] $folder
    return [levels [held [file join $folder $output] $timing] $timing $folder]
}

# Runs a sweep at tau1 (s) and tau2/tau1, and holds it to the reference:
# the plateau S is the held step over the reference's, and each point of
# the trace is S times its share. With eq. 10's rise time and eq. 3's
# plateau beside them.
proc lamhold::rc_sampler::sweep_run {bench header level resistance sizes tau1 ratio reference folder} {
    variable output
    set tau2 [expr {$ratio * $tau1}]
    set timing [timing $tau1 $tau2]
    lamhold::spice::run [deck $bench $header $level $resistance $sizes $timing] $folder
    set found [trace [held [file join $folder $output] $timing] $timing $folder]
    set plateau [expr {[dict get $found span] / [dict get $reference span]}]
    return [dict create ratio $ratio tau1 $tau1 tau2 $tau2 resistance $resistance \
        rise [dict get $found rise] rise_eq10 [lamhold::equations::rise_time $tau1 $tau2] \
        plateau $plateau plateau_eq3 [expr {1 - exp(-$ratio)}] \
        times [dict get $found times] shares [dict get $found shares]]
}

# Every run of the bench at a level (V) on the sizes: the switch held on at
# the source resistance and at it plus `added`, which give tau1, the .ac's
# bandwidth and C; the reference and the sweeps over `ratios` and the
# settling pair; and the series at one rise time, whose source resistance
# is set for each tau2/tau1 of `strobe` so that eq. 10 gives the rise of
# the greatest of them at the source resistance, each point with its own
# run held on and its own reference but that greatest, which is a point of
# the sweep. Returns a dict of the runs' figures.
proc lamhold::rc_sampler::measure {bench header level sizes folder} {
    variable source
    variable added
    variable ratios
    variable strobe
    variable step
    set base [held_on $bench $header $level $source $sizes [file join $folder held]]
    set more [held_on $bench $header $level [expr {$source + $added}] $sizes [file join $folder held_more]]
    set tau1 [dict get $base tau1]
    set capacitance [expr {([dict get $more tau1] - $tau1) / $added}]
    if {$capacitance <= 0} {
        fail $folder/held_more tau1 "no longer than at the source resistance, so C cannot be read"
    }
    set reference [reference_run $bench $header $level $source $sizes $tau1 [file join $folder reference]]
    set sweeps {}
    set index 0
    foreach ratio [concat $ratios [settling_pair]] {
        incr index
        lappend sweeps [sweep_run $bench $header $level $source $sizes $tau1 $ratio $reference \
            [file join $folder sweep$index]]
    }

    # tau1 of each point of the series from eq. 10 at the rise of the
    # greatest tau2/tau1 at the source resistance, and its resistance from C
    set greatest [tcl::mathfunc::max {*}$strobe]
    set rise [expr {$tau1 * [rise_share $greatest]}]
    set series {}
    set index 0
    foreach ratio $strobe {
        incr index
        set wanted [expr {$rise / [rise_share $ratio]}]
        set resistance [expr {$source + ($wanted - $tau1) / $capacitance}]
        set place [file join $folder strobe$index]

        # the greatest ratio is at the source resistance, whose runs are done
        if {$ratio == $greatest && [catch {at $sweeps $ratio $folder} point] == 0} {
            set own_tau1 $tau1
        } else {
            set own_tau1 [dict get [held_on $bench $header $level $resistance $sizes $place.held] tau1]
            set own [reference_run $bench $header $level $resistance $sizes $own_tau1 $place.reference]
            set point [sweep_run $bench $header $level $resistance $sizes $own_tau1 $ratio $own $place]
        }
        dict set point plateau_eq11 [expr {1 - exp(-[lamhold::equations::aperture $own_tau1 \
            [dict get $point rise]] / $own_tau1)}]
        lappend series $point
    }
    return [dict create level $level tau1 $tau1 f3db [dict get $base f3db] capacitance $capacitance \
        resistance [expr {$tau1 / $capacitance - $source}] held_gain [expr {[dict get $reference span] / $step}] \
        sweeps $sweeps series $series]
}

# The greatest of a figure over a list of points, as {value point}, where
# the figure is a command called with a point. The first of equals wins.
proc lamhold::rc_sampler::worst {points figure source key} {
    if {[llength $points] == 0} {
        fail $source $key "no points to judge"
    }
    set found {}
    foreach point $points {
        if {[catch {{*}$figure $point} value]} {
            fail $source $key "cannot be computed: $value"
        }
        if {![string is double -strict $value] || $value != $value} {
            fail $source $key "not a number: '$value'"
        }
        if {$found eq {} || $value > [lindex $found 0]} {
            set found [list $value $point]
        }
    }
    return $found
}

proc lamhold::rc_sampler::rise_error {point} {
    return [expr {100 * abs([dict get $point rise] / [dict get $point rise_eq10] - 1)}]
}

proc lamhold::rc_sampler::plateau_error {point} {
    return [expr {100 * abs([dict get $point plateau] - [dict get $point plateau_eq3])}]
}

proc lamhold::rc_sampler::strobe_error {point} {
    return [expr {100 * abs([dict get $point plateau] - [dict get $point plateau_eq11])}]
}

# The bandwidth of a point's rise time (0.35/t_r) against the .ac's 3 dB
# frequency, in %.
proc lamhold::rc_sampler::bandwidth_error {f3db point} {
    return [expr {100 * abs([lamhold::equations::bandwidth_hz [dict get $point rise]] / $f3db - 1)}]
}

# The error at the close of the window, 1 - S, in units of 2^-(N+1).
proc lamhold::rc_sampler::lsb {point} {
    variable bits
    return [expr {(1 - [dict get $point plateau]) * 2.0 ** ($bits + 1)}]
}

# The point of a list at tau2/tau1, or a failure naming the source.
proc lamhold::rc_sampler::at {points ratio source} {
    foreach point $points {
        if {abs([dict get $point ratio] - $ratio) <= 1e-9 * $ratio} {
            return $point
        }
    }
    fail $source ratio "no point at tau2/tau1 = $ratio"
}

# The figures of the runs: the point at `headline`, the worst of each
# comparison, the settling pair, and each point of the sweep and the
# series.
proc lamhold::rc_sampler::compare {result source} {
    variable headline
    variable wide
    variable bits
    set sweeps [dict get $result sweeps]
    set series [dict get $result series]
    set f3db [dict get $result f3db]
    set head [at $sweeps $headline $source]
    set figures [dict create \
        rise_ns [expr {1e9 * [dict get $head rise]}] \
        bw_mhz [expr {1e-6 * [lamhold::equations::bandwidth_hz [dict get $head rise]]}] \
        plateau [dict get $head plateau] \
        tau1_ns [expr {1e9 * [dict get $result tau1]}] \
        tau2_ns [expr {1e9 * [dict get $head tau2]}] \
        ratio [dict get $head ratio] \
        ac_bw_mhz [expr {1e-6 * $f3db}] \
        level_v [dict get $result level] \
        r_on_ohm [dict get $result resistance] \
        c_pf [expr {1e12 * [dict get $result capacitance]}] \
        held_gain [dict get $result held_gain]]

    lassign [worst $sweeps rise_error $source rise_error_pct] value point
    dict set figures rise_error_pct $value
    dict set figures rise_worst_ratio [dict get $point ratio]
    lassign [worst $sweeps plateau_error $source plateau_error_pts] value point
    dict set figures plateau_error_pts $value
    dict set figures plateau_worst_ratio [dict get $point ratio]
    set wides {}
    foreach point $sweeps {
        if {[dict get $point ratio] >= $wide} {
            lappend wides $point
        }
    }
    lassign [worst $wides [list bandwidth_error $f3db] $source bw_error_pct] value point
    dict set figures bw_error_pct $value
    dict set figures bw_worst_ratio [dict get $point ratio]

    lassign [settling_pair] short past
    dict set figures settle_short_lsb [lsb [at $sweeps $short $source]]
    dict set figures settle_past_lsb [lsb [at $sweeps $past $source]]
    dict set figures settle_short_eq_lsb [expr {exp(-$short) * 2.0 ** ($bits + 1)}]
    dict set figures settle_past_eq_lsb [expr {exp(-$past) * 2.0 ** ($bits + 1)}]

    lassign [worst $series strobe_error $source strobe_error_pts] value point
    dict set figures strobe_error_pts $value
    dict set figures strobe_worst_ratio [dict get $point ratio]
    set rises {}
    foreach point $series {
        lappend rises [dict get $point rise]
    }
    dict set figures strobe_rise_spread_pct [expr {100 * ([tcl::mathfunc::max {*}$rises] \
        - [tcl::mathfunc::min {*}$rises]) / [mean $rises]}]

    set index 0
    foreach point $sweeps {
        incr index
        foreach {name value} [list ratio [dict get $point ratio] rise_ns [expr {1e9 * [dict get $point rise]}] \
                rise_eq10_ns [expr {1e9 * [dict get $point rise_eq10]}] plateau [dict get $point plateau] \
                plateau_eq3 [dict get $point plateau_eq3]] {
            dict set figures sweep${index}_$name $value
        }
    }
    set index 0
    foreach point $series {
        incr index
        foreach {name value} [list ratio [dict get $point ratio] tau1_ns [expr {1e9 * [dict get $point tau1]}] \
                rs_ohm [dict get $point resistance] rise_ns [expr {1e9 * [dict get $point rise]}] \
                plateau [dict get $point plateau] plateau_eq11 [dict get $point plateau_eq11]] {
            dict set figures strobe${index}_$name $value
        }
    }
    return $figures
}

# The figures as the command prints them, one name = number a line.
proc lamhold::rc_sampler::report {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = [format %.6g $value]"
    }
    return [join $lines \n]
}

# The step response of a point beside eq. 3, one line a held value: the
# equivalent time in ns and in tau1, the held share times S, and eq. 3.
proc lamhold::rc_sampler::write_trace {file point} {
    set tau1 [dict get $point tau1]
    set tau2 [dict get $point tau2]
    set channel [open $file w]
    puts $channel "# written by bin/lamhold rc_sampler: the equivalent-time step response at tau2/tau1 = [dict get $point ratio]"
    puts $channel "t_ns t_over_tau1 s_measured s_eq3"
    foreach time [dict get $point times] share [dict get $point shares] {
        set model [expr {1 - exp(-min($time, $tau2) / $tau1)}]
        puts $channel [format "%.5f %.4f %.6f %.6f" [expr {1e9 * $time}] [expr {$time / $tau1}] \
            [expr {$share * [dict get $point plateau]}] $model]
    }
    close $channel
}

# The level of the switch: V_B2 of sha in acquisition (benches/vb2.sp) on
# a netlist under the header lines of a corner, with the common mode and
# IBIAS of the sizes, in its own folder.
proc lamhold::rc_sampler::level {netlist header sizes folder} {
    variable root
    variable level_deck
    set file [file join $root $level_deck]
    set text [lamhold::spice::assemble $file [list $header ".include [file normalize $netlist]"]]
    set levels [dict get $sizes levels]
    set text [lamhold::spice::substitute $text $file [list vcm [dict get $levels vcm_v] ibias [dict get $levels ibias_ua]u]]
    set figures [lamhold::spice::run $text $folder]
    set value [lamhold::spice::figure $figures vb2 $folder/run.log]
    if {!($value > 0 && $value < 10)} {
        fail $folder/run.log vb2 "expected a level of 0 to 10 V, got '$value'"
    }
    return $value
}

# bin/lamhold rc_sampler [CORNER [SIZES]]. Without a corner it is the
# signoff command bench, at SIGNOFF_CORNER with SIGNOFF_HEADER in
# SIGNOFF_DIR, and the level is V_B2 of the extracted block at
# SIGNOFF_NETLIST; with one, V_B2 of the schematic netlist.
proc lamhold::rc_sampler::main {arguments} {
    global env
    variable root
    variable deck
    variable headline
    if {[llength $arguments] > 2} {
        puts stderr [lamhold::usage]
        return 2
    }
    lassign $arguments corner sizesfile
    if {$sizesfile eq ""} {
        set sizesfile [file join $root build sha sizes.tcl]
    }
    if {$corner eq ""} {
        foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_NETLIST} {
            if {![info exists env($name)]} {
                puts stderr "lamhold rc_sampler: $name is not set; give CORNER"
                return 2
            }
        }
        set named $env(SIGNOFF_CORNER)
        set header signoff
        set netlist $env(SIGNOFF_NETLIST)
        set folder [file join $env(SIGNOFF_DIR) rc_sampler]
    } else {
        set named $corner
        set header $corner
        set netlist [file join $root build netlist sha.spice]
        set folder [file join $root build rc_sampler $corner]
    }
    if {[catch {
        if {![dict exists $lamhold::spice::corners $named]} {
            error "unknown corner '$named'"
        }
        set sizes [lamhold::sizes::read $sizesfile]
        set lines [lamhold::fit::header $header]
        set level [level $netlist $lines $sizes [file join $folder level]]
        set result [measure [file join $root $deck] $lines $level $sizes $folder]
        set figures [compare $result $folder]
        write_trace [file join $folder trace.txt] [at [dict get $result sweeps] $headline $folder]
    } message]} {
        puts stderr "lamhold rc_sampler: $message"
        return 1
    }
    puts [report $figures]
    return 0
}
