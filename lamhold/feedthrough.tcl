# Hold-mode feedthrough of sha from the record of benches/feedthrough.sch

namespace eval lamhold::feedthrough {
    # the record that the deck writes into its run folder, and its vectors
    variable record feedthrough.txt
    variable output vout
    variable input vin

    # the input tone, Hz
    variable tone 24e6

    # A record must span a whole number of tone periods within this
    # fraction of a period, and carry this many time points a period.
    variable slack 0.01
    variable fewest 32

    # points of the uniform grid, per period, and the harmonics of the
    # tone that are fitted with it
    variable grid 256
    variable harmonics 8

    # the input must be a clean tone: what the fit leaves of it, rms over
    # the tone's rms
    variable purity 0.01
}

proc lamhold::feedthrough::fail {file key message} {
    return -code error -errorcode {LAMHOLD FEEDTHROUGH} "$file: $key: $message"
}

# The time points of a record and the count of whole tone periods that
# they span. A record that is not a whole number of periods, runs back in
# time or has too few points fails naming the file.
proc lamhold::feedthrough::span {times file} {
    variable tone
    variable slack
    variable fewest
    set previous [lindex $times 0]
    set line 2
    foreach time [lrange $times 1 end] {
        incr line
        if {$time < $previous} {
            fail $file "line $line" "time $time runs back from $previous"
        }
        set previous $time
    }
    set cycles [expr {([lindex $times end] - [lindex $times 0]) * $tone}]
    set periods [expr {round($cycles)}]
    if {$periods < 1 || abs($cycles - $periods) > $slack} {
        fail $file record [format "spans %.4f periods of %g MHz, not a whole number" $cycles [expr {$tone / 1e6}]]
    }
    if {[llength $times] < $fewest * $periods} {
        fail $file record "[llength $times] time points over $periods periods, fewer than $fewest a period"
    }
    return $periods
}

# Values of a waveform on the uniform grid of `count` points from `start`
# at `step`, by linear interpolation between its time points. A grid point
# past the last time point takes the last value, which the span check keeps
# within a small fraction of a period.
proc lamhold::feedthrough::resample {times values start step count} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$t1 <= $t0 || $time >= $t1} {
            lappend result [expr {$time >= $t1 ? $v1 : $v0}]
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Solves the square system of rows {a1 .. an b} by Gaussian elimination
# with partial pivoting.
proc lamhold::feedthrough::solve {rows} {
    set size [llength $rows]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0.0} {
            error "singular fit"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        set head [lindex $rows $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $head $column]}]
            set updated {}
            foreach a [lindex $rows $row] h $head {
                lappend updated [expr {$a - $factor * $h}]
            }
            lset rows $row $updated
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row end]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $solution
}

# Tone, line and residual of a waveform on the grid, over exactly the whole
# periods from `start`. The offset, the slope and the cosine and sine of the
# tone and its harmonics are fitted together by least squares. On whole
# periods of a uniform grid the tone's pair alone would be its single-bin
# DFT, but a line fitted first takes the part of each sine that correlates
# with time (24/(2 pi n)^2 of the tone over n periods, 3.8 % at four) and
# hands it to the tone's bin, so the line is fitted with them. The residual
# is what is left beside the line and the tone, harmonics included.
proc lamhold::feedthrough::fit {values start step} {
    variable tone
    variable harmonics
    set count [llength $values]
    set length [expr {$count * $step}]
    set omega [expr {2 * acos(-1) * $tone}]

    # basis columns
    set ramp {}
    for {set k 0} {$k < $count} {incr k} {
        lappend ramp [expr {double($k) / $count - 0.5}]
    }
    set columns [list [lrepeat $count 1.0] $ramp]
    for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
        set cosine {}
        set sine {}
        for {set k 0} {$k < $count} {incr k} {
            set phase [expr {$harmonic * $omega * ($start + $k * $step)}]
            lappend cosine [expr {cos($phase)}]
            lappend sine [expr {sin($phase)}]
        }
        lappend columns $cosine $sine
    }

    # normal equations
    set size [llength $columns]
    set normal [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    for {set i 0} {$i < $size} {incr i} {
        set first [lindex $columns $i]
        for {set j $i} {$j <= $size} {incr j} {
            set second [expr {$j < $size ? [lindex $columns $j] : $values}]
            set sum 0.0
            foreach a $first b $second {
                set sum [expr {$sum + $a * $b}]
            }
            lset normal $i $j $sum
            if {$j < $size} {
                lset normal $j $i $sum
            }
        }
    }
    lassign [solve $normal] offset slope cosine sine

    set square 0.0
    foreach value $values r $ramp c [lindex $columns 2] s [lindex $columns 3] {
        set error [expr {$value - $offset - $slope * $r - $cosine * $c - $sine * $s}]
        set square [expr {$square + $error * $error}]
    }
    return [dict create amplitude [expr {hypot($cosine, $sine)}] \
        slope [expr {$slope / $length}] offset $offset \
        residual [expr {sqrt($square / $count)}]]
}

# Feedthrough figures of a record: the output tone over the input tone in
# dB, both tones, and the output's droop that the fit took out.
proc lamhold::feedthrough::measure {file} {
    variable output
    variable input
    variable tone
    variable grid
    variable purity
    set wave [lamhold::bench::wave $file]
    set times [lamhold::bench::column $wave time $file]
    set outputs [lamhold::bench::column $wave $output $file]
    set inputs [lamhold::bench::column $wave $input $file]
    set periods [span $times $file]

    set start [lindex $times 0]
    set count [expr {$grid * $periods}]
    set step [expr {$periods / $tone / $count}]
    set out [fit [resample $times $outputs $start $step $count] $start $step]
    set in [fit [resample $times $inputs $start $step $count] $start $step]

    set amplitude [dict get $in amplitude]
    if {$amplitude <= 0 || [dict get $in residual] > $purity * $amplitude / sqrt(2)} {
        fail $file $input [format "not a %g MHz tone, the fit leaves %.3g V rms of %.3g V" \
            [expr {$tone / 1e6}] [dict get $in residual] $amplitude]
    }
    if {[dict get $out amplitude] <= 0} {
        fail $file $output "no tone at all"
    }
    return [dict create \
        feedthrough_db [expr {20 * log10([dict get $out amplitude] / $amplitude)}] \
        tone_out_uv [expr {1e6 * [dict get $out amplitude]}] \
        tone_in_mv [expr {1e3 * $amplitude}] \
        droop_mv_per_us [expr {1e-3 * [dict get $out slope]}] \
        periods $periods]
}

# tclsh benches/feedthrough.tcl [FOLDER]
proc lamhold::feedthrough::main {arguments} {
    variable record
    if {[catch {
        set folder [lamhold::bench::folder $arguments]
        set figures [measure [file join $folder $record]]
    } message]} {
        puts stderr "feedthrough: $message"
        return 1
    }
    foreach {name form} {feedthrough_db %.3f tone_out_uv %.3f tone_in_mv %.3f droop_mv_per_us %.4f} {
        puts "$name = [format $form [dict get $figures $name]]"
    }
    return 0
}
