# Distortion of the source followers, from DC transfers of B_in in
# acquisition and of B_out in hold, taken through the hold to the held
# differential output

namespace eval lamhold::followers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable acquisition benches/followers_acq.sp
    variable hold benches/followers_hold.sp

    # degree of both polynomials, and the points of one period of the input
    # at which the cascade is evaluated
    variable degree 7
    variable points 256

    # the harmonics of THD
    variable harmonics {2 3 4 5 6 7 8 9}
}

proc lamhold::followers::fail {source key message} {
    return -code error -errorcode {LAMHOLD FOLLOWERS} "$source: $key: $message"
}

# One figure of a run as a finite number.
proc lamhold::followers::number {figures source name} {
    if {![dict exists $figures $name]} {
        fail $source $name missing
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [catch {expr {double($value)}} finite]
            || $finite != $finite || abs($finite) == Inf} {
        fail $source $name "expected a finite number, got '$value'"
    }
    return $finite
}

# The points of a sweep as lists, one for each name, from figures
# ${prefix}_points and ${prefix}_${name}_${index}. The first name is the
# sweep, which must rise.
proc lamhold::followers::sweep {figures source prefix names} {
    variable degree
    set count [number $figures $source ${prefix}_points]
    if {$count != round($count) || $count < $degree + 2} {
        fail $source ${prefix}_points "[format %g $count] points cannot fit a polynomial of degree $degree with a residual"
    }
    set lists {}
    foreach name $names {
        set values {}
        for {set index 0} {$index < round($count)} {incr index} {
            lappend values [number $figures $source ${prefix}_${name}_$index]
        }
        lappend lists $values
    }
    set previous {}
    set index 0
    foreach value [lindex $lists 0] {
        if {$previous ne {} && $value <= $previous} {
            fail $source ${prefix}_[lindex $names 0]_$index "the sweep does not rise"
        }
        set previous $value
        incr index
    }
    return $lists
}

# A polynomial through the points, the coefficients from the constant up.
# A transfer that the sweep leaves flat is refused, because it means that
# the forced node never reached the follower.
proc lamhold::followers::polynomial {xs ys source key} {
    variable degree
    set fitted [lamhold::fit::regress $xs $ys $degree]
    set coefficients [dict get $fitted coefficients]
    set span [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    if {$span <= 1e-6 * [tcl::mathfunc::max {*}[lmap y $ys {expr {abs($y)}}]]} {
        fail $source $key "the output does not follow the sweep"
    }
    return [dict create coefficients $coefficients rms [dict get $fitted rms]]
}

# Held N of a channel against M in acquisition, as the three points of the
# fit's level run at -FS, zero and +FS. Returns {ms ns}.
proc lamhold::followers::held {figures source side} {
    set ms {}
    set ns {}
    foreach name {minus zero plus} {
        lappend ms [number $figures $source m${side}_acq_$name]
        lappend ns [number $figures $source n${side}_hold_$name]
    }
    lassign $ms low middle high
    if {!($low < $middle && $middle < $high) && !($low > $middle && $middle > $high)} {
        fail $source m${side}_acq_zero "M at -FS, zero and +FS ([join $ms {, }] V) is not monotonic"
    }
    return [list $ms $ns]
}

# The parabola through three points, evaluated at x.
proc lamhold::followers::parabola {xs ys x} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# The range that the hold deck sweeps N of each channel over, as the
# middle and half of the held range from -FS to +FS, so that N goes from
# its -FS level to its +FS level as the deck's sweep runs from -1 to 1.
proc lamhold::followers::range {figures source} {
    set found {}
    foreach side {p n} {
        lassign [held $figures $source $side] ms ns
        lassign $ns low - high
        dict set found n${side}mid [expr {($low + $high) / 2.0}]
        dict set found n${side}half [expr {($high - $low) / 2.0}]
    }
    return $found
}

# The model of both channels from the figures of the two decks and the
# fit's level run: for each channel M as a polynomial of the input in
# fractions of full scale, held N as a parabola of M, and OUT as a
# polynomial of the hold deck's sweep.
proc lamhold::followers::model {acquired held levels sources} {
    lassign $sources inside outside fitted
    lassign [sweep $acquired $inside acq {side xp_m xn_m}] sides xp_m xn_m
    lassign [sweep $held $outside hold {side xp_out xn_out}] steps xp_out xn_out
    set range [range $levels $fitted]
    set model [dict create range $range]
    foreach side {p n} {
        lassign [held $levels $fitted $side] ms ns
        dict set model $side map [list $ms $ns]
        dict set model $side in [polynomial $sides [set x${side}_m] $inside acq_x${side}_m]
        dict set model $side out [polynomial $steps [set x${side}_out] $outside hold_x${side}_out]
        dict set model $side mid [dict get $range n${side}mid]
        dict set model $side half [dict get $range n${side}half]
    }
    return $model
}

# The held differential output of the model at an input of u, in fractions
# of full scale.
proc lamhold::followers::output {model u} {
    set outputs {}
    foreach side {p n} {
        set channel [dict get $model $side]
        set m [lamhold::fit::evaluate [dict get $channel in coefficients] $u]
        lassign [dict get $channel map] ms ns
        set n [parabola $ms $ns $m]
        set step [expr {($n - [dict get $channel mid]) / [dict get $channel half]}]
        lappend outputs [lamhold::fit::evaluate [dict get $channel out coefficients] $step]
    }
    return [expr {[lindex $outputs 0] - [lindex $outputs 1]}]
}

# Harmonics of the model with a cosine input of the given amplitude, in
# fractions of full scale: the fundamental's amplitude in V and, for each
# harmonic, its cosine part over that of the fundamental, which carries the
# sign, and its magnitude over the fundamental's.
proc lamhold::followers::harmonics {model {amplitude 1.0}} {
    variable points
    variable harmonics
    set values {}
    for {set index 0} {$index < $points} {incr index} {
        lappend values [output $model [expr {$amplitude * cos(2 * acos(-1) * $index / $points)}]]
    }
    lassign [lamhold::fit::bin $values 1] real imaginary
    set fundamental [expr {hypot($real, $imaginary)}]
    if {$fundamental <= 0} {
        fail lamhold::followers fundamental "the model gives no fundamental"
    }
    set found [dict create fundamental [expr {2 * $fundamental / $points}]]
    foreach harmonic $harmonics {
        lassign [lamhold::fit::bin $values $harmonic] part other
        dict set found $harmonic [dict create signed [expr {$part / $real}] \
            magnitude [expr {hypot($part, $other) / $fundamental}]]
    }
    return $found
}

# The followers' HD3 (signed), their THD and each harmonic in dBc, from the
# harmonics of the model.
proc lamhold::followers::distortion {found} {
    variable harmonics
    set squares 0.0
    set result [dict create fundamental [dict get $found fundamental]]
    foreach harmonic $harmonics {
        set magnitude [dict get $found $harmonic magnitude]
        set squares [expr {$squares + $magnitude * $magnitude}]
        dict set result hd${harmonic}_dbc [decibels $magnitude]
    }
    dict set result hd3 [dict get $found 3 signed]
    dict set result thd [expr {sqrt($squares)}]
    dict set result thd_dbc [decibels [expr {sqrt($squares)}]]
    dict set result harmonics $found
    return $result
}

# dBc of a ratio, with a floor far below any figure that is read, so that
# an exactly cancelled harmonic still prints.
proc lamhold::followers::decibels {ratio} {
    return [expr {20 * log10(max(abs($ratio), 1e-15))}]
}

# The third-order terms of the followers and of eq. 7 taken with their
# signs, and the THD of the followers' harmonics with that HD3 in place of
# their own.
proc lamhold::followers::combine {followers core} {
    variable harmonics
    set third [expr {[dict get $followers hd3] + $core}]
    set squares [expr {$third * $third}]
    foreach harmonic $harmonics {
        if {$harmonic == 3} continue
        set magnitude [dict get $followers harmonics $harmonic magnitude]
        set squares [expr {$squares + $magnitude * $magnitude}]
    }
    return [dict create hd3 $third hd3_dbc [decibels $third] \
        thd [expr {sqrt($squares)}] thd_dbc [decibels [expr {sqrt($squares)}]]]
}

# The worst case of two HD3 parts, their magnitudes taken in phase.
proc lamhold::followers::in_phase {first second} {
    return [expr {abs($first) + abs($second)}]
}

# A deck of the block with its levels, and the given .param values put in.
proc lamhold::followers::deck {bench netlist corner values} {
    variable root
    return [lamhold::spice::substitute [lamhold::spice::deck [file join $root $bench] $netlist $corner] $bench $values]
}

# Runs both decks at a corner, side by side unless one worker is given,
# and returns the distortion of the followers with the model and its
# polynomials. The held range comes from the levels of the capacitance fit
# on the same netlist.
proc lamhold::followers::run {netlist corner levels fitted folder {workers 2}} {
    variable acquisition
    variable hold
    set figures [dict get $fitted figures]
    set fitsource [dict get $figures source]
    set common [list vcm [dict get $levels vcm_v] ibias [dict get $levels ibias_ua]u]
    set inside [file join $folder acq]
    set outside [file join $folder hold]
    set jobs [list \
        [list [deck $acquisition $netlist $corner [concat $common amp [expr {[dict get $levels fs_diff_vpp] / 4.0}]]] $inside] \
        [list [deck $hold $netlist $corner [concat $common [range $figures $fitsource]]] $outside]]
    set results {}
    foreach result [lamhold::spice::batch $jobs [expr {min($workers, [lamhold::spice::workers])}]] {
        lassign $result state found
        if {$state ne "ok"} {
            error "$corner: $found"
        }
        lappend results $found
    }
    lassign $results acquired held
    set model [model $acquired $held $figures [list $inside/run.log $outside/run.log $fitsource]]
    set result [distortion [harmonics $model]]
    dict set result model $model
    return $result
}
