# Noise of sha: the charge that S2 samples onto N, the noise of the held
# output, and the noise row's sqrt(kT/C_N) on any netlist of the block

namespace eval lamhold::noise {
    # band of the .noise runs in Hz. Below the bin spacing of a 500-sample
    # record at 50 MS/s the noise only moves the record's DC bin, and every
    # pole of the block lies far below the top.
    variable low 1e5
    variable high 1e11
    variable points 20

    # frequency of the .ac readings, Hz
    variable frequency 1e6

    # kt_ratio must lie this close to 1 before a noise file is written
    variable kt_band 0.1

    # negative contributions, as the kit's fully-on nfet gives, may take
    # this share of a run's total power and no more
    variable negative_share 0.01

    # N is tied to its hold level through this, without noise of its own,
    # and must sit this close to it, in V
    variable tie 1e8
    variable settle 1e-3

    # figures of a noise file, in the order written
    variable keys {
        sampled_inp_uv sampled_inn_uv hold_outp_uv hold_outn_uv
        sampled_p_uv sampled_n_uv sampled_diff_uv hold_diff_uv kt_ratio
        c_total_p_ff c_total_n_ff c_h_p_ff c_h_n_ff gain_p gain_n
        sampled_shared_uv hold_shared_uv sampled_negative_uv2 hold_negative_uv2
        low_hz high_hz temperature_k
    }
}

proc lamhold::noise::fail {source key message} {
    return -code error -errorcode {LAMHOLD NOISE} "$source: $key: $message"
}

# A copy of the netlist with the nfet half of S2 left out, because the kit
# gives a fully-on nfet_g5v0d10v5 too little thermal noise (the design
# notes, section Noise). Returns the copy's path.
proc lamhold::noise::clamp {netlist output} {
    if {![file readable $netlist]} {
        fail $netlist netlist "cannot be read"
    }
    set channel [open $netlist]
    set text [::read $channel]
    close $channel

    set lines {}
    set cell {}
    set dropped 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt { set cell [string tolower [lindex $words 1]] }
            .ends { set cell {} }
        }
        if {$cell eq "sha_channel" && [string toupper [lindex $words 0]] eq "XS2"} {
            incr dropped
            continue
        }
        lappend lines $line
    }
    if {$dropped != 1} {
        fail $netlist XS2 "expected one nfet half of S2 in sha_channel, found $dropped"
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $output
}

# Title, models, netlist and the pins of the block, with CLK at a DC level.
proc lamhold::noise::deck {title comments header netlist levels clock} {
    set vcm [dict get $levels vcm_v]
    set ibias [dict get $levels ibias_ua]
    return [join [list "* $title" {*}[lmap line $comments {string cat "* " $line}] \
        $header ".include [file normalize $netlist]" \
        "VDD vdd 0 {vdd}" "VSS vss 0 0" "IBIAS vdd ibias ${ibias}u" \
        "VINP inp 0 dc $vcm ac 1" "VINN inn 0 dc $vcm ac 0" \
        "VCLK clk 0 $clock" "CLP outp 0 0.5p" "CLN outn 0 0.5p" \
        "XDUT vdd vss inp inn outp outn clk ibias sha"] \n]
}

# C_H and C_H + C_P at N in acquisition from one-frequency .ac runs. N is
# driven through 1 F with V_B2 tied to AC ground, so the clamp's
# conductance only adds a real part; with M carried along no current flows
# in C_H and the reading is C_P alone.
proc lamhold::noise::capacitance_deck {header netlist levels} {
    variable frequency
    set lines [list [deck "sha capacitance at N in acquisition, one-frequency .ac" {} $header $netlist $levels "{vdd}"] \
        "CVB2 xdut.vb2 0 1"]
    foreach side {p n} {
        lappend lines "VN$side fn$side 0 dc 0 ac 0" "CN$side fn$side xdut.x$side.n 1" \
            "VM$side fm$side 0 dc 0 ac 0" "CM$side fm$side xdut.x$side.m 1"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    lappend lines .control "set numdgt=12" "alter VINP acmag=0" op \
        "let acquisition_n_p = v(xdut.xp.n)" "let acquisition_n_n = v(xdut.xn.n)" "print acquisition_n_p acquisition_n_n"
    foreach side {p n} {
        lappend lines "alter VN$side acmag=1" "ac lin 1 $frequency $frequency" \
            "let c_total_$side = -imag(i(VN$side))/$omega" "print c_total_$side" \
            "alter VM$side acmag=1" "ac lin 1 $frequency $frequency" \
            "let c_parasitic_$side = -imag(i(VN$side))/$omega" "print c_parasitic_$side" \
            "alter VN$side acmag=0" "alter VM$side acmag=0"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# The charge that S2 leaves on N of each channel, over C_H + C_P, is
# v_N - k v_M with k = C_H/(C_H + C_P); v_N alone would miss it (second
# review, case 1). The gain from each input to it is read first.
proc lamhold::noise::sampled_deck {header netlist levels weights} {
    variable low
    variable high
    variable points
    variable frequency
    set lines [list [deck "sha sampled noise in acquisition" \
        [list "S2 is its pfet half alone here: the kit gives a fully-on nfet_g5v0d10v5" \
            "too little thermal noise, so the transmission gate would read low."] \
        $header $netlist $levels "{vdd}"]]
    foreach side {p n} {
        lappend lines "BQ$side q$side 0 V=v(xdut.x$side.n)-[dict get $weights $side]*v(xdut.x$side.m)"
    }
    lappend lines .control "set numdgt=12" "set sqrnoise" "set filetype=ascii" op \
        "ac lin 1 $frequency $frequency" "let gain_p = real(v(qp))" "print gain_p" \
        "alter VINP acmag=0" "alter VINN acmag=1" \
        "ac lin 1 $frequency $frequency" "let gain_n = real(v(qn))" "print gain_n" \
        "alter VINN acmag=0" "alter VINP acmag=1" \
        "noise v(qp,qn) VINP dec $points $low $high 1" "write sampled.raw" \
        .endc .end
    return [join $lines \n]
}

# The held output with S1 on and S2 open. N of each channel is tied to its
# hold level at zero input through a resistor without noise, whose pole
# lies far below the band, because S2 leaves N floating at DC.
proc lamhold::noise::hold_deck {header netlist levels hold} {
    variable low
    variable high
    variable points
    variable tie
    set lines [list [deck "sha output noise in hold" \
        [list "S2 is its pfet half alone here, as in the sampled run. Open in hold, the nfet" \
            "half would only add its junction and leakage at N."] \
        $header $netlist $levels 0]]
    foreach side {p n} {
        lappend lines "VH$side h$side 0 dc [dict get $hold $side]" "RH$side h$side xdut.x$side.n $tie noisy=0"
    }
    lappend lines .control "set numdgt=12" "set sqrnoise" "set filetype=ascii" op \
        "let hold_n_p = v(xdut.xp.n)" "let hold_n_n = v(xdut.xn.n)" "print hold_n_p hold_n_n" \
        "noise v(outp,outn) VINP dec $points $low $high 1" "write hold.raw" \
        .endc .end
    return [join $lines \n]
}

# The vectors of a one-point ASCII raw file as a dict of name to value.
proc lamhold::noise::raw {file} {
    if {![file readable $file]} {
        fail $file raw "cannot be read"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count]} {
        fail $file "No. Variables" missing
    }
    if {![regexp {No\. Points:\s*(\d+)} $text -> rows] || $rows != 1} {
        fail $file "No. Points" "expected one point of integrated noise"
    }
    set start [string first "\nVariables:" $text]
    set end [string first "\nValues:" $text]
    if {$start < 0 || $end < $start} {
        fail $file Values "no Variables and Values sections"
    }
    set variables [string range $text [string first \n $text $start+1] $end]
    set values [string range $text [string first \n $text $end+1] end]
    set names {}
    foreach line [split [string trim $variables] \n] {
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]} {
            fail $file Variables "unread line '[string trim $line]'"
        }
        lappend names [lindex $line 1]
    }
    set numbers [regexp -all -inline {\S+} $values]
    if {[llength $names] != $count || [llength $numbers] != $count + 1} {
        fail $file Values "[llength $numbers] words for $count vectors and the point's index"
    }
    set result {}
    foreach name $names value [lrange $numbers 1 end] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail $file $name "'$value' is not a number"
        }
        dict set result $name $value
    }
    return $result
}

# The output noise power of a run split by where it comes from: each
# device's own total, summed over channel p, channel n and the shared
# bias and phases. A generator of a device (its .id, .1overf, _thermal)
# is named after the device and is not counted twice. Every part in V^2.
proc lamhold::noise::sources {vectors source} {
    variable negative_share
    if {![dict exists $vectors onoise_total]} {
        fail $source onoise_total missing
    }
    set total [dict get $vectors onoise_total]
    if {$total <= 0} {
        fail $source onoise_total "expected a positive power, got $total"
    }
    set names [lsearch -all -inline -glob [dict keys $vectors] onoise_total?*]
    set known [lsort $names]
    set parts [dict create p 0.0 n 0.0 shared 0.0 negative 0.0]
    set worst {}
    foreach name $names {
        set generator 0
        foreach index [regexp -all -indices -inline {[._]} $name] {
            set at [lindex $index 0]
            if {$at > [string length onoise_total]
                    && [lsearch -sorted $known [string range $name 0 $at-1]] >= 0} {
                set generator 1
                break
            }
        }
        if {$generator} {
            continue
        }
        set value [dict get $vectors $name]
        if {[string match *.xdut.xp.* $name]} {
            set part p
        } elseif {[string match *.xdut.xn.* $name]} {
            set part n
        } else {
            set part shared
        }
        dict set parts $part [expr {[dict get $parts $part] + $value}]
        if {$value < 0} {
            dict set parts negative [expr {[dict get $parts negative] + $value}]
            if {$worst eq {} || $value < [lindex $worst 1]} {
                set worst [list $name $value]
            }
        }
    }

    set sum [expr {[dict get $parts p] + [dict get $parts n] + [dict get $parts shared]}]
    if {abs($sum - $total) > 1e-6 * $total} {
        fail $source onoise_total "the devices add up to $sum V^2 against $total V^2"
    }
    if {-[dict get $parts negative] > $negative_share * $total} {
        fail $source [lindex $worst 0] [format "negative noise of %.4g V^2 in all, more than %g of the total %.4g V^2" \
            [dict get $parts negative] $negative_share $total]
    }
    dict set parts total $total
    return $parts
}

# kt_ratio: the differential sampled noise over that of kT/C_total in each
# channel, which must lie within the band about 1.
proc lamhold::noise::kt_ratio {sampled c_total_p c_total_n temperature source} {
    variable kt_band
    set reference [expr {hypot([lamhold::equations::kt_noise $c_total_p $temperature],
        [lamhold::equations::kt_noise $c_total_n $temperature])}]
    set ratio [expr {$sampled / $reference}]
    if {abs($ratio - 1) > $kt_band} {
        fail $source kt_ratio [format "%.4f, more than %g from kT/C_total, so this run cannot size a noise source" \
            $ratio $kt_band]
    }
    return $ratio
}

# A figure of a run that must be a positive number.
proc lamhold::noise::positive {figures name source} {
    if {![dict exists $figures $name]} {
        fail $source $name missing
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value <= 0} {
        fail $source $name "expected a positive number, got '$value'"
    }
    return $value
}

# C_H + C_P and C_H of each channel, in F, from the capacitance run.
proc lamhold::noise::capacitances {found folder} {
    set source $folder/run.log
    set result {}
    foreach side {p n} {
        set c_total [positive $found c_total_$side $source]
        set c_h [expr {$c_total - [positive $found c_parasitic_$side $source]}]
        if {$c_h <= 0} {
            fail $source c_parasitic_$side "C_P is not less than C_H + C_P"
        }
        dict set result $side [dict create c_total $c_total c_h $c_h]
    }
    return $result
}

# Every figure of a noise file from the runs of one corner: the
# capacitance run, the sampled run and the hold run, each {figures folder},
# with the hold levels of N that the hold run was tied to.
proc lamhold::noise::figures {capacitance sampled hold temperature levels} {
    variable low
    variable high
    variable settle
    set result [dict create low_hz $low high_hz $high temperature_k $temperature]
    dict for {side values} [capacitances {*}$capacitance] {
        dict set result c_total_${side}_ff [expr {1e15 * [dict get $values c_total]}]
        dict set result c_h_${side}_ff [expr {1e15 * [dict get $values c_h]}]
    }

    lassign $sampled found folder
    set source $folder/run.log
    set parts [sources [raw $folder/sampled.raw] $folder/sampled.raw]
    foreach side {p n} {
        if {![dict exists $found gain_$side]} {
            fail $source gain_$side missing
        }
        set gain [dict get $found gain_$side]
        if {![string is double -strict $gain] || $gain == 0} {
            fail $source gain_$side "expected a gain, got '$gain'"
        }
        dict set result gain_$side $gain
        set power [expr {[dict get $parts $side] + [dict get $parts shared] / 2}]
        dict set result sampled_${side}_uv [expr {1e6 * sqrt($power)}]
        dict set result sampled_in${side}_uv [expr {1e6 * sqrt($power) / abs($gain)}]
    }
    set total [dict get $parts total]
    dict set result sampled_diff_uv [expr {1e6 * sqrt($total)}]
    dict set result sampled_shared_uv [expr {1e6 * sqrt(max(0.0, [dict get $parts shared]))}]
    dict set result sampled_negative_uv2 [expr {1e12 * [dict get $parts negative]}]
    dict set result kt_ratio [kt_ratio [expr {sqrt($total)}] [expr {1e-15 * [dict get $result c_total_p_ff]}] \
        [expr {1e-15 * [dict get $result c_total_n_ff]}] $temperature $folder/sampled.raw]

    lassign $hold found folder
    foreach side {p n} {
        set level [positive $found hold_n_$side $folder/run.log]
        if {abs($level - [dict get $levels $side]) > $settle} {
            fail $folder/run.log hold_n_$side [format "N sits at %.4f V, not at its hold level of %.4f V" \
                $level [dict get $levels $side]]
        }
    }
    set parts [sources [raw $folder/hold.raw] $folder/hold.raw]
    foreach side {p n} {
        set power [expr {[dict get $parts $side] + [dict get $parts shared] / 2}]
        dict set result hold_out${side}_uv [expr {1e6 * sqrt($power)}]
    }
    dict set result hold_diff_uv [expr {1e6 * sqrt([dict get $parts total])}]
    dict set result hold_shared_uv [expr {1e6 * sqrt(max(0.0, [dict get $parts shared]))}]
    dict set result hold_negative_uv2 [expr {1e12 * [dict get $parts negative]}]
    return $result
}

# Runs the decks of every corner side by side, a stage at a time, and
# returns the figures of each corner. The levels run of the capacitance
# fit gives the hold level of N.
proc lamhold::noise::run {netlist sizesfile corners folder} {
    set levels [dict get [lamhold::sizes::read $sizesfile] levels]
    set clamped [clamp $netlist $folder/sha_pfet_clamp.spice]

    # capacitance in acquisition and the levels of the hold
    set jobs {}
    foreach corner $corners {
        set header [lamhold::spice::header $corner]
        lappend jobs [list [capacitance_deck $header $clamped $levels] $folder/$corner/capacitance] \
            [list [lamhold::fit::levels_deck $header [lamhold::fit::probe $clamped] $levels] $folder/$corner/levels]
    }
    set first [results [lamhold::spice::batch $jobs] $jobs]

    # the sampled and the hold runs
    set jobs {}
    set hold {}
    foreach corner $corners {
        set header [lamhold::spice::header $corner]
        set weights {}
        dict for {side values} [capacitances {*}[dict get $first $folder/$corner/capacitance]] {
            dict set weights $side [expr {[dict get $values c_h] / [dict get $values c_total]}]
        }
        set found [lindex [dict get $first $folder/$corner/levels] 0]
        foreach side {p n} {
            dict set hold $corner $side [lamhold::fit::figure $found n${side}_hold_zero $folder/$corner/levels/run.log]
        }
        lappend jobs [list [sampled_deck $header $clamped $levels $weights] $folder/$corner/sampled] \
            [list [hold_deck $header $clamped $levels [dict get $hold $corner]] $folder/$corner/hold]
    }
    set second [results [lamhold::spice::batch $jobs] $jobs]

    set result {}
    foreach corner $corners {
        set temperature [expr {[dict get $lamhold::spice::corners $corner temp] + 273.15}]
        dict set result $corner [figures [dict get $first $folder/$corner/capacitance] \
            [dict get $second $folder/$corner/sampled] [dict get $second $folder/$corner/hold] $temperature \
            [dict get $hold $corner]]
    }
    return $result
}

# The results of a batch by folder, {figures folder} each, or the first
# failure.
proc lamhold::noise::results {results jobs} {
    set found {}
    foreach result $results job $jobs {
        lassign $result status figures
        if {$status ne "ok"} {
            error $figures
        }
        set folder [lindex $job 1]
        dict set found $folder [list $figures $folder]
    }
    return $found
}

# The noise file of a corner, which the sndr bench reads.
proc lamhold::noise::text {figures corner netlist} {
    variable keys
    set lines [list "* noise of sha at $corner, written by bin/lamhold noise from $netlist; do not edit" \
        "* sampled: the charge on N over C_H + C_P in acquisition, each channel referred to its input" \
        "* hold: OUTP - OUTN with S1 on and S2 open; the shared part is split evenly between the channels"]
    foreach key $keys {
        lappend lines [format ".param %s=%.6g" $key [dict get $figures $key]]
    }
    return [join $lines \n]\n
}

# A noise file as a dict, or an error naming the file and the key.
proc lamhold::noise::read {file} {
    variable keys
    if {![file readable $file]} {
        fail $file file "cannot be read"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.param\s+(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            fail $file line "unread line '$line'"
        }
        if {![string is double -strict $value]} {
            fail $file $name "expected a number, got '$value'"
        }
        dict set found $name $value
    }
    foreach key $keys {
        if {![dict exists $found $key]} {
            fail $file $key missing
        }
    }
    return $found
}

# The noise row: sqrt(kT/C_N) of each channel, with C_N the whole
# capacitance at N in hold from the fit's one-frequency .ac, and the larger
# of the two as vn_uv.
proc lamhold::noise::row {netlist corner levels temperature folder} {
    lassign [lamhold::fit::held_range $netlist $corner $levels $folder] figures centre
    set totals [lamhold::fit::totals $netlist $corner $levels $centre $folder]
    return [vn $totals $temperature]
}

# vn_uv of the noise row from the C_N of each channel, in F, at the
# temperature in K.
proc lamhold::noise::vn {totals temperature} {
    set result {}
    foreach side {p n} {
        set c_n [dict get $totals $side]
        dict set result c_n_${side}_ff [expr {1e15 * $c_n}]
        dict set result vn_${side}_uv [expr {1e6 * [lamhold::equations::kt_noise $c_n $temperature]}]
    }
    dict set result vn_uv [expr {max([dict get $result vn_p_uv], [dict get $result vn_n_uv])}]
    return $result
}

# bin/lamhold noise [NETLIST [FOLDER [SIZES]]]: the noise runs of the
# schematic at every corner, one file a corner in the folder.
proc lamhold::noise::main {arguments} {
    set corners $lamhold::predict::corners
    if {[llength $arguments] > 3} {
        puts stderr [lamhold::usage]
        return 2
    }
    lassign $arguments netlist output sizes
    if {$netlist eq ""} {set netlist build/netlist/sha.spice}
    if {$output eq ""} {set output build/noise}
    if {$sizes eq ""} {set sizes build/sha/sizes.tcl}
    if {[catch {
        set results [run $netlist $sizes $corners [file join build run noise]]
        file mkdir $output
        foreach corner $corners {
            set file [file join $output $corner.spice]
            set channel [open $file.part w]
            puts -nonewline $channel [text [dict get $results $corner] $corner $netlist]
            close $channel
            file rename -force $file.part $file
        }
    } message]} {
        puts stderr "lamhold noise: $message"
        return 1
    }
    foreach corner $corners {
        set figures [dict get $results $corner]
        puts [format "%-8s sampled %.2f uV at N (kt_ratio %.4f), %.2f and %.2f uV at the inputs, hold %.2f uV" \
            $corner [dict get $figures sampled_diff_uv] [dict get $figures kt_ratio] \
            [dict get $figures sampled_inp_uv] [dict get $figures sampled_inn_uv] [dict get $figures hold_diff_uv]]
    }
    return 0
}

# bin/lamhold noise_row [NETLIST CORNER] [SIZES]. Without a netlist it is
# the signoff command bench, on SIGNOFF_NETLIST in SIGNOFF_DIR.
proc lamhold::noise::main_row {arguments} {
    if {[catch {lamhold::fit::place noise_row $arguments 1} place]} {
        puts stderr $place
        return 2
    }
    dict with place {}
    if {[catch {
        if {![string is double -strict $temperature]} {
            fail SIGNOFF_TEMP temperature "expected a number, got '$temperature'"
        }
        set levels [dict get [lamhold::sizes::read $sizes] levels]
        set result [row $netlist $corner $levels [expr {$temperature + 273.15}] $folder]
    } message]} {
        puts stderr "lamhold noise_row: $message"
        return 1
    }
    foreach key {c_n_p_ff c_n_n_ff vn_p_uv vn_n_uv vn_uv} {
        puts [format "%s = %.6g" $key [dict get $result $key]]
    }
    return 0
}
