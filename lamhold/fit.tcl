# Capacitance of the N nodes of sha in hold and the HD3 of its sampling core,
# on any netlist of the block, schematic or extracted

namespace eval lamhold::fit {
    # hold nodes, by the labels of the layout and the flattened schematic
    variable nodes {np xp_n nn xn_n mp xp_m mn xn_m}

    # one-frequency .ac, in Hz
    variable frequency 1e6

    # levels of N in the capacitance sweep, and the fewest that a
    # quadratic with a residual allows
    variable points 9
    variable fewest 5

    # levels of M in the regression of the held N, and the tolerances it
    # needs to resolve a third harmonic near -87 dB
    variable steps 21
    variable options "reltol=1e-6 vntol=1e-9"

    # the hold, as the sampler runs it: CLK falls at 1 ns, M is driven to
    # its hold level at 2 ns, N is read 10 ns after the CLK edge at the last
    # point of the run, because meas rounds to 1 uV
    variable edge 1e-9
    variable step 2e-9
    variable read 11e-9
}

proc lamhold::fit::fail {source key message} {
    return -code error -errorcode {LAMHOLD FIT} "$source: $key: $message"
}

# Subcircuits of a SPICE file as a dict of name to {ports lines}, with
# continuation lines joined and comments dropped.
proc lamhold::fit::subcircuits {file} {
    if {![file readable $file]} {
        fail $file netlist "cannot be read"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* $}} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail $file line "a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found {}
    set name {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} {
                    fail $file $name "a .subckt inside a .subckt"
                }
                set name [string tolower [lindex $words 1]]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        fail $file $name "parameters on the .subckt line are not read"
                    }
                    lappend ports $word
                }
                set body {}
            }
            .ends {
                if {$name eq ""} {
                    fail $file .ends "without a .subckt"
                }
                dict set found $name [list $ports $body]
                set name {}
            }
            default {
                if {$name ne ""} {
                    lappend body $words
                }
            }
        }
    }
    if {$name ne ""} {
        fail $file $name "no .ends"
    }
    return $found
}

# Lines of subcircuit name with the subcircuits of the same file written out.
# Nets inside an instance become instance_net in lower case, as Magic labels
# them, and device names take the instance as a suffix.
proc lamhold::fit::flatten {file subcircuits name {map {}} {prefix {}}} {
    lassign [dict get $subcircuits $name] ports body
    set lines {}
    foreach words $body {
        set device [lindex $words 0]
        switch -glob -- [string tolower [string index $device 0]] {
            x {
                set model {}
                set last 0
                for {set index [expr {[llength $words] - 1}]} {$index > 0} {incr index -1} {
                    if {[string first = [lindex $words $index]] < 0} {
                        set model [lindex $words $index]
                        set last $index
                        break
                    }
                }
                set count [expr {$last - 1}]
            }
            b - c - r - l - d - v - i { set count 2 }
            m { set count 4 }
            default {
                fail $file $name "device $device is not read by the fit"
            }
        }
        set nets [lrange $words 1 $count]
        set rest [lrange $words [expr {$count + 1}] end]
        set renamed {}
        foreach net $nets {
            lappend renamed [rename $net $map $prefix]
        }
        set local [expr {$prefix eq "" ? $device : "${device}_$prefix"}]

        # an instance of a subcircuit of the same file is written out
        if {[string index [string tolower $device] 0] eq "x"
                && [dict exists $subcircuits [string tolower $model]]} {
            set inner [lindex [dict get $subcircuits [string tolower $model]] 0]
            if {[llength $inner] != [llength $renamed]} {
                fail $file $device "[llength $renamed] nets for the [llength $inner] ports of $model"
            }
            set submap {}
            foreach port $inner net $renamed {
                dict set submap [string tolower $port] $net
            }
            set path [string tolower [expr {$prefix eq "" ? $device : "${prefix}_$device"}]]
            lappend lines {*}[flatten $file $subcircuits [string tolower $model] $submap $path]
        } else {
            lappend lines [join [list $local {*}$renamed {*}$rest]]
        }
    }
    return $lines
}

proc lamhold::fit::rename {net map prefix} {
    set key [string tolower $net]
    if {[dict exists $map $key]} {
        return [dict get $map $key]
    }
    if {$prefix eq "" || $key in {0 gnd}} {
        return $net
    }
    return ${prefix}_$key
}

# A flat copy of sha named sha_probe, with the hold nodes of both channels
# brought out after its own ports.
proc lamhold::fit::probe {file} {
    variable nodes
    set subcircuits [subcircuits $file]
    if {![dict exists $subcircuits sha]} {
        fail $file sha "no .subckt sha"
    }
    set lines [flatten $file $subcircuits sha]
    set ports [lindex [dict get $subcircuits sha] 0]

    # nets as the netlist spells them
    set nets {}
    foreach line $lines {
        foreach word [lrange [split $line] 1 end] {
            dict set nets [string tolower $word] $word
        }
    }
    set extra {}
    foreach {port net} $nodes {
        if {![dict exists $nets $net]} {
            fail $file $net "no such net in sha"
        }
        lappend extra [dict get $nets $net]
    }
    return [join [list ".subckt sha_probe $ports $extra" {*}$lines ".ends sha_probe"] \n]
}

# The common part of the fit's decks: title, models, the probe and the pins.
proc lamhold::fit::deck {title header probe levels clock} {
    set vcm [dict get $levels vcm_v]
    set ibias [dict get $levels ibias_ua]
    set half [expr {[dict get $levels fs_diff_vpp] / 4.0}]
    return [join [list "* $title" $header $probe \
        ".param vcm=$vcm ibias=${ibias}u half=$half side=0" \
        "VDD vdd 0 {vdd}" "VSS vss 0 0" "IBIAS vdd ibias {ibias}" \
        "VINP inp 0 {vcm+side*half}" "VINN inn 0 {vcm-side*half}" \
        "VCLK clk 0 $clock" "CLP outp 0 0.5p" "CLN outn 0 0.5p" \
        "XDUT vdd vss inp inn outp outn clk ibias np nn mp mn sha_probe"] \n]
}

# M in acquisition and N at the end of a hold from a settled acquisition,
# at -FS, zero and +FS.
proc lamhold::fit::levels_deck {header probe levels} {
    set lines [list [deck "sha levels of M and N, from acquisition into hold" $header $probe $levels \
        "pulse({vdd} 0 2n 100p 100p 1 2)"] .control]
    foreach {name side} {minus -1 zero 0 plus 1} {
        lappend lines "alterparam side=$side" reset op \
            "let mp_acq_$name = v(mp)" "let mn_acq_$name = v(mn)" "print mp_acq_$name mn_acq_$name" \
            "tran 20p 22n" \
            "meas tran np_hold_$name find v(np) at=22n" \
            "meas tran nn_hold_$name find v(nn) at=22n" \
            "meas tran mp_hold_$name find v(mp) at=22n" \
            "meas tran mn_hold_$name find v(mn) at=22n"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# N-node capacitance in hold by a one-frequency .ac: the total at the hold
# level of N with M at AC ground through S1, then the parasitic alone at
# each level, with M carried along with N so that no current flows in C_H.
proc lamhold::fit::capacitance_deck {header probe levels centre sweep} {
    variable frequency
    set lines [list [deck "sha N-node capacitance in hold, one-frequency .ac" $header $probe $levels 0]]
    foreach side {p n} {
        lappend lines "VN$side n$side 0 dc [dict get $centre $side] ac 0" \
            "VB$side b$side 0 dc 0 ac 0" "CB$side m$side b$side 1"
    }
    lappend lines .control "set numdgt=12"
    set omega [expr {2 * acos(-1) * $frequency}]
    foreach side {p n} {
        lappend lines "alter VN$side acmag=1" "ac lin 1 $frequency $frequency" \
            "let cn_total_$side = -imag(i(VN$side))/$omega" "print cn_total_$side" \
            "alter VB$side acmag=1"
        set index 0
        foreach level [dict get $sweep $side] {
            incr index
            lappend lines "alter VN$side dc=$level" "ac lin 1 $frequency $frequency" \
                "let c${side}_$index = -imag(i(VN$side))/$omega" "print c${side}_$index"
        }
        lappend lines "alter VN$side acmag=0" "alter VB$side acmag=0" \
            "alter VN$side dc=[dict get $centre $side]"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# The held N of both channels with M driven from an ideal source at each
# level, its acquisition value, then its hold value.
proc lamhold::fit::core_deck {header probe levels drive} {
    variable options
    variable edge
    variable step
    variable read
    set rise [expr {$step + 100e-12}]
    set lines [list [deck "sha sampling core driven at M, held N against M" $header $probe $levels \
        "pulse({vdd} 0 $edge 100p 100p 1 2)"] ".options $options" \
        ".param vmp=[dict get $drive centre] vmn=[dict get $drive centre] vhold=[dict get $drive hold]" \
        "VMP mp 0 pwl(0 {vmp} $step {vmp} $rise {vhold})" \
        "VMN mn 0 pwl(0 {vmn} $step {vmn} $rise {vhold})" .control "set numdgt=12"]
    set index 0
    foreach offset [dict get $drive offsets] {
        incr index
        set side [expr {$offset / [dict get $drive amplitude]}]
        lappend lines "alterparam vmp=[expr {[dict get $drive centre] + $offset}]" \
            "alterparam vmn=[expr {[dict get $drive centre] - $offset}]" \
            "alterparam side=$side" reset "tran 5p $read" \
            "let held_$index = v(np)\[length(time) - 1\] - v(nn)\[length(time) - 1\]" "print held_$index"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Least squares of a polynomial of the given degree through the points.
# Returns the coefficients from the constant up, their standard errors and
# the rms residual.
proc lamhold::fit::regress {xs ys degree} {
    set count [llength $xs]
    set terms [expr {$degree + 1}]
    if {$count != [llength $ys]} {
        error "regress: [llength $xs] abscissas for [llength $ys] values"
    }
    if {$count <= $terms} {
        error "regress: $count points cannot give a residual for degree $degree"
    }

    # normal equations
    for {set row 0} {$row < $terms} {incr row} {
        for {set column 0} {$column < $terms} {incr column} {
            set normal($row,$column) 0.0
        }
        set right($row) 0.0
    }
    foreach x $xs y $ys {
        for {set row 0} {$row < $terms} {incr row} {
            for {set column 0} {$column < $terms} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) + pow($x, $row + $column)}]
            }
            set right($row) [expr {$right($row) + $y * pow($x, $row)}]
        }
    }
    set inverse [invert [array get normal] $terms]
    set coefficients {}
    for {set row 0} {$row < $terms} {incr row} {
        set sum 0.0
        for {set column 0} {$column < $terms} {incr column} {
            set sum [expr {$sum + [dict get $inverse $row,$column] * $right($column)}]
        }
        lappend coefficients $sum
    }

    set squares 0.0
    foreach x $xs y $ys {
        set squares [expr {$squares + pow($y - [evaluate $coefficients $x], 2)}]
    }
    set variance [expr {$squares / ($count - $terms)}]
    set errors {}
    for {set row 0} {$row < $terms} {incr row} {
        lappend errors [expr {sqrt($variance * [dict get $inverse $row,$row])}]
    }
    return [dict create coefficients $coefficients errors $errors rms [expr {sqrt($squares / $count)}]]
}

proc lamhold::fit::evaluate {coefficients x} {
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * $x + $coefficient}]
    }
    return $sum
}

# Inverse of a square matrix given as a dict of row,column, by Gauss-Jordan
# elimination with partial pivoting.
proc lamhold::fit::invert {matrix size} {
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set a($row,$column) [dict get $matrix $row,$column]
            set b($row,$column) [expr {$row == $column ? 1.0 : 0.0}]
        }
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs($a($row,$pivot)) > abs($a($best,$pivot))} {
                set best $row
            }
        }
        if {$a($best,$pivot) == 0} {
            error "regress: the points do not fix every coefficient"
        }
        for {set column 0} {$column < $size} {incr column} {
            foreach name {a b} {
                set swap [set ${name}($pivot,$column)]
                set ${name}($pivot,$column) [set ${name}($best,$column)]
                set ${name}($best,$column) $swap
            }
        }
        set scale $a($pivot,$pivot)
        for {set column 0} {$column < $size} {incr column} {
            set a($pivot,$column) [expr {$a($pivot,$column) / $scale}]
            set b($pivot,$column) [expr {$b($pivot,$column) / $scale}]
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor $a($row,$pivot)
            for {set column 0} {$column < $size} {incr column} {
                set a($row,$column) [expr {$a($row,$column) - $factor * $a($pivot,$column)}]
                set b($row,$column) [expr {$b($row,$column) - $factor * $b($pivot,$column)}]
            }
        }
    }
    return [array get b]
}

# Evenly spaced levels from low to high.
proc lamhold::fit::spread {low high count} {
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {$low + ($high - $low) * $index / double($count - 1)}]
    }
    return $levels
}

# A figure of a run, numeric, or an error naming the run's log and the key.
proc lamhold::fit::figure {figures name source} {
    if {![dict exists $figures $name]} {
        fail $source $name missing
    }
    return [dict get $figures $name]
}

# Header lines for a corner of lamhold::spice, or those signoff gives a
# command bench.
proc lamhold::fit::header {corner} {
    global env
    if {$corner eq "signoff"} {
        foreach name {SIGNOFF_HEADER SIGNOFF_VDD} {
            if {![info exists env($name)]} {
                fail signoff $name "not set"
            }
        }
        return ".include $env(SIGNOFF_HEADER)\n.param vdd=$env(SIGNOFF_VDD)"
    }
    return [lamhold::spice::header $corner]
}

# Levels of M and N of one netlist, and the levels of N at which the
# capacitance is read: the held range about the hold level at zero input.
# Returns {figures centre sweep}, centre and sweep by channel p and n.
proc lamhold::fit::held_range {netlist corner levels folder} {
    variable points
    variable fewest
    if {$points < $fewest} {
        fail lamhold::fit points "$points levels of N, fewer than $fewest"
    }
    set source $folder/levels/run.log
    set found [lamhold::spice::run [levels_deck [header $corner] [probe $netlist] $levels] $folder/levels]
    set figures [dict create source $source]
    foreach name {mp_acq_minus mp_acq_zero mp_acq_plus mn_acq_minus mn_acq_zero mn_acq_plus mp_hold_zero mn_hold_zero
            np_hold_minus np_hold_zero np_hold_plus nn_hold_minus nn_hold_zero nn_hold_plus} {
        dict set figures $name [figure $found $name $source]
    }
    set centre {}
    set sweep {}
    foreach side {p n} {
        set zero [dict get $figures n${side}_hold_zero]
        set ends [list [dict get $figures n${side}_hold_minus] [dict get $figures n${side}_hold_plus]]
        set span [expr {max(abs([lindex $ends 0] - $zero), abs([lindex $ends 1] - $zero))}]
        dict set centre $side $zero
        dict set sweep $side [spread [expr {$zero - $span}] [expr {$zero + $span}] $points]
    }
    return [list $figures $centre $sweep]
}

# The capacitance at N of each channel at the levels of the sweep, fitted
# about the centre. Capacitances in F, alpha1 in 1/V and alpha2 in 1/V^2,
# for each channel and their mean.
proc lamhold::fit::capacitance {netlist corner levels centre sweep folder} {
    variable fewest
    variable frequency
    set source $folder/capacitance/run.log
    foreach side {p n} {
        if {[llength [dict get $sweep $side]] < $fewest} {
            fail $source sweep "[llength [dict get $sweep $side]] levels of N in channel $side, fewer than $fewest"
        }
    }
    set found [lamhold::spice::run [capacitance_deck [header $corner] [probe $netlist] $levels $centre $sweep] \
        $folder/capacitance]
    set result [dict create frequency $frequency]
    foreach side {p n} {
        set total [figure $found cn_total_$side $source]
        set values {}
        set offsets {}
        set index 0
        foreach level [dict get $sweep $side] {
            incr index
            lappend values [figure $found c${side}_$index $source]
            lappend offsets [expr {$level - [dict get $centre $side]}]
        }
        set fitted [regress $offsets $values 2]
        lassign [dict get $fitted coefficients] c0 c1 c2
        if {$c0 <= 0} {
            fail $source c${side}_1 "the fitted capacitance at the hold level is $c0 F"
        }
        dict set result $side [dict create level [dict get $centre $side] levels [dict get $sweep $side] \
            capacitance $values c0 $c0 alpha1 [expr {$c1 / $c0}] alpha2 [expr {$c2 / $c0}] \
            residual [expr {[dict get $fitted rms] / $c0}] total $total c_h [expr {$total - $c0}]]
    }
    foreach key {c0 alpha1 alpha2 total c_h} {
        dict set result $key [expr {([dict get $result p $key] + [dict get $result n $key]) / 2.0}]
    }
    return $result
}

# C_N of each channel at its hold level, in F: the totals of the
# capacitance deck without the sweep of the parasitic.
proc lamhold::fit::totals {netlist corner levels centre folder} {
    set source $folder/totals/run.log
    set found [lamhold::spice::run [capacitance_deck [header $corner] [probe $netlist] $levels $centre {p {} n {}}] \
        $folder/totals]
    set result {}
    foreach side {p n} {
        set total [figure $found cn_total_$side $source]
        if {![string is double -strict $total] || $total <= 0} {
            fail $source cn_total_$side "expected a positive capacitance, got '$total'"
        }
        dict set result $side $total
    }
    return $result
}

# The capacitance fit of one netlist about the hold level of N at zero input.
proc lamhold::fit::fit {netlist corner levels folder} {
    lassign [held_range $netlist $corner $levels $folder] figures centre sweep
    set result [capacitance $netlist $corner $levels $centre $sweep $folder]
    dict set result figures $figures
    return $result
}

# HD3 of the sampling core against the equation with the fitted alpha2.
# The held differential N is regressed on the offset of M from its level
# at zero input, over the full-scale range of M on each side.
proc lamhold::fit::hd3 {netlist corner levels folder} {
    variable steps
    set fitted [fit $netlist $corner $levels $folder]
    set figures [dict get $fitted figures]

    # drive of M from the levels of the fit
    set drive [drive $figures [spread -1 1 $steps]]
    set amplitude [dict get $drive amplitude]
    set offsets [dict get $drive offsets]

    set header [header $corner]
    set source $folder/core/run.log
    set found [lamhold::spice::run [core_deck $header [probe $netlist] $levels $drive] $folder/core]
    set scaled {}
    set held {}
    set index 0
    foreach offset $offsets {
        incr index
        lappend scaled [expr {$offset / $amplitude}]
        lappend held [figure $found held_$index $source]
    }

    lassign [harmonic $scaled $held $source] measured error e1 rms
    set predicted [lamhold::equations::hd3 [dict get $fitted alpha2] [dict get $fitted c0] \
        [dict get $fitted c_h] $amplitude]
    return [dict create fit $fitted amplitude $amplitude held $held gain [expr {$e1 / (2 * $amplitude)}] \
        measured $measured predicted $predicted \
        hd3_measured_db [lamhold::equations::decibels $measured] \
        hd3_predicted_db [lamhold::equations::decibels $predicted] \
        hd3_error_db [expr {[lamhold::equations::decibels $measured] - [lamhold::equations::decibels $predicted]}] \
        hd3_sign_agree [expr {$measured * $predicted > 0}] \
        hd3_divided_error_db [expr {[lamhold::equations::decibels $measured] - [lamhold::equations::decibels \
            [lamhold::equations::hd3_divided [dict get $fitted alpha2] [dict get $fitted c0] [dict get $fitted c_h] $amplitude]]}] \
        hd3_stderr_db [lamhold::equations::decibels $error] \
        residual_uv [expr {1e6 * $rms}]]
}

# The drive of M from the levels of the fit: its level at zero input, the
# full-scale amplitude on each side, its hold level, and an offset for each
# fraction of full scale given.
proc lamhold::fit::drive {figures sides} {
    set centre [expr {([dict get $figures mp_acq_zero] + [dict get $figures mn_acq_zero]) / 2.0}]
    set amplitude [expr {abs([dict get $figures mp_acq_plus] - [dict get $figures mp_acq_minus]) / 2.0}]
    set hold [expr {([dict get $figures mp_hold_zero] + [dict get $figures mn_hold_zero]) / 2.0}]
    set offsets [lmap side $sides {expr {$side * $amplitude}}]
    return [dict create centre $centre amplitude $amplitude hold $hold offsets $offsets]
}

# HD3 of the same core from a held-sample DFT: M is driven at each of count
# samples of a full-scale cosine of the given number of cycles, which must
# be coherent. For a cosine drive the DFT of the held values is real at
# both bins, so their ratio carries the sign of the third harmonic.
proc lamhold::fit::dft_hd3 {netlist corner levels folder count cycles} {
    if {$cycles < 1 || 3 * $cycles >= $count / 2.0 || [gcd $cycles $count] != 1} {
        fail lamhold::fit cycles "$cycles cycles in $count samples are not coherent below the third harmonic"
    }
    lassign [held_range $netlist $corner $levels $folder] figures
    set sides {}
    for {set index 0} {$index < $count} {incr index} {
        lappend sides [expr {cos(2 * acos(-1) * $cycles * $index / $count)}]
    }
    set drive [drive $figures $sides]
    set amplitude [dict get $drive amplitude]
    set source $folder/dft/run.log
    set found [lamhold::spice::run [core_deck [header $corner] [probe $netlist] $levels $drive] $folder/dft]
    set held {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend held [figure $found held_$index $source]
    }
    lassign [bin $held $cycles] real1 imaginary1
    lassign [bin $held [expr {3 * $cycles}]] real3 imaginary3
    return [dict create amplitude $amplitude held $held fundamental [list $real1 $imaginary1] \
        third [list $real3 $imaginary3] hd3 [expr {$real3 / $real1}]]
}

proc lamhold::fit::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# One bin of the DFT of a record, {real imaginary}.
proc lamhold::fit::bin {values index} {
    set count [llength $values]
    set real 0.0
    set imaginary 0.0
    set sample 0
    foreach value $values {
        set angle [expr {2 * acos(-1) * $index * $sample / $count}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr sample
    }
    return [list $real $imaginary]
}

# Signed HD3 and its standard error from held values against the input
# scaled to the full-scale amplitude. With held = e0 + e1 u + e2 u^2 + e3 u^3,
# a full-scale sine gives a third harmonic of e3/4 against e1. Returns
# {hd3 error e1 rms}.
proc lamhold::fit::harmonic {scaled held source} {
    set regression [regress $scaled $held 3]
    lassign [dict get $regression coefficients] - e1 - e3
    lassign [dict get $regression errors] - - - error3
    set largest [tcl::mathfunc::max {*}[lmap value $held {expr {abs($value)}}]]
    if {abs($e1) <= 1e-12 * $largest} {
        fail $source held "the regression found no first-order term"
    }
    return [list [expr {$e3 / (4 * $e1)}] [expr {$error3 / (4 * abs($e1))}] $e1 [dict get $regression rms]]
}

# Where a command runs: on NETLIST at a corner of lamhold::spice (tt unless
# given), or, for a signoff command bench given no netlist, on
# SIGNOFF_NETLIST in SIGNOFF_DIR. Returns a dict of netlist, corner,
# folder, temperature in C and sizes, or fails with what to print.
proc lamhold::fit::place {command arguments bench} {
    global env
    if {$bench && [llength $arguments] <= 1} {
        foreach name {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
            if {![info exists env($name)]} {
                error "lamhold $command: $name is not set; give NETLIST and CORNER"
            }
        }
        set place [dict create netlist $env(SIGNOFF_NETLIST) corner signoff \
            folder $env(SIGNOFF_DIR)/$command temperature $env(SIGNOFF_TEMP) sizes [lindex $arguments 0]]
    } else {
        lassign $arguments netlist corner sizes
        if {$netlist eq "" || [llength $arguments] > 3} {
            error [lamhold::usage]
        }
        if {$corner eq ""} {
            set corner tt
        }
        if {![dict exists $lamhold::spice::corners $corner]} {
            error "lamhold $command: unknown corner '$corner'"
        }
        set place [dict create netlist $netlist corner $corner folder [file join build $command $corner] \
            temperature [dict get $lamhold::spice::corners $corner temp] sizes $sizes]
    }
    if {[dict get $place sizes] eq ""} {
        dict set place sizes build/sha/sizes.tcl
    }
    return $place
}

# bin/lamhold fit and hd3_model. Without a netlist, hd3_model runs as the
# signoff command bench, on SIGNOFF_NETLIST in SIGNOFF_DIR.
proc lamhold::fit::main {command arguments} {
    if {[catch {place $command $arguments [expr {$command eq "hd3_model"}]} place]} {
        puts stderr $place
        return 2
    }
    dict with place {}

    if {[catch {
        set levels [dict get [lamhold::sizes::read $sizes] levels]
        if {$command eq "fit"} {
            set result [fit $netlist $corner $levels $folder]
            set fitted $result
        } else {
            set result [hd3 $netlist $corner $levels $folder]
            set fitted [dict get $result fit]
        }
    } message]} {
        puts stderr "lamhold $command: $message"
        return 1
    }

    # the fit, for each channel and for both
    foreach side {p n} {
        foreach key {c0 alpha1 alpha2 residual} {
            set value [dict get $fitted $side $key]
            if {$key eq "c0"} {
                puts [format "c0_%s_ff = %.6g" $side [expr {1e15 * $value}]]
            } else {
                puts [format "%s_%s = %.6g" $key $side $value]
            }
        }
    }
    set total [dict get $fitted total]
    puts [format "c0_ff = %.6g\nalpha1 = %.6g\nalpha2 = %.6g" [expr {1e15 * [dict get $fitted c0]}] \
        [dict get $fitted alpha1] [dict get $fitted alpha2]]
    puts [format "c_h_ff = %.6g\nc_n_ff = %.6g\nvn_uv = %.6g" [expr {1e15 * [dict get $fitted c_h]}] \
        [expr {1e15 * $total}] [expr {1e6 * [lamhold::equations::kt_noise $total [expr {$temperature + 273.15}]]}]]
    if {$command eq "fit"} {
        return 0
    }

    foreach key {hd3_measured_db hd3_predicted_db hd3_error_db hd3_divided_error_db hd3_stderr_db} {
        puts [format "%s = %.4f" $key [dict get $result $key]]
    }
    puts "hd3_sign_agree = [dict get $result hd3_sign_agree]"
    puts [format "held_gain = %.6g\nresidual_uv = %.4g" [dict get $result gain] [dict get $result residual_uv]]

    # the cubic term must be resolved 10 dB below the predicted one
    set limit [expr {[dict get $result hd3_predicted_db] - 10}]
    if {[dict get $result hd3_stderr_db] > $limit} {
        puts stderr [format "lamhold hd3_model: the standard error of the cubic term, %.2f dB, is not 10 dB below the predicted term, %.2f dB" \
            [dict get $result hd3_stderr_db] [dict get $result hd3_predicted_db]]
        return 1
    }
    return 0
}
