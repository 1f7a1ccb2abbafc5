source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [run_folder dft]
file delete -force $folder
file mkdir $folder

set pi [expr {acos(-1)}]

# A record of `count` samples: a tone of `amplitude` and `cycles` cycles
# with terms {bin dBc phase} beside it, where a harmonic k of the tone sits
# at bin k*cycles and aliases by itself, and bin 0 is an offset of dBc
# taken as volts.
proc record {amplitude terms {cycles 5} {count 51}} {
    global pi
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$amplitude * sin(2 * $pi * $cycles * $n / $count + 0.3)}]
        foreach term $terms {
            lassign $term bin level phase
            if {$phase eq ""} {
                set phase 0.7
            }
            if {$bin == 0} {
                set value [expr {$value + $level}]
            } else {
                set value [expr {$value + $amplitude * 10 ** ($level / 20.0) * sin(2 * $pi * $bin * $n / $count + $phase)}]
            }
        }
        lappend values $value
    }
    return $values
}

proc spectrum {values {cycles 5}} {
    return [lamhold::dft::analyse $values $cycles]
}

proc rounded {figures names {form %.2f}} {
    set result {}
    foreach name $names {
        lappend result [format $form [dict get $figures $name]]
    }
    return $result
}

# the DFT on records of known content

test dft-1.1 {a third harmonic at -60.0 dBc reads -60.00 dBc} -body {
    rounded [spectrum [record 0.66 {{15 -60.0}}]] {thd_dbc hd3_dbc sfdr_db tone}
} -result {-60.00 -60.00 60.00 0.66}

test dft-1.2 {THD just either side of the -60 dBc row reads as it is} -body {
    # HD3 and HD5 with 0.3 of the power in HD5
    set found {}
    foreach level {-59.99 -60.01} {
        set power [expr {10 ** ($level / 10.0)}]
        set hd3 [expr {10 * log10(0.7 * $power)}]
        set hd5 [expr {10 * log10(0.3 * $power)}]
        set figures [spectrum [record 0.66 [list [list 15 $hd3] [list 25 $hd5]]]]
        lappend found [format %.2f [dict get $figures thd_dbc]] [expr {[dict get $figures thd_dbc] <= -60}]
    }
    set found
} -result {-59.99 0 -60.01 1}

test dft-1.3 {SFDR just either side of the 66 dB row reads as it is} -body {
    set found {}
    foreach level {-65.99 -66.01} {
        set figures [spectrum [record 0.66 [list [list 10 $level]]]]
        lappend found [format %.2f [dict get $figures sfdr_db]] [expr {[dict get $figures sfdr_db] >= 66}]
    }
    set found
} -result {65.99 0 66.01 1}

test dft-1.4 {the larger of two harmonics sets SFDR, whichever harmonic it is} -body {
    # HD3 at bin 15 and HD7 at bin 35, which folds to 16
    set found {}
    foreach {hd3 hd7} {-70 -75 -75 -70} {
        set figures [spectrum [record 0.66 [list [list 15 $hd3] [list 35 $hd7]]]]
        lappend found [format %.2f [dict get $figures sfdr_db]] [dict get $figures spur_bin] \
            [format %.2f [dict get $figures hd3_dbc]] [format %.2f [dict get $figures hd7_dbc]]
    }
    set found
} -result {70.00 15 -70.00 -75.00 70.00 16 -75.00 -70.00}

test dft-1.5 {a spur that is no harmonic sets SFDR but not THD, and DC sets neither} -body {
    set figures [spectrum [record 0.66 {{15 -70} {7 -65} {0 1.5}}]]
    rounded $figures {sfdr_db spur_bin thd_dbc}
} -result {65.00 7.00 -70.00}

test dft-1.6 {THD sums harmonics 2 to 9 at their folded bins and no higher one} -body {
    # HD6 at bin 30, folded to 21, and HD9 at bin 45, folded to 6, at -70
    # dBc each; HD10 at bin 50, folded to 1, is left out
    set figures [spectrum [record 0.66 {{30 -70} {45 -70} {50 -50}}]]
    list {*}[rounded $figures {thd_dbc hd6_dbc hd9_dbc sfdr_db spur_bin}] [dict exists $figures hd10_dbc]
} -result {-66.99 -70.00 -70.00 50.00 1.00 0}

test dft-1.7 {the folded bins of harmonics 2 to 9 at 5 cycles in 51 samples} -body {
    lamhold::dft::bins 51 5
} -result {2 10 3 15 4 20 5 25 6 21 7 16 8 11 9 6}

test dft-1.8 {a record that is not coherent, or whose bins coincide, is refused} -body {
    list [failure {lamhold::dft::bins 50 5}] [failure {spectrum [record 0.66 {} 17 51] 17}] \
        [failure {lamhold::dft::bins 7 1}] [failure {lamhold::dft::bins 10 3}] \
        [failure {lamhold::dft::bins 13 2}] [failure {lamhold::dft::bins 51 26}] \
        [failure {lamhold::dft::bins 51 0}]
} -result {{5 cycles in 50 samples: gcd is 5, so the record is not coherent} {17 cycles in 51 samples: gcd is 17, so the record is not coherent} {1 cycles in 7 samples: harmonic 7 folds onto DC} {3 cycles in 10 samples: harmonic 9 folds onto the tone in bin 3} {2 cycles in 13 samples: harmonic 7 folds onto harmonic 6 in bin 1} {26 cycles in 51 samples: the tone is at or past half the sample rate} {cycles: expected a whole number of 1 or more, got '0'}}

test dft-1.9 {the direct DFT gives the amplitude of each bin and the mean at DC} -body {
    set amplitudes [lamhold::dft::spectrum [record 0.5 {{3 -20 0} {0 0.25}} 5 16]]
    lmap bin {0 3 5 8} {format %.6f [lindex $amplitudes $bin]}
} -result {0.250000 0.050000 0.500000 0.000000}

# two records and their agreement

# Two records of `amplitude`, the second with its HD3 moved by `move` dB
# and an HD2 term of `hd2` dBc in both.
proc records {move {hd2 -90}} {
    set first [record 0.66 [list {15 -66.0} [list 10 $hd2]]]
    set second [record 0.66 [list [list 15 [expr {-66.0 + $move}]] [list 10 $hd2]]]
    return [concat $first $second]
}

test dft-2.1 {the figures come from the second record, and the drift from the first to it} -body {
    set figures [lamhold::thd::analyse [records 0.05] source]
    rounded $figures {thd_dbc hd3_dbc hd2_dbc sfdr_db thd_first_dbc hd3_first_dbc hd3_drift_db tone_mv}
} -result {-65.93 -65.95 -90.00 65.95 -65.98 -66.00 0.05 660.00}

test dft-2.2 {records that move by just under 0.1 dB pass and just over fail, in either direction} -body {
    set found {}
    foreach move {0.09 -0.09 0.11 -0.11} {
        lappend found [failure {lamhold::thd::steady [lamhold::thd::analyse [records $move] run] run}]
    }
    set found
} -result {{no error} {no error} {run: record: not stationary, THD moves by +0.110 dB and HD3 by +0.110 dB from the first record to the second, more than 0.1 dB} {run: record: not stationary, THD moves by -0.110 dB and HD3 by -0.110 dB from the first record to the second, more than 0.1 dB}}

test dft-2.3 {a THD that moves while HD3 stays fails as well} -body {
    # HD2 at -70 dBc in the first record and -66 dBc in the second
    set first [record 0.66 {{15 -66.0} {10 -70.0}}]
    set second [record 0.66 {{15 -66.0} {10 -66.0}}]
    failure {lamhold::thd::steady [lamhold::thd::analyse [concat $first $second] run] run}
} -match glob -result {run: record: not stationary, THD moves by +1.555 dB and HD3 by ?0.000 dB from the first record to the second, more than 0.1 dB}

test dft-2.5 {the offset is the mean of the second record in mV, of either sign} -body {
    set found {}
    foreach {before after} {-0.004 0.0015 0.004 -0.0015} {
        set first [record 0.66 [list {15 -66.0} [list 0 $before]]]
        set second [record 0.66 [list {15 -66.0} [list 0 $after]]]
        lappend found [format %.4f [dict get [lamhold::thd::analyse [concat $first $second] run] offset_mv]]
    }
    set found
} -result {1.5000 -1.5000}

test dft-2.4 {a short record, or one of a non-coherent length, fails naming the source} -body {
    list [failure {lamhold::thd::analyse [lrange [records 0] 0 100] run}] \
        [failure {lamhold::thd::analyse [concat [records 0] 0.0] run}]
} -result {{run: record: 101 samples, expected 102} {run: record: 103 samples, expected 102}}

# samples files

set times {}
for {set k 1} {$k <= 102} {incr k} {
    lappend times [expr {1e-9 * $k}]
}
set samples [lamhold::thd::write_samples $folder/samples.txt $times [records 0]]

test dft-3.1 {a samples file is read back as written} -body {
    rounded [lamhold::thd::analyse [lamhold::thd::read_samples $samples] $samples] {thd_dbc hd3_drift_db}
} -result {-65.98 0.00}

test dft-3.2 {a missing, empty, garbled or short samples file fails naming the file and the key or line} -body {
    set channel [open $samples]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set garbled [write_file $folder/garbled.txt [join [lreplace $lines 7 7 " 7e-09 -0.4x2"] \n]]
    set short [write_file $folder/short.txt [join [lrange $lines 0 100] \n]]
    set column [write_file $folder/column.txt [join [concat [list " time value"] [lrange $lines 1 end]] \n]]
    list [failure {lamhold::thd::read_samples $folder/nosuch.txt}] \
        [failure {lamhold::thd::read_samples [write_file $folder/empty.txt ""]}] \
        [failure {lamhold::thd::read_samples $garbled}] \
        [failure {lamhold::thd::read_samples $short}] \
        [failure {lamhold::thd::read_samples $column}]
} -result {{nosuch.txt: file: cannot be read} {empty.txt: line 1: expected a header of vector names, got ''} {garbled.txt: line 8: '-0.4x2' is not a number} {short.txt: sample: 100 samples, expected 102} {column.txt: sample: no such vector in the file}}

# waves as the deck writes them

# Writes a wave file in the deck's layout on a 100 ps grid, with the deck's
# clock: high from the start of each period, falling over 100 ps at its
# middle and rising over 100 ps at its end. Hold phase k (from 0) holds
# the k - 20th value of `held` and the acquisition a level of 5 V that no
# hold has. Options set the wave's span and the clock in ps, the input's
# frequency and its HD2 (dBc).
proc wave {name held args} {
    global pi folder
    set options [dict create period 20000 low {} start 405000 stop 2440500 fin {} input_hd2 {} drift 0.0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "wave: no option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    set half [expr {$period / 2}]
    if {$low eq ""} {
        set low [expr {$half - 100}]
    }
    set fall [expr {$period - 100 - $low}]
    if {$fin eq ""} {
        set fin [expr {5.0 / 51 / ($period * 1e-12)}]
    }
    set lines [list " time v(clk) diff vin"]
    for {set ps $start} {$ps <= $stop} {incr ps 100} {
        set phase [expr {$ps % $period}]
        set k [expr {$ps / $period}]
        if {$phase < 100} {
            set clock [expr {3.3 * $phase / 100.0}]
        } elseif {$phase < $fall} {
            set clock 3.3
        } elseif {$phase < $fall + 100} {
            set clock [expr {3.3 * ($fall + 100 - $phase) / 100.0}]
        } else {
            set clock 0.0
        }
        set index [expr {$k - 20}]
        if {$clock > 0.0 || $index < 0 || $index >= [llength $held]} {
            set diff 5.0
        } else {
            set diff [lindex $held $index]
        }
        set time [expr {$ps * 1e-12}]
        set input [expr {sin(2 * $pi * $fin * $time)}]
        if {$input_hd2 ne ""} {
            set input [expr {$input + 10 ** ($input_hd2 / 20.0) * sin(4 * $pi * $fin * $time + 0.4)}]
        }
        lappend lines [format " %.12e %.6f %.12e %.12e" $time $clock $diff $input]
    }
    return [write_file $folder/$name/thd.txt "[join $lines \n]\n"]
}

set held [records 0]

test dft-4.1 {each sample is the held value of its own hold phase, 0.5 ns before the acquisition edge} -body {
    set picked [lamhold::thd::pick [wave clean $held]]
    set found {}
    set k 0
    foreach time [dict get $picked times] value [dict get $picked values] expected $held {
        # the acquisition edges of the deck's clock are at the ends of the
        # periods plus 50 ps, from the 21st on
        set edge [expr {(21 + $k) * 20e-9 + 50e-12}]
        if {abs($time - ($edge - 0.5e-9)) > 1e-15 || abs($value - $expected) > 1e-12} {
            lappend found "sample $k at $time: $value, expected $expected"
        }
        incr k
    }
    list [llength [dict get $picked times]] $found
} -result {102 {}}

test dft-4.2 {no sample falls in an acquisition phase, and every hold phase gives one} -body {
    # the deck's CLK is low from 10.1 ns to 20 ns of each period
    set periods {}
    set found {}
    foreach time [dict get [lamhold::thd::pick [wave clean $held]] times] {
        set period [expr {int(floor($time / 20e-9))}]
        set offset [expr {$time - $period * 20e-9}]
        if {$offset < 10.1e-9 || $offset > 20e-9} {
            lappend found $time
        }
        lappend periods $period
    }
    list $found [lindex $periods 0] [lindex $periods end] [llength [lsort -unique -integer $periods]]
} -result {{} 20 121 102}

test dft-4.3 {a hold phase too short for its sample is refused} -body {
    failure {lamhold::thd::pick [wave brief $held low 300]}
} -result {brief/thd.txt: v(clk): the sample at 419.5500 ns is not in a hold phase}

test dft-4.4 {a wave that ends early, starts in the warm-up or runs at another rate is refused} -body {
    list [failure {lamhold::thd::pick [wave early $held stop 2000500]}] \
        [failure {lamhold::thd::pick [wave warm $held start 305000 stop 2340500]}] \
        [failure {lamhold::thd::pick [wave fast $held period 19970 start 404393 stop 2436840]}] \
        [dict size [lamhold::thd::pick [wave near $held period 19990 start 404798 stop 2439280]]]
} -match glob -result {{early/thd.txt: v(clk): 80 whole hold phases, expected 102} {warm/thd.txt: v(clk): the first hold edge is at 310.05 ns, inside the warm-up of 20 periods} {fast/thd.txt: v(clk): acquisition edges at 419.4* and 439.3* ns, expected 20 ns apart} 4}

test dft-4.5 {the input must be the coherent tone, with no other bin above -90 dBc} -body {
    set measure {apply {{file} {
        set picked [lamhold::thd::pick $file]
        lamhold::thd::coherent [dict get $picked inputs] $file
    }}}
    list [failure [list {*}$measure [wave clean $held]]] \
        [failure [list {*}$measure [wave pure $held input_hd2 -90.1]]] \
        [failure [list {*}$measure [wave impure $held input_hd2 -89.9]]] \
        [failure [list {*}$measure [wave off $held fin 4.9e6]]]
} -match glob -result {{no error} {no error} {impure/thd.txt: vin: not a coherent tone of 5 cycles in 51 samples, bin 10 is at -89.90 dBc} {off/thd.txt: vin: not a coherent tone of 5 cycles in 51 samples, bin * is at -*.* dBc}}

test dft-4.6 {a missing or garbled wave fails naming the file and the line or vector} -body {
    set file [wave garbled $held]
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set garbled [write_file $folder/garbled/thd.txt [join [lreplace $lines 6 6 " 4.055e-07 3.3 1.x 0.1"] \n]]
    set column [write_file $folder/column/thd.txt [join [concat [list " time v(clk) diff v(inp)"] [lrange $lines 1 end]] \n]]
    set back [write_file $folder/back/thd.txt [join [lreplace $lines 6 6 " 4.05e-07 3.3 5 0.1"] \n]]
    list [failure {lamhold::thd::measure $folder/missing}] \
        [failure {lamhold::thd::measure [file dirname [write_file $folder/empty/thd.txt ""]]}] \
        [failure {lamhold::thd::measure $folder/garbled}] \
        [failure {lamhold::thd::measure $folder/column}] \
        [failure {lamhold::thd::measure $folder/back}]
} -result {{missing/thd.txt: file: cannot be read} {empty/thd.txt: line 1: expected a header of vector names, got ''} {garbled/thd.txt: line 7: '1.x' is not a number} {column/thd.txt: vin: no such vector in the file} {back/thd.txt: line 7: time 4.05e-07 does not follow 4.054000000000e-07}}

# the post script

test dft-5.1 {the post script prints the figures and writes the samples beside the wave} -body {
    wave clean $held
    set printed [exec tclsh benches/thd.tcl $folder/clean]
    set signoff [exec env SIGNOFF_DIR=$folder/clean tclsh benches/thd.tcl]
    list [expr {$printed eq $signoff}] $printed \
        [llength [lamhold::thd::read_samples $folder/clean/thd_samples.txt]]
} -result {1 {thd_dbc = -65.9827
sfdr_db = 66.0000
hd2_dbc = -90.0000
hd3_dbc = -66.0000
spur_bin = 15
tone_mv = 660.0000
offset_mv = -0.0000
thd_first_dbc = -65.9827
hd3_first_dbc = -66.0000
thd_drift_db = 0.0000
hd3_drift_db = 0.0000} 102}

test dft-5.2 {records that are not stationary fail the post script naming the run folder, with nothing printed} -body {
    wave moving [records 0.2]
    set failed [catch {exec tclsh benches/thd.tcl $folder/moving 2> $folder/moving.err} printed]
    set channel [open $folder/moving.err]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    list $failed [string match "child process exited abnormally" $printed] [string map [list $folder/ ""] $message]
} -result {1 1 {thd: moving: record: not stationary, THD moves by +0.199 dB and HD3 by +0.200 dB from the first record to the second, more than 0.1 dB}}

test dft-5.3 {a run folder without its wave fails the post script naming the file} -body {
    file mkdir $folder/nowave
    set failed [catch {exec tclsh benches/thd.tcl $folder/nowave} message]
    list $failed [string map [list $folder/ ""] $message]
} -result {1 {thd: nowave/thd.txt: file: cannot be read}}

# the deck and the post script on a stand-in for sha with a known cubic

test dft-6 {the bench reads the hand HD3, HD2 and tone of a stand-in within 0.05 dB} -body {
    # The stand-in's ideal switch opens at the first time point past its
    # threshold, so with 200 ps steps its sampling instant moves a little
    # from sample to sample, which reads HD3 0.01 dB low.
    set run [file join $folder stub]
    set figures [lamhold::thd::run tests/cases/thd_stub.sp tt $run]
    set found {}
    foreach {name expected} {hd3_dbc -60.0 hd2_dbc -80.0 thd_dbc -59.957 sfdr_db 60.0 thd_drift_db 0.0 hd3_drift_db 0.0} {
        if {abs([dict get $figures $name] - $expected) > 0.05} {
            lappend found "$name [dict get $figures $name], expected $expected"
        }
    }
    if {abs(20 * log10([dict get $figures tone_mv] / 661.986)) > 0.05} {
        lappend found "tone_mv [dict get $figures tone_mv], expected 661.986"
    }
    set found
} -result {}

# the schematic of the sized block at tt

set netlist [lamhold::netlist::write $block [file join $folder sha.spice]]
set schematic {}

test dft-7.1 {on the schematic at tt the bench gives THD, SFDR, HD2 and HD3 as finite numbers} -body {
    set schematic [lamhold::thd::run $netlist tt [file join $folder tt]]
    set line {}
    foreach name {thd_dbc sfdr_db hd2_dbc hd3_dbc tone_mv thd_first_dbc hd3_first_dbc thd_drift_db hd3_drift_db probe_v} {
        lappend line $name [format %.4f [dict get $schematic $name]]
    }
    puts "dft-7.1: $line"
    lmap name {thd_dbc sfdr_db hd2_dbc hd3_dbc} {
        expr {[string is double -strict [dict get $schematic $name]] && abs([dict get $schematic $name]) < 1e3}
    }
} -result {1 1 1 1}

test dft-7.2 {on the schematic at tt the two records agree within 0.1 dB} -body {
    if {$schematic eq ""} {
        error "dft-7.1 did not run"
    }
    lamhold::thd::steady $schematic [file join $folder tt]
    return ok
} -result ok

test dft-7.3 {the post script's first sample of the second record is ngspice's own value at that time} -body {
    if {$schematic eq ""} {
        error "dft-7.1 did not run"
    }
    # the deck reads diff at 1439.55 ns with meas, 0.5 ns before the 72nd
    # acquisition edge
    set picked [lamhold::thd::pick [file join $folder tt thd.txt]]
    set time [lindex [dict get $picked times] 51]
    set value [lindex [dict get $picked values] 51]
    set probe [dict get $schematic probe_v]
    list [expr {abs($time - 1439.55e-9) < 1e-12}] [expr {abs($value - $probe) < 1e-6}] \
        [expr {abs($value) > 1e-3}]
} -result {1 1 1}

test dft-7.4 {on the schematic wave every sample lies where CLK is low} -body {
    if {$schematic eq ""} {
        error "dft-7.1 did not run"
    }
    set wave [lamhold::bench::wave [file join $folder tt thd.txt]]
    set times [dict get $wave time]
    set clock [dict get $wave v(clk)]
    set found {}
    set index 0
    foreach time [dict get [lamhold::thd::pick [file join $folder tt thd.txt]] times] {
        while {[lindex $times $index+1] < $time} {
            incr index
        }
        # both neighbours of the sample in the file
        foreach near [list $index [expr {$index + 1}]] {
            if {[lindex $clock $near] > 0.01} {
                lappend found "$time: CLK [lindex $clock $near] V at [lindex $times $near]"
            }
        }
    }
    set found
} -result {}

cleanupTests
