source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [run_folder feedthrough]
file delete -force $folder
file mkdir $folder

set pi [expr {acos(-1)}]
set omega [expr {2 * $pi * 24e6}]
set period [expr {1 / 24e6}]

# A record as the deck writes it: vout and vin at uneven time points, about
# `density` a period, from 35.05 ns over `periods` periods. Each of `out`
# and `in` is a list of terms {offset V}, {ramp V/s}, {sine V f phase}.
proc record {name out in {periods 4} {density 800}} {
    global folder period pi
    set start 35.05e-9
    set stop [expr {$start + $periods * $period}]
    set step [expr {$period / $density}]
    set lines [list " time vout vin"]
    set time $start
    set k 0
    while 1 {
        set row [format " %.9e" $time]
        foreach terms [list $out $in] {
            set value 0.0
            foreach term $terms {
                switch -- [lindex $term 0] {
                    offset {set value [expr {$value + [lindex $term 1]}]}
                    ramp {set value [expr {$value + [lindex $term 1] * ($time - $start)}]}
                    sine {
                        lassign $term - amplitude frequency phase
                        set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $time + $phase)}]
                    }
                }
            }
            append row [format " %.9e" $value]
        }
        lappend lines $row
        if {$time >= $stop} {
            break
        }
        # steps of 0.5, 1.5 and 1 times the mean, as the solver's vary
        set time [expr {min($stop, $time + $step * [lindex {0.5 1.5 1.0} [expr {[incr k] % 3}]])}]
    }
    return [write_file $folder/$name/feedthrough.txt "[join $lines \n]\n"]
}

# figures of a record, rounded
proc figures {file} {
    set result {}
    dict for {name value} [lamhold::feedthrough::measure $file] {
        dict set result $name [format %.4g $value]
    }
    return $result
}

set input {{offset 0} {sine 1.0 24e6 0}}

# the post script on records of known tones

test feedthrough-1.1 {a known tone on a droop and an offset reads its dB within 0.05 dB, in either phase} -body {
    # -66.02 dB; the sine phase is the one that a line fitted first would
    # pull by 3.8 % (0.33 dB) over four periods
    set found {}
    foreach phase [list 0 [expr {$pi / 2}] 1.0] {
        set file [record phase$phase [list {offset -0.48} {ramp 2e3} [list sine 500e-6 24e6 [expr {$phase - $omega * 35.05e-9}]]] $input]
        set figures [lamhold::feedthrough::measure $file]
        set error [expr {[dict get $figures feedthrough_db] - 20 * log10(500e-6)}]
        if {abs($error) > 0.05} {
            lappend found "phase $phase: off by [format %.3f $error] dB"
        }
    }
    set found
} -result {}

test feedthrough-1.2 {the droop, the tones and the record length are read back} -body {
    figures [record droop {{offset -0.48} {ramp -3e3} {sine 250e-6 24e6 0.3}} {{offset 0.01} {sine 0.8 24e6 0}}]
} -result {feedthrough_db -70.1 tone_out_uv 250 tone_in_mv 800 droop_mv_per_us -3 periods 4}

test feedthrough-1.3 {a ramp alone reads far below any real tone} -body {
    set figures [lamhold::feedthrough::measure [record ramp {{offset -0.48} {ramp 5e3}} $input]]
    list [expr {[dict get $figures feedthrough_db] < -150}] [format %.4g [dict get $figures droop_mv_per_us]]
} -result {1 5}

test feedthrough-1.4 {harmonics of the output are not taken for its 24 MHz tone} -body {
    # 1 mV at 48, 72 and 192 MHz beside 100 uV at 24 MHz, -80 dB
    set file [record harmonics {{offset -0.48} {ramp 1e3} {sine 1e-3 48e6 0.2} {sine 1e-3 72e6 0.4}
        {sine 1e-3 192e6 0.6} {sine 100e-6 24e6 0.8}} $input]
    format %.3f [dict get [lamhold::feedthrough::measure $file] feedthrough_db]
} -result {-80.000}

test feedthrough-1.5 {an input that is not the 24 MHz tone is refused} -body {
    list [failure {lamhold::feedthrough::measure [record twenty {{sine 1e-3 24e6 0}} {{sine 1.0 20e6 0}}]}] \
        [failure {lamhold::feedthrough::measure [record none {{sine 1e-3 24e6 0}} {{offset 1.95}}]}]
} -match glob -result {{twenty/feedthrough.txt: vin: not a 24 MHz tone, the fit leaves * V rms of * V} {none/feedthrough.txt: vin: not a 24 MHz tone, the fit leaves * V rms of * V}}

test feedthrough-1.6 {the input's other content just under and just over 1 % of its tone} -body {
    list [dict get [figures [record clean {{sine 1e-3 24e6 0}} {{sine 1.0 24e6 0} {sine 0.0099 48e6 0}}]] feedthrough_db] \
        [failure {lamhold::feedthrough::measure [record dirty {{sine 1e-3 24e6 0}} {{sine 1.0 24e6 0} {sine 0.0101 48e6 0}}]}]
} -result {-60 {dirty/feedthrough.txt: vin: not a 24 MHz tone, the fit leaves 0.00714 V rms of 1 V}}

test feedthrough-1.7 {a record that is not a whole number of periods is refused} -body {
    set out {{offset -0.48} {sine 1e-3 24e6 0}}
    list [failure {lamhold::feedthrough::measure [record half $out $input 3.5]}] \
        [failure {lamhold::feedthrough::measure [record over $out $input 4.011]}] \
        [dict get [lamhold::feedthrough::measure [record within $out $input 4.009]] periods] \
        [failure {lamhold::feedthrough::measure [record short $out $input 0.4]}]
} -result {{half/feedthrough.txt: record: spans 3.5000 periods of 24 MHz, not a whole number} {over/feedthrough.txt: record: spans 4.0110 periods of 24 MHz, not a whole number} 4 {short/feedthrough.txt: record: spans 0.4000 periods of 24 MHz, not a whole number}}

test feedthrough-1.8 {a record with too few time points a period is refused} -body {
    set out {{offset -0.48} {sine 1e-3 24e6 0}}
    list [dict get [lamhold::feedthrough::measure [record enough $out $input 4 32]] periods] \
        [failure {lamhold::feedthrough::measure [record sparse $out $input 4 30]}]
} -result {4 {sparse/feedthrough.txt: record: 121 time points over 4 periods, fewer than 32 a period}}

test feedthrough-1.9 {a missing, garbled or incomplete record fails naming the file and the line or key} -body {
    set file [record garbled {{sine 1e-3 24e6 0}} $input]
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set garbled [write_file $folder/garbled/feedthrough.txt [join [lreplace $lines 6 6 " 3.6e-08 -0.48 1.x"] \n]]
    set back [write_file $folder/back/feedthrough.txt [join [lreplace $lines 6 6 " 3.5e-08 -0.48 0.1"] \n]]
    set column [write_file $folder/column/feedthrough.txt [join [concat [list " time vout v(inp)"] [lrange $lines 1 end]] \n]]
    list [failure {lamhold::feedthrough::measure $folder/missing/feedthrough.txt}] \
        [failure {lamhold::feedthrough::measure $garbled}] \
        [failure {lamhold::feedthrough::measure $back}] \
        [failure {lamhold::feedthrough::measure $column}]
} -match glob -result {{missing/feedthrough.txt: file: cannot be read} {garbled/feedthrough.txt: line 7: '1.x' is not a number} {back/feedthrough.txt: line 7: time 3.5e-08 runs back from 3.5*e-08} {column/feedthrough.txt: vin: no such vector in the file}}

test feedthrough-1.10 {the post script prints its figures, or fails naming the record} -body {
    # both tones read low by the same 1e-5 of a line drawn between the
    # record's points, so the ratio is unmoved
    set printed [exec tclsh benches/feedthrough.tcl $folder/droop]
    set signoff [exec env SIGNOFF_DIR=$folder/droop tclsh benches/feedthrough.tcl]
    set failed [catch {exec tclsh benches/feedthrough.tcl $folder/missing} message]
    list [expr {$signoff eq $printed}] $printed $failed [string map [list $folder/ ""] $message]
} -result {1 {feedthrough_db = -70.103
tone_out_uv = 249.998
tone_in_mv = 799.994
droop_mv_per_us = -3.0000} 1 {feedthrough: missing/feedthrough.txt: file: cannot be read}}

# the whole chain on a stand-in for sha

test feedthrough-2 {the bench reads the hand values from a stand-in with a known fraction and droop} -body {
    # 1e-3 of the input is -60.00 dB, 1000 uV of 1000 mV, with -2 mV/us
    set run [file join $folder stub]
    set printed [lamhold::spice::run [lamhold::spice::deck build/benches/feedthrough.spice tests/cases/feedthrough_stub.sp tt] $run]
    set figures [lamhold::feedthrough::measure $run/feedthrough.txt]
    dict set figures feedthrough_meas_db [lamhold::spice::figure $printed feedthrough_meas_db $run/run.log]
    set found {}
    foreach {name expected band} {feedthrough_db -60.0 0.1 feedthrough_meas_db -60.0 0.1 tone_out_uv 1000 10
            tone_in_mv 1000 10 droop_mv_per_us -2.0 0.02} {
        set value [dict get $figures $name]
        if {abs($value - $expected) > $band} {
            lappend found "$name $value, expected $expected"
        }
    }
    set found
} -result {}

# the schematic at tt

set netlist [lamhold::netlist::write $block [file join $folder sha.spice]]
set schematic {}

test feedthrough-3 {the post script agrees with the deck's own integrals on the schematic at tt within 1 dB} -body {
    set run [file join $folder tt]
    set printed [lamhold::spice::run [lamhold::spice::deck build/benches/feedthrough.spice $netlist tt] $run]
    set deck [lamhold::spice::figure $printed feedthrough_meas_db $run/run.log]
    set schematic [lamhold::spice::figures [exec tclsh benches/feedthrough.tcl $run] $run/feedthrough.txt]
    set post [lamhold::spice::figure $schematic feedthrough_db $run/feedthrough.txt]
    puts "feedthrough-3: post script [format %.3f $post] dB, deck [format %.3f $deck] dB,\
        droop [dict get $schematic droop_mv_per_us] mV/us"
    expr {abs($post - $deck) <= 1.0}
} -result 1

test feedthrough-4 {the prediction at tt lies within 3 dB of the bench on the schematic} -body {
    if {$schematic eq ""} {
        error "feedthrough-3 did not run"
    }
    set measured [dict get $schematic feedthrough_db]
    set predicted [dict get [lamhold::predict::corner $block $netlist tt [file join $folder predict]] feedthrough_db]
    puts "feedthrough-4: predicted [format %.2f $predicted] dB, measured [format %.2f $measured] dB"
    expr {abs($predicted - $measured) <= [dict get $lamhold::predict::bands feedthrough_db]}
} -result 1

test feedthrough-5 {the prediction at ss_hot, where B_in conducts at the input peak, lies within 3 dB of the bench} -body {
    set run [file join $folder ss_hot]
    lamhold::spice::run [lamhold::spice::deck build/benches/feedthrough.spice $netlist ss_hot] $run
    set hot [lamhold::spice::figures [exec tclsh benches/feedthrough.tcl $run] $run/feedthrough.txt]
    set measured [lamhold::spice::figure $hot feedthrough_db $run/feedthrough.txt]
    set predicted [dict get [lamhold::predict::corner $block $netlist ss_hot [file join $folder predict]] feedthrough_db]
    puts "feedthrough-5: predicted [format %.2f $predicted] dB, measured [format %.2f $measured] dB at ss_hot"
    expr {abs($predicted - $measured) <= [dict get $lamhold::predict::bands feedthrough_db]}
} -result 1

cleanupTests
