# Held-sample SNDR of sha from the wave of benches/sndr.sch, with the noise
# of the noise runs at the corner put in ahead of each input and behind
# each output

namespace eval lamhold::sndr {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck build/benches/sndr.spice

    # the wave that the deck writes into its run folder, and the samples
    # that are picked from it
    variable record sndr.txt
    variable picked sndr_samples.txt

    # 12 cycles in 25 samples at 50 MS/s, 24.0 MHz. After the warm-up of
    # the thd bench come two records without noise, the twin, then two with
    # it.
    variable count 25
    variable cycles 12
    variable clean 2
    variable noisy 2
    variable warmup 20

    # update interval of the trnoise sources, s. Its points fall on the
    # middle of every clock edge, so that S2 samples one independent value
    # each period, and 0.5 ns after each sample is read.
    variable interval 10e-9

    # the steady state: the tone of every record must lie this close to the
    # twin's last, in dB and in mrad, and the twin's two records may differ
    # by this share of the power of noise and distortion, which moves the
    # SNDR by 0.2 dB. The twin's HD3 is not held to the thd bench's 0.1 dB,
    # because ngspice's steps put 5 to 35 uV rms of their own into samples
    # of a 24 MHz input, which moves HD3 of a 25-sample record by up to
    # 0.14 dB on the extraction (design notes, section SNDR).
    variable tone_tolerance 0.01
    variable turn_tolerance 1.0
    variable twin_tolerance 0.05

    # a record whose tone stands less than this above all else in it, dB,
    # holds no tone to judge
    variable floor 20.0

    # the noise file's figures that the sources take, in uV
    variable sources {
        noise_inp sampled_inp_uv noise_inn sampled_inn_uv
        noise_outp hold_outp_uv noise_outn hold_outn_uv
    }
}

proc lamhold::sndr::fail {file key message} {
    return -code error -errorcode {LAMHOLD SNDR} "$file: $key: $message"
}

# The records of the bench for lamhold::thd::pick: the twin and the records
# with noise, one after the other.
proc lamhold::sndr::layout {} {
    variable count
    variable cycles
    variable clean
    variable noisy
    variable warmup
    return [dict create count $count cycles $cycles records [expr {$clean + $noisy}] warmup $warmup]
}

# The rms of a trnoise source at a time `offset` past one of its points,
# over its own amplitude: ngspice draws a value every interval and joins
# them by straight lines, so a point between two draws holds less.
proc lamhold::sndr::interpolation {offset interval} {
    if {![string is double -strict $interval] || $interval <= 0} {
        error "interval: expected a time above 0, got '$interval'"
    }
    set fraction [expr {fmod($offset, $interval) / $interval}]
    if {$fraction < 0} {
        set fraction [expr {$fraction + 1}]
    }
    return [expr {sqrt($fraction ** 2 + (1 - $fraction) ** 2)}]
}

# The time past the last trnoise point at which the deck reads each held
# sample: `before` ahead of the midpoint of the acquisition edge, which the
# deck's clock puts on a whole period.
proc lamhold::sndr::read_offset {} {
    variable interval
    set period [expr {1.0 / $lamhold::thd::rate}]
    return [expr {fmod($period - $lamhold::thd::before, $interval)}]
}

# The amplitudes of the four trnoise sources from a noise file, in V: each
# input's sampled noise as the noise runs give it, and each output's hold
# noise raised by the loss of the straight lines at the reading time.
# Returns a dict of the deck's parameter and its amplitude.
proc lamhold::sndr::amplitudes {file} {
    variable sources
    variable interval
    set figures [lamhold::noise::read $file]
    set loss [interpolation [read_offset] $interval]
    set result [dict create]
    dict for {parameter key} $sources {
        set value [dict get $figures $key]
        if {!($value >= 0 && $value < 1e6)} {
            fail $file $key "expected a noise of 0 to 1 V in uV, got '$value'"
        }
        set amplitude [expr {1e-6 * $value}]
        if {[string match noise_out* $parameter]} {
            set amplitude [expr {$amplitude / $loss}]
        }
        dict set result $parameter $amplitude
    }
    return $result
}

# The deck's parameter line of the noise sources.
proc lamhold::sndr::parameters {file} {
    variable interval
    set words [list .param [format "noise_interval=%.6g" $interval]]
    dict for {name value} [amplitudes $file] {
        lappend words [format "%s=%.6g" $name $value]
    }
    return [join $words " "]
}

# The deck on a netlist at a corner of lamhold::spice, or at signoff's,
# with the noise of a noise file.
proc lamhold::sndr::deck {netlist corner noisefile} {
    variable root
    variable deck
    return [lamhold::spice::assemble [file join $root $deck] [list [lamhold::fit::header $corner] \
        ".include [file normalize $netlist]" [parameters $noisefile]]]
}

# Sum of squares.
proc lamhold::sndr::power {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# The power of each bin of a list of records, averaged over them.
proc lamhold::sndr::averaged {records} {
    set count [llength [lindex $records 0]]
    set result [lrepeat [expr {$count / 2 + 1}] 0.0]
    foreach record $records {
        set index 0
        foreach amplitude [lamhold::dft::spectrum $record] {
            lset result $index [expr {[lindex $result $index] + $amplitude ** 2 / [llength $records]}]
            incr index
        }
    }
    return $result
}

# Figures of a power spectrum of a tone in bin `cycles`: its tone power,
# the power of all other bins but DC, that of the harmonics at their folded
# bins, and the largest other bin with its number.
proc lamhold::sndr::parts {powers cycles count} {
    set tone [lindex $powers $cycles]
    set rest 0.0
    set largest -1.0
    set spur 0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin == $cycles} {
            continue
        }
        set rest [expr {$rest + [lindex $powers $bin]}]
        if {[lindex $powers $bin] > $largest} {
            set largest [lindex $powers $bin]
            set spur $bin
        }
    }
    set harmonics 0.0
    dict for {harmonic bin} [lamhold::dft::bins $count $cycles] {
        set harmonics [expr {$harmonics + [lindex $powers $bin]}]
    }
    return [dict create tone $tone rest $rest harmonics $harmonics largest $largest spur $spur]
}

proc lamhold::sndr::decibels {ratio source key} {
    if {!($ratio > 0)} {
        fail $source $key [format "a power ratio of %g has no dB figure" $ratio]
    }
    return [expr {10 * log10($ratio)}]
}

# Figures of the held samples: the twin first, then the records with
# noise, each `count` long, or an error naming the source.
# - sndr_db and enob, and thd_noisy_dbc and sfdr_noisy_db, from the power
#   of each bin averaged over the records with noise;
# - thd_dbc, sfdr_db and hd3_dbc from the twin's two records averaged,
#   since a 25-sample record with noise moves HD3 by about 1 dB;
# - noise_uv, the rms of each sample with noise less its twin, and snr_db;
# - the steady state: the tone of every record against the twin's last,
#   in amplitude and phase, and the twin's two records against each other.
proc lamhold::sndr::analyse {values source} {
    variable count
    variable cycles
    variable clean
    variable noisy
    variable floor
    set wanted [expr {($clean + $noisy) * $count}]
    if {[llength $values] != $wanted} {
        fail $source record "[llength $values] samples, expected $wanted"
    }
    set records [lamhold::thd::split_records $values $count]
    set twin [lrange $records 0 [expr {$clean - 1}]]
    set noised [lrange $records $clean end]
    set reference [lindex $twin end]
    set result [dict create]

    # the records with noise
    set noisy_parts [parts [averaged $noised] $cycles $count]
    set tone [dict get $noisy_parts tone]
    set rest [dict get $noisy_parts rest]
    if {!($tone > 0) || !($rest > 0)} {
        fail $source record [format "tone power %g and power of the other bins %g; a held record without either has no SNDR" \
            $tone $rest]
    }
    set sndr [expr {10 * log10($tone / $rest)}]
    if {$sndr < $floor} {
        fail $source record [format "no tone: bin %d stands %.2f dB above the rest of the records with noise, less than %g dB" \
            $cycles $sndr $floor]
    }
    dict set result sndr_db $sndr
    dict set result enob [lamhold::dft::enob $sndr]
    dict set result thd_noisy_dbc [decibels [expr {[dict get $noisy_parts harmonics] / $tone}] $source harmonics]
    dict set result sfdr_noisy_db [decibels [expr {$tone / [dict get $noisy_parts largest]}] $source spur]
    dict set result tone_mv [expr {1e3 * sqrt($tone)}]

    # the twin, both records averaged
    set twin_powers [averaged $twin]
    set twin_parts [parts $twin_powers $cycles $count]
    set twin_tone [dict get $twin_parts tone]
    dict set result thd_dbc [decibels [expr {[dict get $twin_parts harmonics] / $twin_tone}] $source twin]
    dict set result sfdr_db [decibels [expr {$twin_tone / [dict get $twin_parts largest]}] $source twin]
    dict set result spur_bin [dict get $twin_parts spur]
    set third [lindex $twin_powers [dict get [lamhold::dft::bins $count $cycles] 3]]
    dict set result hd3_dbc [decibels [expr {$third / $twin_tone}] $source twin]
    set first [lindex $twin 0]
    set differences [lmap a $first b $reference {expr {$b - $a}}]
    set moved [expr {[power $differences] / $count}]
    dict set result twin_uv [expr {1e6 * sqrt($moved)}]
    dict set result twin_share [expr {$moved / $rest}]
    dict set result offset_drift_uv [expr {1e6 * ([tcl::mathop::+ {*}$reference] - [tcl::mathop::+ {*}$first]) / $count}]

    # the tone of every record against the twin's last
    lassign [lamhold::dft::phasor $reference $cycles] amplitude phase
    set worst_db 0.0
    set worst_mrad 0.0
    foreach record $records {
        lassign [lamhold::dft::phasor $record $cycles] a p
        set moved_db [expr {20 * log10($a / $amplitude)}]
        set turned [expr {1e3 * atan2(sin($p - $phase), cos($p - $phase))}]
        if {abs($moved_db) > abs($worst_db)} {
            set worst_db $moved_db
        }
        if {abs($turned) > abs($worst_mrad)} {
            set worst_mrad $turned
        }
    }
    dict set result tone_drift_db $worst_db
    dict set result tone_turn_mrad $worst_mrad

    # the held noise, each sample with noise less its twin's
    set noise {}
    foreach record $noised {
        lappend noise {*}[lmap a $record b $reference {expr {$a - $b}}]
    }
    set held [expr {[power $noise] / [llength $noise]}]
    dict set result noise_uv [expr {1e6 * sqrt($held)}]
    dict set result snr_db [decibels [expr {$tone / 2 / $held}] $source noise]
    return $result
}

# Refuses figures that are not of a steady state: the tone of a record
# moving from the twin's in amplitude or phase by more than its tolerance,
# or the twin's two records differing by more than a share of the noise
# and distortion that the SNDR counts.
proc lamhold::sndr::steady {figures source} {
    variable tone_tolerance
    variable turn_tolerance
    variable twin_tolerance
    set moved [dict get $figures tone_drift_db]
    set turned [dict get $figures tone_turn_mrad]
    if {abs($moved) > $tone_tolerance || abs($turned) > $turn_tolerance} {
        fail $source record [format "not stationary, the tone of a record lies %+.4f dB and %+.3f mrad from the twin's last, more than %g dB or %g mrad" \
            $moved $turned $tone_tolerance $turn_tolerance]
    }
    set share [dict get $figures twin_share]
    if {$share > $twin_tolerance} {
        fail $source twin [format "not stationary, the twin's two records differ by %.2f uV rms, %.1f %% of the power of noise and distortion, more than %g %%" \
            [dict get $figures twin_uv] [expr {100 * $share}] [expr {100 * $twin_tolerance}]]
    }
    return $figures
}

# The held noise that the noise file asks for, in uV: each input's sampled
# noise through the held gain, and each output's hold noise.
proc lamhold::sndr::expected {file gain} {
    set figures [lamhold::noise::read $file]
    set power 0.0
    foreach {key through} [list sampled_inp_uv $gain sampled_inn_uv $gain hold_outp_uv 1.0 hold_outn_uv 1.0] {
        set power [expr {$power + ([dict get $figures $key] * $through) ** 2}]
    }
    return [expr {sqrt($power)}]
}

# Every figure of a run of the deck from the wave in its folder, with the
# held noise over what the noise file asks for. The samples go beside it.
proc lamhold::sndr::measure {folder noisefile} {
    variable record
    variable picked
    variable cycles
    set file [file join $folder $record]
    set samples [lamhold::thd::pick $file [layout]]
    set inputs [dict get $samples inputs]
    lamhold::thd::coherent $inputs $file [layout]
    set figures [analyse [dict get $samples values] $file]
    set input [lindex [lamhold::dft::spectrum [lrange $inputs 0 [expr {[dict get [layout] count] - 1}]]] $cycles]
    set gain [expr {1e-3 * [dict get $figures tone_mv] / $input}]
    dict set figures held_gain $gain
    dict set figures noise_expected_uv [expected $noisefile $gain]
    dict set figures noise_ratio [expr {[dict get $figures noise_uv] / [dict get $figures noise_expected_uv]}]
    lamhold::thd::write_samples [file join $folder $picked] [dict get $samples times] [dict get $samples values]
    return $figures
}

# Runs the deck on a netlist at a corner in its own folder with the noise
# of a noise file, and returns the figures of its wave. The steady state
# is left to the caller (`steady`).
proc lamhold::sndr::run {netlist corner folder noisefile} {
    set text [deck $netlist $corner $noisefile]
    lamhold::spice::run $text $folder
    return [measure $folder $noisefile]
}

# The figures as the command prints them, one name = number a line.
proc lamhold::sndr::report {figures} {
    set lines {}
    foreach {name form} {sndr_db %.4f sfdr_db %.4f thd_dbc %.4f enob %.4f snr_db %.4f noise_uv %.4f
            noise_expected_uv %.4f noise_ratio %.4f hd3_dbc %.4f spur_bin %d thd_noisy_dbc %.4f sfdr_noisy_db %.4f
            tone_mv %.4f held_gain %.5f tone_drift_db %.5f tone_turn_mrad %.4f twin_uv %.4f twin_share %.5f
            offset_drift_uv %.4f} {
        lappend lines "$name = [format $form [dict get $figures $name]]"
    }
    return [join $lines \n]
}

# The noise file of a corner: build/noise/CORNER.spice, which make writes.
proc lamhold::sndr::noise_file {corner} {
    variable root
    return [file join $root build noise $corner.spice]
}

# bin/lamhold sndr [NETLIST CORNER] [SIZES]. Without a netlist it is the
# signoff command bench, on SIGNOFF_NETLIST in SIGNOFF_DIR at
# SIGNOFF_CORNER, whose noise file it reads. A run whose twin is not
# stationary prints its figures with the failure on stderr and nothing on
# stdout, so that no figure of it is judged.
proc lamhold::sndr::main {arguments} {
    global env
    if {[catch {lamhold::fit::place sndr $arguments 1} place]} {
        puts stderr $place
        return 2
    }
    dict with place {}
    if {$corner eq "signoff"} {
        if {![info exists env(SIGNOFF_CORNER)]} {
            puts stderr "lamhold sndr: SIGNOFF_CORNER is not set"
            return 2
        }
        set named $env(SIGNOFF_CORNER)
    } else {
        set named $corner
    }
    if {[catch {
        variable root
        variable deck
        lamhold::bench::agree [file join $root $deck] $sizes
        set noisefile [noise_file $named]
        set figures [run $netlist $corner $folder $noisefile]
    } message]} {
        puts stderr "lamhold sndr: $message"
        return 1
    }
    if {[catch {steady $figures $folder} message]} {
        puts stderr "lamhold sndr: $message"
        puts stderr [report $figures]
        return 1
    }
    puts [report $figures]
    return 0
}
