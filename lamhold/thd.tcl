# Held-sample THD of sha from the wave of benches/thd.sch

namespace eval lamhold::thd {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck build/benches/thd.spice

    # the wave that the deck writes into its run folder, and the samples
    # that the post script picks from it
    variable record thd.txt
    variable picked thd_samples.txt

    # two records of 51 samples with 5 tone cycles each, at 50 MS/s, after
    # a warm-up of 20 clock periods
    variable rate 50e6
    variable count 51
    variable cycles 5
    variable records 2
    variable warmup 20

    # each sample is read this long before the acquisition edge that ends
    # its hold phase
    variable before 0.5e-9

    # acquisition edges may stray this fraction of a period from the rate
    variable slack 1e-3

    # The input sampled at the hold edges must hold no other bin above this
    # level, which a tone off the coherent frequency or rate breaks at once.
    variable purity -90.0

    # the two records must agree within this on THD and HD3, dB
    variable tolerance 0.1
}

proc lamhold::thd::fail {file key message} {
    return -code error -errorcode {LAMHOLD THD} "$file: $key: $message"
}

# The hold phases of a wave, each {falling rising} at the midpoint of the
# clock's swing, with the clock's low level and swing. A hold phase that
# the wave cuts in two is left out.
proc lamhold::thd::holds {file times clock} {
    set high [tcl::mathfunc::max {*}$clock]
    set low [tcl::mathfunc::min {*}$clock]
    if {$high - $low < 1.0} {
        fail $file v(clk) [format "swings only from %.4g to %.4g V" $low $high]
    }
    set result {}
    set falling {}
    foreach {time direction} [lamhold::settling::crossings $times $clock [expr {($high + $low) / 2}]] {
        if {$direction < 0} {
            set falling $time
        } elseif {$falling ne ""} {
            lappend result [list $falling $time]
            set falling {}
        }
    }
    return [list $result $low [expr {$high - $low}]]
}

# The records of a bench: count, cycles, records and warmup, those of the
# thd bench unless a dict of them is given.
proc lamhold::thd::layout {{given {}}} {
    set result [dict create]
    foreach name {count cycles records warmup} {
        variable $name
        dict set result $name [set $name]
    }
    return [dict merge $result $given]
}

# One sample per hold phase of a wave file: the differential output
# `before` ahead of the acquisition edge, and the input at the hold edge.
# A wave that does not hold exactly the records of the layout after its
# warm-up at the rate, or whose sample would fall outside a hold phase,
# fails naming the file and the vector.
proc lamhold::thd::pick {file {given {}}} {
    variable rate
    variable before
    variable slack
    set shape [layout $given]
    dict with shape {}
    set wave [lamhold::bench::wave $file]
    set run [dict create file $file]
    foreach name {time v(clk) diff vin} {
        dict set run $name [lamhold::bench::column $wave $name $file]
    }
    set times [lamhold::bench::rising [dict get $run time] $file]

    lassign [holds $file $times [dict get $run v(clk)]] phases low swing
    set wanted [expr {$records * $count}]
    if {[llength $phases] != $wanted} {
        fail $file v(clk) "[llength $phases] whole hold phases, expected $wanted"
    }
    set first [lindex $phases 0 0]
    if {$first < $warmup / $rate} {
        fail $file v(clk) [format "the first hold edge is at %.2f ns, inside the warm-up of %d periods" \
            [expr {1e9 * $first}] $warmup]
    }
    set period [expr {1.0 / $rate}]
    set last {}
    foreach phase $phases {
        set rising [lindex $phase 1]
        if {$last ne "" && abs($rising - $last - $period) > $slack * $period} {
            fail $file v(clk) [format "acquisition edges at %.4f and %.4f ns, expected %.4g ns apart" \
                [expr {1e9 * $last}] [expr {1e9 * $rising}] [expr {1e9 * $period}]]
        }
        set last $rising
    }

    set result [dict create file $file times {} values {} inputs {}]
    foreach phase $phases {
        lassign $phase falling rising
        set time [expr {$rising - $before}]
        if {$time <= $falling || [lamhold::settling::at $run v(clk) $time] > $low + 0.1 * $swing} {
            fail $file v(clk) [format "the sample at %.4f ns is not in a hold phase" [expr {1e9 * $time}]]
        }
        dict lappend result times $time
        dict lappend result values [lamhold::settling::at $run diff $time]
        dict lappend result inputs [lamhold::settling::at $run vin $falling]
    }
    return $result
}

# The records of a list of samples, each `count` long, that of the thd
# bench unless given.
proc lamhold::thd::split_records {values {count {}}} {
    if {$count eq ""} {
        set count [dict get [layout] count]
    }
    set result {}
    for {set first 0} {$first < [llength $values]} {incr first $count} {
        lappend result [lrange $values $first [expr {$first + $count - 1}]]
    }
    return $result
}

# Figures of the held samples of both records, or an error naming the
# source: THD, SFDR, the harmonics and the mean of the second record, THD
# and HD3 of the first, and the drift of each from the first record to the
# second.
proc lamhold::thd::analyse {values source} {
    variable count
    variable cycles
    variable records
    set wanted [expr {$records * $count}]
    if {[llength $values] != $wanted} {
        fail $source record "[llength $values] samples, expected $wanted"
    }
    set spectra {}
    foreach record [split_records $values] {
        if {[catch {lamhold::dft::analyse $record $cycles} figures]} {
            fail $source record $figures
        }
        lappend spectra $figures
    }
    lassign $spectra first second
    set result [dict create]
    foreach name {thd_dbc sfdr_db hd2_dbc hd3_dbc spur_bin} {
        dict set result $name [dict get $second $name]
    }
    dict set result tone_mv [expr {1e3 * [dict get $second tone]}]
    # the held-sample DC offset: the mean of the second record
    set record [lindex [split_records $values] 1]
    dict set result offset_mv [expr {1e3 * [tcl::mathop::+ {*}$record] / [llength $record]}]
    dict set result thd_first_dbc [dict get $first thd_dbc]
    dict set result hd3_first_dbc [dict get $first hd3_dbc]
    dict set result thd_drift_db [expr {[dict get $second thd_dbc] - [dict get $first thd_dbc]}]
    dict set result hd3_drift_db [expr {[dict get $second hd3_dbc] - [dict get $first hd3_dbc]}]
    return $result
}

# Holds the input's samples to a clean coherent tone in every record of
# the layout.
proc lamhold::thd::coherent {inputs file {given {}}} {
    variable purity
    set shape [layout $given]
    dict with shape {}
    foreach record [split_records $inputs $count] {
        if {[catch {lamhold::dft::analyse $record $cycles} figures]} {
            fail $file vin $figures
        }
        set spur [expr {-[dict get $figures sfdr_db]}]
        if {$spur > $purity} {
            fail $file vin [format "not a coherent tone of %d cycles in %d samples, bin %d is at %.2f dBc" \
                $cycles [llength $record] [dict get $figures spur_bin] $spur]
        }
    }
}

# Refuses figures whose two records disagree by more than the tolerance on
# THD or HD3, since the block has not reached its steady state.
proc lamhold::thd::steady {figures source} {
    variable tolerance
    set thd [dict get $figures thd_drift_db]
    set hd3 [dict get $figures hd3_drift_db]
    if {abs($thd) > $tolerance || abs($hd3) > $tolerance} {
        fail $source record [format "not stationary, THD moves by %+.3f dB and HD3 by %+.3f dB from the first record to the second, more than %g dB" \
            $thd $hd3 $tolerance]
    }
    return $figures
}

# A samples file as `measure` writes it: a header, then the time and the
# value of each sample.
proc lamhold::thd::write_samples {file times values} {
    set lines [list " time sample"]
    foreach time $times value $values {
        lappend lines [format " %.12e %.12e" $time $value]
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

proc lamhold::thd::read_samples {file} {
    variable count
    variable records
    set values [lamhold::bench::column [lamhold::bench::wave $file] sample $file]
    set wanted [expr {$records * $count}]
    if {[llength $values] != $wanted} {
        fail $file sample "[llength $values] samples, expected $wanted"
    }
    return $values
}

# Every figure of a run of the deck from the wave in its folder. The
# samples go beside it.
proc lamhold::thd::measure {folder} {
    variable record
    variable picked
    set file [file join $folder $record]
    set samples [pick $file]
    coherent [dict get $samples inputs] $file
    set figures [analyse [dict get $samples values] $file]
    write_samples [file join $folder $picked] [dict get $samples times] [dict get $samples values]
    return $figures
}

# The figures as the post script prints them, one name = number a line.
proc lamhold::thd::report {figures} {
    set lines {}
    foreach {name form} {thd_dbc %.4f sfdr_db %.4f hd2_dbc %.4f hd3_dbc %.4f spur_bin %d tone_mv %.4f offset_mv %.4f
            thd_first_dbc %.4f hd3_first_dbc %.4f thd_drift_db %.4f hd3_drift_db %.4f} {
        lappend lines "$name = [format $form [dict get $figures $name]]"
    }
    return [join $lines \n]
}

# tclsh benches/thd.tcl [FOLDER]. A record that is not stationary prints its
# figures with the failure on stderr and nothing on stdout, so that no
# figure of it is judged.
proc lamhold::thd::main {arguments} {
    if {[catch {
        set folder [lamhold::bench::folder $arguments]
        set figures [measure $folder]
    } message]} {
        puts stderr "thd: $message"
        return 1
    }
    if {[catch {steady $figures $folder} message]} {
        puts stderr "thd: $message"
        puts stderr [report $figures]
        return 1
    }
    puts [report $figures]
    return 0
}

# Runs the deck on a netlist at a corner in its own folder and returns the
# deck's figures with those of its wave. The records' agreement is left to
# the caller (`steady`), so that a run that is not stationary still gives
# its figures.
proc lamhold::thd::run {netlist corner folder} {
    variable root
    variable deck
    set text [lamhold::spice::deck [file join $root $deck] $netlist $corner]
    return [dict merge [lamhold::spice::run $text $folder] [measure $folder]]
}
