source [file join [file dirname [file normalize [info script]]] common.tcl]

proc decibels {ratio} {
    return [lamhold::followers::decibels $ratio]
}

# Figures of both decks and of the fit's level run for made-up channels.
# M = 0.9 + a1 x + a2 x^2 + a3 x^3 of the input offset x (V), N in hold
# 2.7 - 0.96 (M - 0.9), and OUT = 1.4 + b1 d + b3 d^3 of d = N - 2.7 (V).
# The channels take the input in antiphase.
proc made_up {args} {
    set terms [dict merge {a1 0.84 a2 0 a3 0 b1 0.85 b3 0 amp 0.5} $args]
    dict with terms {}
    set acquired {}
    set held {}
    set levels {}
    set count 41
    set transfer {{x a1 a2 a3} {expr {0.9 + $a1 * $x + $a2 * $x * $x + $a3 * $x * $x * $x}}}
    set hold {{m} {expr {2.7 - 0.96 * ($m - 0.9)}}}
    set output {{d b1 b3} {expr {1.4 + $b1 * $d + $b3 * $d * $d * $d}}}
    set ends {}
    foreach {name side} {minus -1 zero 0 plus 1} {
        foreach {channel sign} {p 1 n -1} {
            set m [apply $transfer [expr {$sign * $side * $amp}] $a1 $a2 $a3]
            dict set levels m${channel}_acq_$name $m
            dict set levels n${channel}_hold_$name [apply $hold $m]
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        set side [expr {-1 + 2.0 * $index / ($count - 1)}]
        dict set acquired acq_side_$index $side
        dict set held hold_side_$index $side
        foreach {channel sign} {p 1 n -1} {
            dict set acquired acq_x${channel}_m_$index [apply $transfer [expr {$sign * $side * $amp}] $a1 $a2 $a3]
            set low [dict get $levels n${channel}_hold_minus]
            set high [dict get $levels n${channel}_hold_plus]
            set n [expr {($low + $high) / 2 + $side * ($high - $low) / 2}]
            dict set held hold_x${channel}_n_$index $n
            dict set held hold_x${channel}_out_$index [apply $output [expr {$n - 2.7}] $b1 $b3]
        }
    }
    dict set acquired acq_points $count
    dict set held hold_points $count
    return [list $acquired $held $levels]
}

proc distortion {figures} {
    lassign $figures acquired held levels
    set model [lamhold::followers::model $acquired $held $levels {acq.log hold.log fit.log}]
    return [lamhold::followers::distortion [lamhold::followers::harmonics $model]]
}

# a cubic of B_in, a3 = -0.002 /V^2 against a1 = 0.84 at A = 0.5 V, gives
# an HD3 of a3 A^2 / (4 a1) = -1.4881e-4 or -76.548 dBc through a linear
# hold and B_out, and with the cubic's own share of the fundamental
# a3 A^2 / (4 a1 + 3 a3 A^2) = -76.544 dBc

test followers-1.1 {the polynomial fit gives back the coefficients of a cubic} -body {
    set xs [lamhold::fit::spread -1 1 41]
    set ys [lmap x $xs {expr {0.9 + 0.42 * $x - 0.0003 * $x * $x * $x}}]
    set coefficients [dict get [lamhold::followers::polynomial $xs $ys test acq_xp_m] coefficients]
    lmap value $coefficients expected {0.9 0.42 0 -0.0003 0 0 0 0} {expr {abs($value - $expected) < 1e-9}}
} -result {1 1 1 1 1 1 1 1}

test followers-1.2 {HD3 of a cubic B_in against a3 A^2 / (4 a1), with its sign} -body {
    set result [distortion [made_up a3 -0.002]]
    set hand [expr {-0.002 * 0.25 / (4 * 0.84)}]
    list [expr {abs([decibels [dict get $result hd3]] - [decibels $hand]) < 0.01}] \
        [expr {[dict get $result hd3] < 0}] [format %.2f [dict get $result thd_dbc]]
} -result {1 1 -76.54}

# a cubic of B_out: N swings D = 0.96 * 0.84 * 0.5 = 0.4032 V, so b3 =
# 0.01 /V^2 against b1 = 0.85 gives b3 D^2 / (4 b1 + 3 b3 D^2) = 4.7746e-4,
# -66.42 dBc

test followers-1.3 {HD3 of a cubic B_out over the held swing of N} -body {
    set result [distortion [made_up b3 0.01]]
    format %.2f [decibels [dict get $result hd3]]
} -result -66.42

test followers-1.4 {HD2 of both channels cancels in the differential output} -body {
    set result [distortion [made_up a2 0.02 a3 -0.002]]
    list [expr {[dict get $result hd2_dbc] < -200}] [format %.2f [decibels [dict get $result hd3]]]
} -result {1 -76.54}

# combined: -6e-4 and -3e-5 add to -6.3e-4 (-64.01 dBc), -6e-4 and +3e-5 to
# -5.7e-4 (-64.88 dBc); with 1e-5 of HD5 the THD is sqrt(6.3e-4^2 + 1e-5^2)

test followers-2.1 {the third-order terms add with their signs} -body {
    set followers [dict create hd3 -6e-4 harmonics {}]
    foreach harmonic {2 3 4 5 6 7 8 9} {
        dict set followers harmonics $harmonic magnitude [expr {$harmonic == 5 ? 1e-5 : 0.0}]
    }
    dict set followers harmonics 3 magnitude 6e-4
    set same [lamhold::followers::combine $followers -3e-5]
    set opposite [lamhold::followers::combine $followers 3e-5]
    list [format %.2f [dict get $same hd3_dbc]] [format %.2f [dict get $opposite hd3_dbc]] \
        [format %.4e [dict get $same thd]]
} -result {-64.01 -64.88 6.3008e-04}

test followers-2.2 {the worst case takes unequal parts in phase, in both orders and either sign} -body {
    lmap parts {{-6e-4 3e-5} {3e-5 -6e-4} {-3e-5 -6e-4}} {
        format %.4e [lamhold::followers::in_phase {*}$parts]
    }
} -result {6.3000e-04 6.3000e-04 6.3000e-04}

test followers-3.1 {a figure missing from a deck's run fails naming the run and the key} -body {
    lassign [made_up a3 -0.002] acquired held levels
    list [failure {lamhold::followers::model [dict remove $acquired acq_xp_m_12] $held $levels {acq.log hold.log fit.log}}] \
        [failure {lamhold::followers::model $acquired [dict remove $held hold_points] $levels {acq.log hold.log fit.log}}] \
        [failure {lamhold::followers::model $acquired $held [dict remove $levels np_hold_plus] {acq.log hold.log fit.log}}]
} -result {{acq.log: acq_xp_m_12: missing} {hold.log: hold_points: missing} {fit.log: np_hold_plus: missing}}

test followers-3.2 {a garbled figure of a deck's run fails naming the run and the key} -body {
    lassign [made_up a3 -0.002] acquired held levels
    list [failure {lamhold::followers::model $acquired [dict replace $held hold_xn_out_7 nan] $levels {acq.log hold.log fit.log}}] \
        [failure {lamhold::followers::model [dict replace $acquired acq_side_3 1.2.3] $held $levels {acq.log hold.log fit.log}}]
} -result {{hold.log: hold_xn_out_7: expected a finite number, got 'nan'} {acq.log: acq_side_3: expected a finite number, got '1.2.3'}}

test followers-3.3 {too few points, and a sweep that does not rise} -body {
    lassign [made_up a3 -0.002] acquired held levels
    set reversed [dict replace $acquired acq_side_5 [dict get $acquired acq_side_4]]
    list [failure {lamhold::followers::model [dict replace $acquired acq_points 8] $held $levels {acq.log hold.log fit.log}}] \
        [failure {lamhold::followers::model $reversed $held $levels {acq.log hold.log fit.log}}]
} -result {{acq.log: acq_points: 8 points cannot fit a polynomial of degree 7 with a residual} {acq.log: acq_side_5: the sweep does not rise}}

test followers-3.4 {nine points are the fewest that a degree of 7 takes} -body {
    lassign [made_up a3 -0.002] acquired
    set nine [lamhold::followers::sweep [dict replace $acquired acq_points 9] acq.log acq {side xp_m}]
    list [llength [lindex $nine 0]] \
        [failure {lamhold::followers::sweep [dict replace $acquired acq_points 8] acq.log acq {side xp_m}}]
} -result {9 {acq.log: acq_points: 8 points cannot fit a polynomial of degree 7 with a residual}}

# an output that moves by 1e-6 of its level or less has not followed the sweep

test followers-3.5 {an output just over and just under the flat limit} -body {
    set xs [lamhold::fit::spread -1 1 41]
    set moving [lmap x $xs {expr {1.4 + 0.55e-6 * 1.4 * $x}}]
    set flat [lmap x $xs {expr {1.4 + 0.45e-6 * 1.4 * $x}}]
    list [llength [dict get [lamhold::followers::polynomial $xs $moving hold.log hold_xp_out] coefficients]] \
        [failure {lamhold::followers::polynomial $xs $flat hold.log hold_xp_out}]
} -result {8 {hold.log: hold_xp_out: the output does not follow the sweep}}

# the decks on the sized schematic at tt

proc measured {} {
    global measured block
    if {![info exists measured]} {
        set folder [run_folder followers]
        set netlist [lamhold::netlist::write $block $folder/sha.spice]
        set levels [dict get [lamhold::sizes::read $block] levels]
        set fitted [lamhold::fit::fit $netlist tt $levels $folder/fit]
        set measured [dict create netlist $netlist levels $levels fitted $fitted \
            result [lamhold::followers::run $netlist tt $levels $fitted $folder/run]]
    }
    return $measured
}

test followers-4.1 {the source on the flattened name holds N, and B_out follows it} -body {
    set levels [dict get [measured] fitted figures]
    set folder [run_folder followers]/run/hold
    set figures [lamhold::spice::figures [read [set channel [open $folder/run.log]]][close $channel] $folder/run.log]
    set found {}
    foreach {index name} {0 minus 40 plus} {
        lappend found [expr {abs([dict get $figures hold_xp_n_$index] - [dict get $levels np_hold_$name]) < 1e-6}]
    }
    set slope [expr {([dict get $figures hold_xp_out_40] - [dict get $figures hold_xp_out_0])
        / ([dict get $figures hold_xp_n_40] - [dict get $figures hold_xp_n_0])}]
    lappend found [expr {$slope > 0.6 && $slope < 1.0}]
} -result {1 1 1}

test followers-4.2 {a source on a name that is not in the block leaves OUT flat, which fails} -body {
    set data [measured]
    set folder [run_folder followers]
    set text [read [set channel [open benches/followers_hold.sp]]][close $channel]
    set copy [write_file $folder/unforced.sp [string map {xdut.xp.n xdut.xp.nowhere} $text]]
    set lamhold::followers::hold $copy
    set message [failure {lamhold::followers::run [dict get $data netlist] tt [dict get $data levels] \
        [dict get $data fitted] $folder/unforced}]
    set lamhold::followers::hold benches/followers_hold.sp
    string map [list $folder/ {}] $message
} -result {unforced/hold/run.log: hold_xp_out: the output does not follow the sweep}

test followers-4.3 {the polynomials of degree 7 follow the runs within 1 uV, and degree 9 moves HD3 by under 0.05 dB} -body {
    set result [dict get [measured] result]
    set model [dict get $result model]
    set residual 0.0
    foreach side {p n} {
        foreach part {in out} {
            set residual [expr {max($residual, [dict get $model $side $part rms])}]
        }
    }
    set folder [run_folder followers]/run
    set runs {}
    foreach name {acq hold} {
        lappend runs [lamhold::spice::figures [read [set channel [open $folder/$name/run.log]]][close $channel] $folder/$name/run.log]
    }
    set lamhold::followers::degree 9
    set higher [lamhold::followers::model {*}$runs [dict get [measured] fitted figures] {acq hold fit}]
    set lamhold::followers::degree 7
    set moved [expr {[decibels [dict get [lamhold::followers::distortion [lamhold::followers::harmonics $higher]] hd3]]
        - [decibels [dict get $result hd3]]}]
    puts [format "followers-4.3: HD3 %.2f dBc, residual %.3g V, degree 9 moves it by %.3f dB" \
        [decibels [dict get $result hd3]] $residual $moved]
    list [expr {$residual < 1e-6}] [expr {abs($moved) < 0.05}]
} -result {1 1}

# the prediction against the held-sample THD bench on the schematic

test followers-5.1 {the predicted THD at tt lies within 3 dB of the thd bench} -body {
    set folder [run_folder followers-thd]
    set netlist [lamhold::netlist::write $block $folder/sha.spice]
    set predicted [lamhold::predict::corner $block $netlist tt $folder/predict]
    set measured [lamhold::thd::run build/netlist/sha.spice tt $folder/thd]
    puts [format "followers-5.1: THD %.2f dBc predicted, %.2f dBc from the thd bench" \
        [dict get $predicted thd_dbc] [dict get $measured thd_dbc]]
    expr {abs([dict get $predicted thd_dbc] - [dict get $measured thd_dbc]) <= 3.0}
} -result 1

cleanupTests
