source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [run_folder rc_sampler]
file delete -force $folder
file mkdir $folder

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$value against $expected"
}

# The netlisted bench with an ideal switch in place of S2's nfet half: a
# conductance of 1 mS times the gate's share of VDD, into 1 pF, behind
# 1 mohm of source resistance, so tau1 is 1 ns. Its header gives VDD only.
set bench [file join $root build benches rc_sampler.spice]
proc stand_in {{gate {}}} {
    global bench folder
    set channel [open $bench]
    set text [read $channel]
    close $channel
    set map [list \
        {^XMS c g d 0 sky130_fd_pr__nfet_g5v0d10v5[^\n]*(\n\+[^\n]*)*} "BSW d c I='(v(d)-v(c))*v(g)/(vdd*1000)'" \
        {^XCH c 0 sky130_fd_pr__cap_mim_m3_1[^\n]*} "CH c 0 1p"]
    if {$gate ne {}} {
        lappend map {^VG g 0 [^\n]*} $gate
    }
    foreach {pattern line} $map {
        if {[regsub -line -- $pattern $text [string map {& \\& \\ \\\\} $line] text] != 1} {
            error "$bench: no line matches '$pattern'"
        }
    }
    set name [expr {$gate eq {} ? "stand_in.spice" : "gate_edge.spice"}]
    return [write_file [file join $folder $name] $text]
}
set header ".param vdd=3.3"
set level 1.5
set resistance 1e-3
set sizes [lamhold::sizes::read $handset]

# the band of a row of signoff/sha.toml, as a figure of the run is held to it
proc band {row key} {
    set channel [open signoff/sha.toml]
    set text [read $channel]
    close $channel
    if {![regexp "name = \"$row\"\[^\\\[\]*\\m$key = (\[0-9.eE+-\]+)" $text -> value]} {
        error "signoff/sha.toml: row $row: no $key"
    }
    return $value
}

# the stand-in held on and its reference, run once for every case
proc held_stand_in {} {
    global held_result bench header level resistance sizes folder
    if {![info exists held_result]} {
        set held_result [lamhold::rc_sampler::held_on [stand_in] $header $level $resistance $sizes \
            [file join $folder held]]
    }
    return $held_result
}
proc reference_stand_in {} {
    global reference_result header level resistance sizes folder
    if {![info exists reference_result]} {
        set reference_result [lamhold::rc_sampler::reference_run [stand_in] $header $level $resistance $sizes \
            [dict get [held_stand_in] tau1] [file join $folder reference]]
    }
    return $reference_result
}
proc sweep_stand_in {ratio name} {
    global header level resistance sizes folder
    return [lamhold::rc_sampler::sweep_run [stand_in] $header $level $resistance $sizes \
        [dict get [held_stand_in] tau1] $ratio [reference_stand_in] [file join $folder $name]]
}

# the ideal-switch stand-in (review RV17)

test rc_sampler-1.1 {the stand-in held on reads tau1 = 1 ns, and the .ac's 3 dB frequency is 1/(2 pi tau1)} -body {
    set held [held_stand_in]
    list [near [dict get $held tau1] 1e-9 1e-3] \
        [near [expr {2 * acos(-1) * [dict get $held f3db] * [dict get $held tau1]}] 1.0 5e-3]
} -result {1 1}

test rc_sampler-1.2 {the stand-in at tau2 = 1.5 ns reads t_r = 1.12 ns within 1 % and a plateau of 0.777} -body {
    set point [sweep_stand_in 1.5 sweep]
    list [near [dict get $point rise] 1.1205e-9 0.01] [format %.3f [dict get $point plateau]] \
        [near [dict get $point rise] [dict get $point rise_eq10] 0.01]
} -result {1 0.777 1}

# The gate-edge form: the switch tracks, and its gate falls over tau2, so
# that its conductance falls linearly to nothing; no reset. By hand, the
# held share is 1 - exp(-(tau2 - t)^2/(2 tau2 tau1)) for a step t before
# the close within the edge, and 1 - exp(-(t - tau2/2)/tau1) before it:
# 10 % at 0.562 ns and 90 % at 3.053 ns, t_r = 2.49 ns.
test rc_sampler-1.3 {the gate-edge form reads t_r of about 2.49 ns and fails the rc_rise row} -setup {
    set saved $lamhold::rc_sampler::track
    set lamhold::rc_sampler::track 10.0
} -body {
    set tau1 [dict get [held_stand_in] tau1]
    set timing [lamhold::rc_sampler::timing $tau1 [expr {1.5 * $tau1}]]
    dict set timing reset 0
    set low [expr {[dict get $timing hold] + 0.02 * $tau1}]
    set gate "VG g 0 pulse({vdd} 0 {t_gate} {tau2} {edge} [format %.12g $low] {per})"
    set file [stand_in $gate]
    lamhold::spice::run [lamhold::rc_sampler::deck $file $header $level $resistance $sizes $timing] \
        [file join $folder gate_edge]
    set found [lamhold::rc_sampler::trace [lamhold::rc_sampler::held [file join $folder gate_edge rc_sampler.txt] \
        $timing] $timing [file join $folder gate_edge]]
    set point [dict create rise [dict get $found rise] rise_eq10 [lamhold::equations::rise_time $tau1 [expr {1.5 * $tau1}]]]
    list [near [dict get $found rise] 2.49e-9 0.01] [expr {[lamhold::rc_sampler::rise_error $point] > [band rc_rise max]}]
} -cleanup {
    set lamhold::rc_sampler::track $saved
} -result {1 1}

test rc_sampler-1.4 {windows 5 % short of and past 11 ln 2 leave more and less than 2^-11, as exp(-tau2/tau1) gives} -body {
    lassign [lamhold::rc_sampler::settling_pair] short past
    set results {}
    foreach ratio [list $short $past] name {short past} {
        set point [sweep_stand_in $ratio $name]
        set lsb [lamhold::rc_sampler::lsb $point]
        lappend results [expr {$name eq "short" ? $lsb > 1 : $lsb < 1}] \
            [near $lsb [expr {exp(-$ratio) * 2048}] 0.02]
    }
    set results
} -result {1 1 1 1}

test rc_sampler-1.5 {the pair lies 5 % either side of (N + 1) ln 2 for N = 10} -body {
    lmap ratio [lamhold::rc_sampler::settling_pair] {format %.4f $ratio}
} -result {7.2434 8.0058}

# the worst of each comparison, in both orders

proc point {ratio rise rise_eq10 plateau plateau_eq3 {plateau_eq11 0.5}} {
    return [dict create ratio $ratio tau1 1e-9 tau2 [expr {$ratio * 1e-9}] resistance 50 rise $rise \
        rise_eq10 $rise_eq10 plateau $plateau plateau_eq3 $plateau_eq3 plateau_eq11 $plateau_eq11 times {} shares {}]
}
proc result {sweeps {series {}}} {
    if {$series eq {}} {
        set series [list [point 1 1e-9 1e-9 0.5 0.5 0.5]]
    }
    return [dict create level 1.5 tau1 1e-9 f3db [expr {1 / (2 * acos(-1) * 1e-9)}] capacitance 1e-12 \
        resistance 950 held_gain 1.0 sweeps $sweeps series $series]
}
lassign [lamhold::rc_sampler::settling_pair] short past
# the settling pair, each read at the bandwidth of the .ac
set rise_rc [expr {log(9) * 1e-9}]
set settle [list [point $short $rise_rc $rise_rc 0.999 0.999] [point $past $rise_rc $rise_rc 0.9999 0.9999]]

test rc_sampler-2.1 {the worst rise error is picked in either order, with its ratio} -body {
    set a [point 0.5 1.03e-9 1e-9 0.4 0.4]
    set b [point 1.5 0.96e-9 1e-9 0.7 0.7]
    lmap order [list [list $a $b] [list $b $a]] {
        set figures [lamhold::rc_sampler::compare [result [concat $order $settle]] case]
        format "%.2f %.1f" [dict get $figures rise_error_pct] [dict get $figures rise_worst_ratio]
    }
} -result {{4.00 1.5} {4.00 1.5}}

test rc_sampler-2.2 {the worst plateau error is picked in either order, in points of the step} -body {
    set a [point 0.5 1e-9 1e-9 0.40 0.39]
    set b [point 1.5 1e-9 1e-9 0.70 0.72]
    lmap order [list [list $a $b] [list $b $a]] {
        set figures [lamhold::rc_sampler::compare [result [concat $order $settle]] case]
        format "%.2f %.1f" [dict get $figures plateau_error_pts] [dict get $figures plateau_worst_ratio]
    }
} -result {{2.00 1.5} {2.00 1.5}}

# ln 9/(2 pi t_r) against f3db = 1/(2 pi 1 ns): t_r = ln 9 ns reads 0 %
test rc_sampler-2.3 {the bandwidth is judged at tau2/tau1 of 5 and more only, the worst in either order} -body {
    set a [point 5 [expr {log(9) * 1e-9 / 1.03}] 1e-9 0.99 0.99]
    set b [point 8 [expr {log(9) * 1e-9 / 0.98}] 1e-9 0.99 0.99]
    set c [point 1.5 [expr {log(9) * 1e-9 / 2}] 1e-9 0.7 0.7]
    lmap order [list [list $a $b $c] [list $c $b $a]] {
        set figures [lamhold::rc_sampler::compare [result [concat $order $settle]] case]
        format "%.2f %.1f" [dict get $figures bw_error_pct] [dict get $figures bw_worst_ratio]
    }
} -result {{3.00 5.0} {3.00 5.0}}

test rc_sampler-2.4 {the worst strobe error is picked in either order, and the spread of the rise times} -body {
    set a [point 1 1.0e-9 1e-9 0.62 0.62 0.63]
    set b [point 2 1.1e-9 1e-9 0.86 0.86 0.845]
    lmap order [list [list $a $b] [list $b $a]] {
        set figures [lamhold::rc_sampler::compare [result [concat [list [point 1.5 1e-9 1e-9 0.7 0.7]] $settle] $order] case]
        format "%.2f %.1f %.3f" [dict get $figures strobe_error_pts] [dict get $figures strobe_worst_ratio] \
            [dict get $figures strobe_rise_spread_pct]
    }
} -result {{1.50 2.0 9.524} {1.50 2.0 9.524}}

test rc_sampler-2.5 {the settling pair's errors are 1 - S in units of 2^-11} -body {
    set figures [lamhold::rc_sampler::compare [result [concat [list [point 1.5 1e-9 1e-9 0.7 0.7]] $settle]] case]
    format "%.3f %.3f" [dict get $figures settle_short_lsb] [dict get $figures settle_past_lsb]
} -result {2.048 0.205}

test rc_sampler-2.6 {no sweep at tau2/tau1 of 5 or more fails, naming the figure} -body {
    failure {lamhold::rc_sampler::compare [result [list [point 1.5 1e-9 1e-9 0.7 0.7] [point 3 1e-9 1e-9 0.9 0.9]]] case}
} -result {case: bw_error_pct: no points to judge}

test rc_sampler-2.7 {a sweep without the headline's ratio fails, naming it} -body {
    failure {lamhold::rc_sampler::compare [result [concat [list [point 2 1e-9 1e-9 0.8 0.8]] $settle]] case}
} -result {case: ratio: no point at tau2/tau1 = 1.5}

test rc_sampler-2.8 {a figure that is not a number fails, naming it} -body {
    failure {lamhold::rc_sampler::compare [result [concat [list [point 1.5 1e-9 1e-9 0.7 nan]] $settle]] case}
} -match glob -result {case: plateau_error_pts: *}

# the records: missing, garbled, short, at the wrong times

proc sweep_timing {} {
    return [lamhold::rc_sampler::timing 1e-9 1.5e-9]
}
proc held_record {file timing {values {}}} {
    set count [dict get $timing count]
    set lines [list "time v(c)"]
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {$values eq {} ? 1.5 : [lindex $values $index]}]
        lappend lines [format "%.15e %.15e" [expr {[dict get $timing tstart] + $index * [dict get $timing per]}] $value]
    }
    write_file $file [join $lines \n]\n
}

test rc_sampler-3.1 {a missing record fails, naming the file} -body {
    failure {lamhold::rc_sampler::held [file join $folder none.txt] [sweep_timing]}
} -result {none.txt: file: cannot be read}

test rc_sampler-3.2 {a garbled record fails, naming the file and the line} -body {
    write_file [file join $folder garbled.txt] "time v(c)\n1e-9 1.5\n2e-9 one\n"
    failure {lamhold::rc_sampler::held [file join $folder garbled.txt] [sweep_timing]}
} -match glob -result {garbled.txt: line 3: *}

test rc_sampler-3.3 {a record one held value short fails, and one over is read without its last} -body {
    set timing [sweep_timing]
    held_record [file join $folder full.txt] $timing
    set short [failure {lamhold::rc_sampler::held [file join $folder full.txt] [dict replace $timing count [expr {[dict get $timing count] + 2}]]}]
    set over [llength [lamhold::rc_sampler::held [file join $folder full.txt] [dict replace $timing count [expr {[dict get $timing count] - 1}] times [lrange [dict get $timing times] 0 end-1]]]]
    list $short [expr {$over == [dict get $timing count] - 1}]
} -match glob -result {{full.txt: v(c): expected * held values, one a period, got *} 1}

test rc_sampler-3.4 {a record whose held values are off their periods fails} -body {
    set timing [sweep_timing]
    held_record [file join $folder late.txt] [dict replace $timing tstart [expr {[dict get $timing tstart] + 1e-11}]]
    failure {lamhold::rc_sampler::held [file join $folder late.txt] $timing}
} -match glob -result {late.txt: time: held value 1 at *}

# the levels, just inside and just past their limits

proc levels_case {plateau_spread baseline_spread {step 5e-3}} {
    set timing [sweep_timing]
    set points {}
    set index 0
    foreach time [dict get $timing times] {
        if {$time >= [dict get $timing tau2] + [dict get $timing lead] - [dict get $timing plateau]} {
            set value [expr {1.5 + $step + ($index % 2) * $plateau_spread}]
        } elseif {$time < 0} {
            set value [expr {1.5 + ($index % 2) * $baseline_spread}]
        } else {
            set value [expr {1.5 + $step * (1 - exp(-$time / 1e-9))}]
        }
        lappend points [list $time $value]
        incr index
    }
    return [lamhold::rc_sampler::levels $points $timing case]
}

test rc_sampler-4.1 {a plateau or a baseline that spreads just past 0.2 % of the step fails, one just inside does not} -body {
    set limit [expr {$lamhold::rc_sampler::flat * $lamhold::rc_sampler::step}]
    list [dict exists [levels_case [expr {0.99 * $limit}] [expr {0.99 * $limit}]] span] \
        [failure {levels_case [expr {1.01 * $limit}] 0}] [failure {levels_case 0 [expr {1.01 * $limit}]}]
} -match glob -result {1 {case: plateau: not flat: *} {case: baseline: not flat: *}}

test rc_sampler-4.2 {a held step just under a tenth of the input step fails, one just over does not} -body {
    set step $lamhold::rc_sampler::step
    list [dict exists [levels_case 0 0 [expr {0.101 * $step}]] span] [failure {levels_case 0 0 [expr {0.099 * $step}]}]
} -match glob -result {1 {case: plateau: the held step is *, less than a tenth of the input step}}

test rc_sampler-4.3 {a sweep with fewer than two plateau values fails} -body {
    set timing [sweep_timing]
    set points [lmap time [dict get $timing times] {list $time 1.5}]
    failure {lamhold::rc_sampler::levels [lrange $points end-3 end] $timing case}
} -result {case: plateau: 0 held values, fewer than 2}

test rc_sampler-4.4 {a trace that never reaches 90 % fails} -body {
    failure {lamhold::rc_sampler::crossing {0 1 2} {0.0 0.5 0.8} 0.9 case}
} -result {case: crossing: never rises through 0.9}

test rc_sampler-4.5 {the crossing is interpolated between the points about it, the first of two} -body {
    format %.3f [lamhold::rc_sampler::crossing {0 1 2 3 4} {0.0 0.2 0.0 0.4 1.0} 0.1 case]
} -result 0.500

# the run held on

proc held_wave {file final tail_move} {
    set timing [lamhold::rc_sampler::held_timing]
    set lines [list "time v(c)"]
    set start [dict get $timing start]
    set end [dict get $timing tstop]
    for {set time 0.0} {$time <= $end + 1e-15} {set time [expr {$time + 4e-11}]} {
        if {$time < $start} {
            set value 1.5
        } else {
            set value [expr {1.5 + $final * (1 - exp(-($time - $start) / 1e-9)) + $tail_move * ($time - $start) / ($end - $start)}]
        }
        lappend lines [format "%.15e %.15e" $time $value]
    }
    write_file $file [join $lines \n]\n
    return $timing
}

test rc_sampler-5.1 {tau1 is the 10 to 90 % rise over ln 9 of a settled step} -body {
    set timing [held_wave [file join $folder held_wave.txt] 5e-3 0]
    near [dict get [lamhold::rc_sampler::held_tau [file join $folder held_wave.txt] $timing] tau1] 1e-9 2e-3
} -result 1

test rc_sampler-5.2 {a step still moving by more than 1e-4 of itself at the end fails, one moving less does not} -body {
    set limit [expr {$lamhold::rc_sampler::settled * $lamhold::rc_sampler::step}]
    set timing [held_wave [file join $folder creeping.txt] 5e-3 [expr {1.2 * $limit / $lamhold::rc_sampler::held_tail}]]
    set moving [failure {lamhold::rc_sampler::held_tau [file join $folder creeping.txt] $timing}]
    held_wave [file join $folder still.txt] 5e-3 [expr {0.8 * $limit / $lamhold::rc_sampler::held_tail}]
    list $moving [dict exists [lamhold::rc_sampler::held_tau [file join $folder still.txt] $timing] tau1]
} -match glob -result {{creeping.txt: v(c): not settled: *} 1}

test rc_sampler-5.3 {a step that does not raise the node fails} -body {
    set timing [held_wave [file join $folder flat.txt] 0 0]
    failure {lamhold::rc_sampler::held_tau [file join $folder flat.txt] $timing}
} -result {flat.txt: v(c): the step does not raise the node}

# the times

test rc_sampler-6.1 {a time of nothing or not a number, or an unknown mode, is refused} -body {
    list [failure {lamhold::rc_sampler::timing 0 1e-9}] [failure {lamhold::rc_sampler::timing 1e-9 x}] \
        [failure {lamhold::rc_sampler::timing 1e-9 1e-9 both}]
} -result {{timing: tau1: expected a time above 0, got '0'} {timing: tau2: expected a time above 0, got 'x'} {timing: mode: expected sweep or reference, got 'both'}}

test rc_sampler-6.2 {a sweep's edges, from the plateau to the baseline, are tau1/25 apart, and the period and the reading whole picoseconds} -body {
    set timing [lamhold::rc_sampler::timing 0.3127e-9 [expr {1.5 * 0.3127e-9}]]
    set times [dict get $timing times]
    set steps [lsort -unique [lmap a [lrange $times 0 end-1] b [lrange $times 1 end] {format %.6f [expr {1e9 * ($a - $b)}]}]]
    list $steps [expr {[lindex $times 0] > [dict get $timing tau2]}] [expr {[lindex $times end] < -[dict get $timing hold]}] \
        [expr {abs(round([dict get $timing per] / 1e-12) * 1e-12 - [dict get $timing per]) < 1e-18}] \
        [expr {abs(round([dict get $timing tstart] / 1e-12) * 1e-12 - [dict get $timing tstart]) < 1e-18}]
} -result {0.012508 1 1 1 1}

# the command

test rc_sampler-7.1 {an unknown corner fails with its name} -body {
    set channel [open "|[list tclsh bin/lamhold rc_sampler nokit] 2>@1"]
    set output [read $channel]
    list [catch {close $channel}] [string trim $output]
} -result {1 {lamhold rc_sampler: unknown corner 'nokit'}}

test rc_sampler-7.2 {without a corner and outside signoff it fails, naming what is not set} -body {
    set saved [array get env SIGNOFF_*]
    foreach {name -} $saved {unset env($name)}
    set channel [open "|[list tclsh bin/lamhold rc_sampler] 2>@1"]
    set output [read $channel]
    set code [catch {close $channel}]
    array set env $saved
    list $code [string trim $output]
} -result {1 {lamhold rc_sampler: SIGNOFF_CORNER is not set; give CORNER}}

test rc_sampler-7.3 {a level deck without vcm= fails, naming the file and the key} -setup {
    set saved $lamhold::rc_sampler::level_deck
    set lamhold::rc_sampler::level_deck tests/cases/vb2_no_vcm.sp
} -body {
    failure {lamhold::rc_sampler::level build/netlist/sha.spice [lamhold::spice::header tt] $sizes [file join $folder level]}
} -cleanup {
    set lamhold::rc_sampler::level_deck $saved
} -match glob -result {*tests/cases/vb2_no_vcm.sp: no vcm= on a .param line}

cleanupTests
