source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [run_folder sndr]
file delete -force $folder
file mkdir $folder

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$value against $expected"
}

# the trnoise sources' loss between their points

test sndr-1.1 {the rms of a trnoise source between two points, by hand} -body {
    lmap offset {0 9.5e-9 5e-9 -0.5e-9 19.5e-9} {
        format %.6f [lamhold::sndr::interpolation $offset 10e-9]
    }
} -result {1.000000 0.951315 0.707107 0.951315 0.951315}

test sndr-1.2 {an interval of nothing, below nothing or not a number is refused} -body {
    lmap interval {0 -1e-9 ten} {
        failure {lamhold::sndr::interpolation 1e-9 $interval}
    }
} -result {{interval: expected a time above 0, got '0'} {interval: expected a time above 0, got '-1e-9'} {interval: expected a time above 0, got 'ten'}}

test sndr-1.3 {each sample is read 9.5 ns past a point of the 10 ns grid} -body {
    format %.4f [expr {1e9 * [lamhold::sndr::read_offset]}]
} -result 9.5000

# A deck of trnoise alone, read on the bench's grid: ngspice joins its
# points by straight lines, so the value 9.5 ns past a point is 0.05 of that
# point and 0.95 of the next, whatever the draw.
test sndr-1.4 {trnoise is a straight line between points 10 ns apart} -body {
    set text [join {
        "* trnoise points and the line between them"
        "V1 a 0 trnoise(1 10n 0 0)"
        "R1 a 0 1k"
        ".control"
        "tran 100p 150.5n 0 100p"
        "meas tran at_point find v(a) at=100n"
        "meas tran at_read find v(a) at=109.5n"
        "meas tran at_next find v(a) at=110n"
        ".endc"
        ".end"
    } \n]
    set figures [lamhold::spice::run $text [file join $folder line]]
    dict with figures {}
    set line [expr {0.05 * $at_point + 0.95 * $at_next}]
    list [expr {abs($at_read - $line) < 1e-6 * max(abs($at_point), abs($at_next))}] [expr {$at_point != $at_next}]
} -result {1 1}

# amplitudes from a noise file

test sndr-2.1 {the sources take each input's sampled noise and each output's hold noise over its loss} -body {
    set amplitudes [lamhold::sndr::amplitudes tests/cases/sndr_noise.spice]
    lmap name {noise_inp noise_inn noise_outp noise_outn} {
        format %.4f [expr {1e6 * [dict get $amplitudes $name]}]
    }
} -result {100.0000 100.0000 157.6765 157.6765}

proc noise_case {name changes} {
    global folder
    set channel [open tests/cases/sndr_noise.spice]
    set text [read $channel]
    close $channel
    foreach {key value} $changes {
        regsub -line "^\\.param $key=.*$" $text ".param $key=$value" text
    }
    return [write_file [file join $folder noise $name.spice] $text]
}

test sndr-2.2 {a missing, garbled, negative or not-a-number noise fails naming the file and the key} -body {
    list [failure {lamhold::sndr::amplitudes [file join $folder noise nosuch.spice]}] \
        [failure {lamhold::sndr::amplitudes [noise_case garbled {hold_outn_uv 1.5x}]}] \
        [failure {lamhold::sndr::amplitudes [noise_case negative {sampled_inn_uv -3}]}] \
        [failure {lamhold::sndr::amplitudes [noise_case nan {hold_outp_uv nan}]}] \
        [failure {lamhold::sndr::amplitudes [noise_case short {sampled_inp_uv {}}]}]
} -result {{noise/nosuch.spice: file: cannot be read} {noise/garbled.spice: hold_outn_uv: expected a number, got '1.5x'} {noise/negative.spice: sampled_inn_uv: expected a noise of 0 to 1 V in uV, got '-3'} {noise/nan.spice: hold_outp_uv: expected a noise of 0 to 1 V in uV, got 'nan'} {noise/short.spice: line: unread line '.param sampled_inp_uv='}}

test sndr-2.3 {the deck carries the sources' parameter line after the netlist} -body {
    set text [lamhold::sndr::deck tests/cases/thd_stub.sp tt tests/cases/sndr_noise.spice]
    set lines [split $text \n]
    set at [lsearch -glob $lines ".param noise_interval=*"]
    list [string match "*thd_stub.sp" [lindex $lines $at-1]] [lindex $lines $at] \
        [llength [lsearch -all -glob $lines "V*trnoise(*"]]
} -result {1 {.param noise_interval=1e-08 noise_inp=0.0001 noise_inn=0.0001 noise_outp=0.000157676 noise_outn=0.000157676} 4}

test sndr-2.4 {a deck without its netlisted bench fails naming the file} -body {
    set kept $lamhold::sndr::deck
    set lamhold::sndr::deck build/benches/nosuch.spice
    set message [failure {lamhold::sndr::deck tests/cases/thd_stub.sp tt tests/cases/sndr_noise.spice}]
    set lamhold::sndr::deck $kept
    string map [list $root/ ""] $message
} -result {build/benches/nosuch.spice: cannot be read}

# the figures of held records worked out by hand

# Two twin records and two with noise of 25 samples: a 0.5 V tone in bin 12
# with HD3 at -60 dBc in bin 11, and to the records with noise a sine of
# `extra` V in bin 5. Each argument list of `per` adds to one record: a
# dict of bin and amplitude.
proc records {extra {per {}}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set record 0} {$record < 4} {incr record} {
        set adds [lindex $per $record]
        if {$record >= 2} {
            dict set adds 5 [expr {([dict exists $adds 5] ? [dict get $adds 5] : 0.0) + $extra}]
        }
        for {set index 0} {$index < 25} {incr index} {
            set value [expr {0.5 * cos(2 * $pi * 12 * $index / 25) + 0.5e-3 * cos(2 * $pi * 36 * $index / 25)}]
            dict for {bin amplitude} $adds {
                set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $index / 25)}]
            }
            lappend values $value
        }
    }
    return $values
}

proc rounded {figures names} {
    lmap name $names {format %.3f [dict get $figures $name]}
}

test sndr-3.1 {a tone, HD3 at -60 dBc and a known sine give their SNDR, SNR and noise by hand} -body {
    # SNDR -10 log(1e-6 + 1e-6) = 56.990 dB at 0.5 mV in bin 5, SNR 60 dB,
    # noise 0.5 mV / sqrt 2 = 353.553 uV, ENOB (56.990 - 1.761) / 6.021
    set figures [lamhold::sndr::analyse [records 0.5e-3] case]
    rounded $figures {sndr_db snr_db noise_uv enob thd_dbc hd3_dbc sfdr_db thd_noisy_dbc sfdr_noisy_db tone_mv twin_uv}
} -result {56.990 60.000 353.553 9.173 -60.000 -60.000 60.000 -60.000 60.000 500.000 0.000}

test sndr-3.2 {the ENOB of 61.967 dB is 10 bits} -body {
    format %.4f [lamhold::dft::enob 61.96691]
} -result 10.0000

test sndr-3.3 {spurs under HD3 leave the SFDR at HD3, whichever of bins 6 and 7 is the larger} -body {
    set found {}
    foreach {low high} {0.2e-3 0.1e-3 0.1e-3 0.2e-3} {
        set per [list [dict create 6 $low 7 $high] [dict create 6 $low 7 $high]]
        set figures [lamhold::sndr::analyse [records 0.0 $per] case]
        lappend found [dict get $figures spur_bin] [format %.3f [dict get $figures sfdr_db]]
    }
    set found
} -result {11 60.000 11 60.000}

test sndr-3.4 {a spur above HD3 is the SFDR's, whichever of bins 6 and 7 holds it} -body {
    set found {}
    foreach {low high} {1.0e-3 0.7e-3 0.7e-3 1.0e-3} {
        set per [list [dict create 6 $low 7 $high] [dict create 6 $low 7 $high]]
        set figures [lamhold::sndr::analyse [records 0.0 $per] case]
        lappend found [dict get $figures spur_bin] [format %.3f [dict get $figures sfdr_db]]
    }
    set found
} -result {6 53.979 7 53.979}

test sndr-3.5 {records of noise alone, too few samples or a tone of nothing are refused} -body {
    set pi [expr {acos(-1)}]
    set values {}
    expr {srand(7)}
    for {set index 0} {$index < 100} {incr index} {
        lappend values [expr {1e-3 * (rand() - 0.5)}]
    }
    list [failure {lamhold::sndr::analyse $values case}] \
        [failure {lamhold::sndr::analyse [lrange $values 0 98] case}] \
        [failure {lamhold::sndr::analyse [lrepeat 100 0.0] case}]
} -match glob -result {{case: record: no tone: bin 12 stands * dB above the rest of the records with noise, less than 20 dB} {case: record: 99 samples, expected 100} {case: record: tone power 0 and power of the other bins 0; a held record without either has no SNDR}}

# the steady state

proc steady_case {changes} {
    set figures [dict create tone_drift_db 0.0 tone_turn_mrad 0.0 twin_share 0.0 twin_uv 0.0]
    foreach {key value} $changes {
        dict set figures $key $value
    }
    return [failure {lamhold::sndr::steady $figures run}]
}

test sndr-4.1 {a tone moved just inside its tolerances passes, just past it fails} -body {
    list [steady_case {tone_drift_db 0.0099 tone_turn_mrad -0.99}] \
        [steady_case {tone_drift_db -0.0101}] [steady_case {tone_turn_mrad 1.01}]
} -result {{no error} {run: record: not stationary, the tone of a record lies -0.0101 dB and +0.000 mrad from the twin's last, more than 0.01 dB or 1 mrad} {run: record: not stationary, the tone of a record lies +0.0000 dB and +1.010 mrad from the twin's last, more than 0.01 dB or 1 mrad}}

test sndr-4.2 {twin records that differ by just under 5 % of the noise and distortion pass, just over fail} -body {
    list [steady_case {twin_share 0.0499 twin_uv 30}] [steady_case {twin_share 0.0501 twin_uv 30}]
} -result {{no error} {run: twin: not stationary, the twin's two records differ by 30.00 uV rms, 5.0 % of the power of noise and distortion, more than 5 %}}

test sndr-4.3 {the tone's worst record is found whichever moves further} -body {
    set found {}
    foreach {third fourth} {0.002 -0.003 -0.003 0.002} {
        # a tone 10^(dB/20) larger is that record's tone plus a cosine
        set values [records 0.0]
        set pi [expr {acos(-1)}]
        foreach record {2 3} moved [list $third $fourth] {
            for {set index 0} {$index < 25} {incr index} {
                set at [expr {25 * $record + $index}]
                lset values $at [expr {[lindex $values $at] + 0.5 * (pow(10, $moved / 20.0) - 1) * cos(2 * $pi * 12 * $index / 25)}]
            }
        }
        lappend found [format %.4f [dict get [lamhold::sndr::analyse $values case] tone_drift_db]]
    }
    set found
} -result {-0.0030 -0.0030}

# the bench on a stand-in for sha with a known gain, tone and cubic

# The deck on tests/cases/thd_stub.sp with the noise of a noise file; with
# `form` trrandom its sources are trrandom sources of the same amplitude,
# which hold each draw for 10 ns from 5 ns and repeat under a seed.
proc stub_run {name noisefile {form trnoise} {seed 1} {changes {}}} {
    global folder
    set text [lamhold::sndr::deck tests/cases/thd_stub.sp tt $noisefile]
    if {$form eq "trrandom"} {
        set text [regsub -all {trnoise\(\{(noise_\w+)\} \{noise_interval\} 0 0\)} $text \
            {trrandom(2 {noise_interval} 5n {\1} 0)}]
        set lines [split $text \n]
        set text [join [linsert $lines 1 ".option seed=$seed"] \n]
    }
    set text [string map $changes $text]
    set run [file join $folder stub $name]
    lamhold::spice::run $text $run
    return [lamhold::sndr::measure $run $noisefile]
}

test sndr-5.1 {without noise the stand-in reads its hand SNDR, THD, HD3 and tone within 0.05 dB} -body {
    set figures [stub_run quiet [noise_case quiet {sampled_inp_uv 0 sampled_inn_uv 0 hold_outp_uv 0 hold_outn_uv 0}]]
    set found {}
    foreach {name expected} {sndr_db 59.957 thd_dbc -59.957 hd3_dbc -60.0 sfdr_db 60.0 thd_noisy_dbc -59.957} {
        if {abs([dict get $figures $name] - $expected) > 0.05} {
            lappend found "$name [dict get $figures $name], expected $expected"
        }
    }
    if {abs(20 * log10([dict get $figures tone_mv] / 661.986)) > 0.05} {
        lappend found "tone_mv [dict get $figures tone_mv], expected 661.986"
    }
    if {[dict get $figures noise_uv] > 1.0} {
        lappend found "noise_uv [dict get $figures noise_uv], expected under 1 uV"
    }
    lamhold::sndr::steady $figures quiet
    set found
} -result {}

# Held noise of the stand-in with trrandom sources, by hand: each input's X
# through the gain of 0.66, sqrt(2) 0.66 X, and each output's Y raised by
# the deck's loss of 0.951315, which trrandom's held draws do not have. 50
# samples leave the rms within 10 % at one sigma, so the band is 30 %, and
# twice the amplitude is 100 % out.
proc held_noise {name input output} {
    set file [noise_case $name [list sampled_inp_uv $input sampled_inn_uv $input hold_outp_uv $output hold_outn_uv $output]]
    set found {}
    foreach seed {1 2 3} {
        lappend found [dict get [stub_run $name.$seed $file trrandom $seed] noise_uv]
    }
    return $found
}

test sndr-5.2 {the inputs' noise shows in the held noise within 30 %, seed after seed} -body {
    set expected [expr {sqrt(2) * 0.66 * 200}]
    lmap value [held_noise inputs 200 0] {near $value $expected 0.3}
} -result {1 1 1}

test sndr-5.3 {twice the inputs' noise falls outside that band, seed after seed} -body {
    set expected [expr {sqrt(2) * 0.66 * 200}]
    lmap value [held_noise inputs_twice 400 0] {expr {[near $value $expected 0.3] == 1}}
} -result {0 0 0}

test sndr-5.4 {the outputs' noise shows in the held noise within 30 %, seed after seed} -body {
    set expected [expr {sqrt(2) * 150 / 0.951315}]
    lmap value [held_noise outputs 0 150] {near $value $expected 0.3}
} -result {1 1 1}

test sndr-5.5 {twice the outputs' noise falls outside that band, seed after seed} -body {
    set expected [expr {sqrt(2) * 150 / 0.951315}]
    lmap value [held_noise outputs_twice 0 300] {expr {[near $value $expected 0.3] == 1}}
} -result {0 0 0}

test sndr-5.6 {a stand-in with no input tone is refused at its ideal sources} -body {
    failure {stub_run silent tests/cases/sndr_noise.spice trnoise 1 {amp=0.5 amp=0}}
} -match glob -result {stub/silent/sndr.txt: vin: *}

test sndr-5.7 {with trnoise the stand-in's held noise lies near the noise file's, printed as a score} -body {
    set figures [stub_run score tests/cases/sndr_noise.spice]
    puts [format "sndr-5.7: held noise %.2f uV against %.2f uV from the noise file, ratio %.3f (not repeatable, not judged)" \
        [dict get $figures noise_uv] [dict get $figures noise_expected_uv] [dict get $figures noise_ratio]]
    expr {[dict get $figures noise_uv] > 0}
} -result 1

# the command

test sndr-6.1 {the command outside signoff without a netlist names what is missing} -body {
    set failed [catch {exec env -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_TEMP tclsh bin/lamhold sndr} message]
    list $failed $message
} -result {1 {lamhold sndr: SIGNOFF_NETLIST is not set; give NETLIST and CORNER}}

test sndr-6.2 {the command at a corner without a noise file fails naming the file} -body {
    set failed [catch {exec env SIGNOFF_NETLIST=$root/tests/cases/thd_stub.sp SIGNOFF_DIR=$folder/command \
        SIGNOFF_TEMP=27 SIGNOFF_CORNER=nocorner SIGNOFF_HEADER=/dev/null SIGNOFF_VDD=3.3 tclsh bin/lamhold sndr} message]
    list $failed [string map [list $root/ ""] $message]
} -result {1 {lamhold sndr: build/noise/nocorner.spice: file: cannot be read}}

test sndr-6.3 {the command at a corner that signoff does not name fails} -body {
    set failed [catch {exec env -u SIGNOFF_CORNER SIGNOFF_NETLIST=$root/tests/cases/thd_stub.sp SIGNOFF_DIR=$folder/command \
        SIGNOFF_TEMP=27 tclsh bin/lamhold sndr} message]
    list $failed $message
} -result {1 {lamhold sndr: SIGNOFF_CORNER is not set}}

# the sized block on the schematic at tt, against lamhold predict

set schematic {}

test sndr-7.1 {on the schematic at tt the bench is steady and its figures are finite} -body {
    set schematic [lamhold::sndr::run build/netlist/sha.spice tt [file join $folder tt] [lamhold::sndr::noise_file tt]]
    puts "sndr-7.1: [string map [list \n ", "] [lamhold::sndr::report $schematic]]"
    lamhold::sndr::steady $schematic [file join $folder tt]
    lmap name {sndr_db sfdr_db thd_dbc snr_db noise_uv} {
        expr {[string is double -strict [dict get $schematic $name]] && abs([dict get $schematic $name]) < 1e4}
    }
} -result {1 1 1 1 1}

test sndr-7.2 {lamhold predict's SNDR lies within its band of the bench on the schematic at tt} -body {
    if {$schematic eq ""} {
        error "sndr-7.1 did not run"
    }
    set netlist [lamhold::netlist::write $block [file join $folder predict sha.spice]]
    set predicted [lamhold::predict::corner $block $netlist tt [file join $folder predict]]
    puts [format "sndr-7.2: predicted %.2f dB (noise %.1f uV at the output), bench %.2f dB (noise %.1f uV)" \
        [dict get $predicted sndr_db] [dict get $predicted noise_out_uv] [dict get $schematic sndr_db] [dict get $schematic noise_uv]]
    set ::predicted_tt $predicted
    expr {abs([dict get $predicted sndr_db] - [dict get $schematic sndr_db]) <= [dict get $lamhold::predict::bands sndr_db]}
} -result 1

# The hand noise of lamhold predict, kT/C at N through B_out and 4kT(2/3)gm
# of B_out and its sink into each load, against what the noise runs ask of
# the bench at the bench's own held gain: within 35 %, which a factor of 2
# or a channel left out would break. The hand figure leaves out every other
# device of the hold noise, so it reads low.
test sndr-7.3 {lamhold predict's output noise lies within 35 % of the noise runs' at tt} -body {
    if {![info exists ::predicted_tt]} {
        error "sndr-7.2 did not run"
    }
    set predicted [dict get $::predicted_tt noise_out_uv]
    set runs [dict get $schematic noise_expected_uv]
    puts [format "sndr-7.3: predicted %.1f uV, noise runs %.1f uV (%+.1f %%)" $predicted $runs [expr {100 * ($predicted / $runs - 1)}]]
    near $predicted $runs 0.35
} -result 1

cleanupTests
