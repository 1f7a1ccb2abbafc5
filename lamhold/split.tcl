# The split of the settling time after the hold edge into its parts, from
# the waves of benches/split.sp: the phases, the move of M and N, the
# common mode that V_B1 carries to the outputs, and what acquisition left

namespace eval lamhold::split {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench benches/split.sp

    # the reference of each step, as in the settling bench
    variable references {rise plus fall minus}

    # the window after the hold edge and the band, a part of the full-scale
    # step, as in the settling bench
    variable hold 40e-9
    variable accuracy 1e-3

    # vectors of each wave file, as the schematic names them
    variable vectors {time v(clk) v(outp) v(outn) v(xdut.pha) v(xdut.phb) v(xdut.xp.m)
        v(xdut.xn.m) v(xdut.xp.n) v(xdut.xn.n) v(xdut.vb1) v(xdut.vb2)}

    # what `report` prints, in this order
    variable keys {s2_ns s1_ns m_ns n_ns reference_ns step_ns residue_mv vb1_sag_mv vb1_mv
        common_mv conversion vb2_edge_mv}
}

# The deck for a netlist: a flattened extraction names M of the channel XP
# xp_m where the schematic names it xp.m.
proc lamhold::split::deck {netlist corner sizesfile} {
    variable root
    variable bench
    set text [lamhold::tail::levelled [lamhold::spice::deck [file join $root $bench] $netlist $corner] \
        $bench $sizesfile]
    set channel [open $netlist]
    set cells [read $channel]
    close $channel
    if {![regexp -nocase -line {^\.subckt\s+sha_channel\s} $cells]} {
        regsub -all -nocase {XDUT\.X([PN])\.} $text {XDUT.X\1_} text
    }
    return $text
}

# One run's wave with the names of the schematic, and its hold edge.
proc lamhold::split::load {folder run} {
    variable vectors
    set file [file join $folder split_$run.txt]
    set wave [lamhold::bench::wave $file]
    set result [dict create file $file]
    foreach name $vectors {
        set found [string map {xp. xp_ xn. xn_} $name]
        if {[catch {lamhold::bench::column $wave $name $file} values]} {
            set values [lamhold::bench::column $wave $found $file]
        }
        dict set result $name $values
    }
    set times [lamhold::bench::rising [dict get $result time] $file]
    set edges [lamhold::settling::crossings $times [dict get $result v(clk)] [middle $result v(clk)]]
    if {[llength $edges] < 2 || [lindex $edges end] > 0} {
        lamhold::bench::fail $file v(clk) "does not end on a falling edge"
    }
    dict set result hold [lindex $edges end-1]
    return $result
}

# The midpoint of a vector's swing.
proc lamhold::split::middle {run name} {
    set values [dict get $run $name]
    return [expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2}]
}

# The first time after start at which a vector falls through a level, or
# an error naming the file and the vector.
proc lamhold::split::falls {run name start level} {
    foreach {time direction} [lamhold::settling::crossings [dict get $run time] [dict get $run $name] $level] {
        if {$time > $start && $direction < 0} {
            return $time
        }
    }
    lamhold::bench::fail [dict get $run file] $name [format "does not fall through %.4g V after %.4g ns" \
        $level [expr {$start * 1e9}]]
}

# A derived vector of a run: the difference or the mean of two vectors.
proc lamhold::split::derive {run name first second sense} {
    set values {}
    foreach a [dict get $run $first] b [dict get $run $second] {
        lappend values [expr {$sense eq "difference" ? $a - $b : ($a + $b) / 2}]
    }
    dict set run $name $values
    return $run
}

# Every part of the split for each step, from the wave files in a folder:
# times in ns from the hold edge, voltages in mV.
proc lamhold::split::measure {folder} {
    variable references
    variable hold
    variable accuracy
    foreach run {plus minus rise fall} {
        set wave($run) [load $folder $run]
        foreach {name first second sense} {diff v(outp) v(outn) difference common v(outp) v(outn) mean
                m v(xdut.xp.m) v(xdut.xn.m) difference n v(xdut.xp.n) v(xdut.xn.n) difference} {
            set wave($run) [derive $wave($run) $name $first $second $sense]
        }
        set edge($run) [dict get $wave($run) hold]
        set end($run) [expr {$edge($run) + $hold}]
    }
    set step [expr {[lamhold::settling::at $wave(plus) diff $end(plus)] - [lamhold::settling::at $wave(minus) diff $end(minus)]}]
    set band [expr {$accuracy * abs($step)}]
    if {$band == 0} {
        lamhold::bench::fail [dict get $wave(plus) file] diff "holds the same value as [file tail [dict get $wave(minus) file]]"
    }

    set result [dict create band_mv [expr {1e3 * $band}]]
    foreach {run reference} $references {
        set r $wave($reference)
        set s $wave($run)
        set e $edge($reference)
        set figures {}
        dict set figures s2_ns [expr {1e9 * ([falls $s v(xdut.pha) $edge($run) [middle $s v(xdut.pha)]] - $edge($run))}]
        dict set figures s1_ns [expr {1e9 * ([falls $s v(xdut.phb) $edge($run) [middle $s v(xdut.phb)]] - $edge($run))}]

        # M and N of the reference, each in the band referred to its node
        # by the move of the output over its own move
        set final [lamhold::settling::at $r diff $end($reference)]
        set outmove [expr {$final - [lamhold::settling::at $r diff $e]}]
        foreach node {m n} {
            set target [lamhold::settling::at $r $node $end($reference)]
            set move [expr {$target - [lamhold::settling::at $r $node $e]}]
            if {$move == 0} {
                lamhold::bench::fail [dict get $r file] $node "does not move at the hold edge"
            }
            set scaled [expr {$band * abs($move / $outmove)}]
            dict set figures ${node}_ns [expr {1e9 * [lamhold::settling::settle $r $node $e $end($reference) $target $scaled]}]
        }

        # the reference's own hold transient, and the step against it
        set time [lamhold::settling::settle $r diff $e $end($reference) $final $band]
        dict set figures reference_ns [expr {1e9 * $time}]
        dict set figures step_ns [expr {1e9 * [lamhold::settling::settle $s diff $edge($run) $end($run) $final $band]}]
        dict set figures residue_mv [expr {1e3 * ([lamhold::settling::at $s diff $end($run)] - $final)}]

        # V_B1 and the common mode of the outputs at the reference's
        # settling time, and their ratio to the band
        set vb1 [lamhold::settling::at $r v(xdut.vb1) $end($reference)]
        set lowest 0.0
        foreach t [dict get $r time] v [dict get $r v(xdut.vb1)] {
            if {$t > $e && $t < $end($reference)} {
                set lowest [expr {min($lowest, $v - $vb1)}]
            }
        }
        dict set figures vb1_sag_mv [expr {1e3 * $lowest}]
        set at [expr {$e + $time}]
        dict set figures vb1_mv [expr {1e3 * ([lamhold::settling::at $r v(xdut.vb1) $at] - $vb1)}]
        set common [expr {[lamhold::settling::at $r common $at] - [lamhold::settling::at $r common $end($reference)]}]
        dict set figures common_mv [expr {1e3 * $common}]
        dict set figures conversion [expr {$common == 0 ? 0.0 : $band / abs($common)}]

        # V_B2 of the step at its hold edge, against its end
        dict set figures vb2_edge_mv [expr {1e3 * ([lamhold::settling::at $s v(xdut.vb2) $edge($run)]
            - [lamhold::settling::at $s v(xdut.vb2) $end($run)])}]
        dict set result $run $figures
    }
    return $result
}

# Runs the deck on a netlist at a corner in its own folder, and measures.
proc lamhold::split::run {netlist corner sizesfile folder} {
    lamhold::spice::run [deck $netlist $corner $sizesfile] $folder
    return [measure $folder]
}

# The split as a Markdown table, a row for each step.
proc lamhold::split::report {figures} {
    variable keys
    set lines [list "| Step | [join $keys { | }] |" "|[string repeat ---| [expr {[llength $keys] + 1}]]"]
    foreach run {rise fall} {
        set row [list $run]
        foreach key $keys {
            lappend row [format [expr {$key eq "conversion" ? "%.4f" : "%.2f"}] [dict get $figures $run $key]]
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}
