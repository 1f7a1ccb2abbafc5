# Sizes of sha from its specification

namespace eval lamhold::sizer {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Starting sizes of each channel, the hand-set sizes of the nfet channel
    # and those of tests/cases/sha_pfet.sizes.tcl for the pfet channel. The
    # rules replace the finger counts of B_in, its sink, S1, S2, B_out and the
    # output sink, the side of C_H, the common mode and one resistor of the
    # V_B2 ladder. A device that needs more than the most fingers gets wider
    # fingers. Lengths, the rest of the bias and the phase generator are kept
    # as given here.
    variable seeds {
        nfet {
            levels {vcm_v 2.0}
            channel {
                bin    {type nfet w 15   l 0.5 nf 8}
                sinksw {type nfet w 10   l 0.5 nf 4}
                steer  {type nfet w 10   l 0.5 nf 4}
                sink   {type nfet w 25   l 2.5 nf 12}
                s1     {type pfet w 10   l 0.5 nf 10}
                ch     {type mim  w 15.6 l 15.6}
                s2     {type nfet w 5    l 0.5 nf 2}
                s2p    {type pfet w 5    l 0.5 nf 2}
                bout   {type nfet w 10   l 0.5 nf 6}
                osink  {type nfet w 25   l 2.5 nf 16}
            }
            bias {
                ref    {type nfet w 25   l 2.5 nf 2}
                b1     {type nfet w 10   l 0.5 nf 8}
                b1sink {type nfet w 25   l 2.5 nf 8}
                pdn    {type nfet w 25   l 2.5 nf 2}
                pref   {type pfet w 10   l 1   nf 2}
                b2src  {type pfet w 10   l 1   nf 4}
                b2     {type pfet w 10   l 0.5 nf 4}
                swsrc  {type pfet w 10   l 1   nf 4}
                swref  {type nfet w 25   l 2.5 nf 4}
                vx     {type nfet w 15   l 0.5 nf 8}
                osrc   {type pfet w 10   l 1   nf 4}
                oref   {type nfet w 25   l 2.5 nf 4}
                cancel {type mim  w 5.7  l 5.7}
                rtop   {type res  w 0.35 l 40}
                rbot   {type res  w 0.35 l 8}
                dcb1   {type mim  w 25   l 25}
                dcb2   {type mim  w 30   l 30}
                dcbias {type mim  w 15   l 15}
            }
        }
        pfet {
            levels {vcm_v 0.95}
            channel {
                bin    {type pfet w 15   l 0.5 nf 16}
                sinksw {type pfet w 10   l 0.5 nf 8}
                steer  {type pfet w 10   l 0.5 nf 8}
                sink   {type pfet w 15   l 2.5 nf 36}
                s1     {type nfet w 10   l 0.5 nf 10}
                ch     {type mim  w 15.6 l 15.6}
                s2     {type nfet w 5    l 0.5 nf 2}
                s2p    {type pfet w 5    l 0.5 nf 2}
                bout   {type pfet w 10   l 0.5 nf 20}
                osink  {type pfet w 25   l 2   nf 32}
            }
            bias {
                ref    {type nfet w 25   l 2.5 nf 2}
                b1     {type pfet w 10   l 0.5 nf 8}
                b1sink {type pfet w 25   l 2   nf 8}
                pdn    {type nfet w 25   l 2.5 nf 2}
                pref   {type pfet w 25   l 2   nf 4}
                b2src  {type nfet w 25   l 2.5 nf 4}
                b2     {type nfet w 10   l 0.5 nf 4}
                swsrc  {type nfet w 25   l 2.5 nf 4}
                swref  {type pfet w 15   l 2.5 nf 12}
                vx     {type pfet w 15   l 0.5 nf 16}
                osrc   {type nfet w 25   l 2.5 nf 4}
                oref   {type pfet w 25   l 2   nf 8}
                cancel {type mim  w 5.7  l 5.7}
                rtop   {type res  w 0.35 l 6}
                rbot   {type res  w 0.35 l 40}
                dcb1   {type mim  w 25   l 25}
                dcb2   {type mim  w 30   l 30}
                dcbias {type mim  w 15   l 15}
            }
        }
    }

    # the phase generator, the same for both channels
    variable phases {
        invn   {type nfet w 4    l 0.5 nf 2}
        invp   {type pfet w 4    l 0.5 nf 4}
        bufn   {type nfet w 5    l 0.5 nf 2}
        bufp   {type pfet w 5    l 0.5 nf 4}
        drvn   {type nfet w 10   l 0.5 nf 4}
        drvp   {type pfet w 10   l 0.5 nf 8}
    }
    dict for {polarity seed} $seeds {
        dict set seeds $polarity phases $phases
    }

    # constants of the rules, each with its reason in the design notes
    variable constants {
        passes            3
        rounds            2
        noise_share_db    6
        model_db          2
        wiring_ff         40
        s1_delay_ns       2.5
        acquisition_share 0.5
        mim_step_um       0.1
        vcm_step_v        0.1
        ladder_step_um    1
        max_fingers       40
        max_width_um      100
        max_mim_um        30
    }

    # the resistor of the V_B2 ladder that the level rule lengthens: the
    # foot for the nfet channel's low V_B2, the head for the pfet channel's
    variable ladders {nfet rbot pfet rtop}

    # the corners of the rules
    variable rule_corners {
        ch   tt
        s1   ss_hot
        bin  {tt ss_hot ff_cold}
        sink ss_hot
        bout ss_hot
        s2   ss_hot
    }
}

proc lamhold::sizer::fail {file key message} {
    return -code error -errorcode {LAMHOLD SIZER} "$file: $key: $message"
}

# The figures the rules need from the specification, in SI units.
proc lamhold::sizer::targets {spec file} {
    set conditions [dict get $spec conditions]
    set rows [dict get $spec rows]
    foreach {name bound} {thd max sndr min feedthrough max settling max pedestal max supply max hd3_model max} {
        if {![dict exists $rows $name $bound]} {
            fail $file rows.$name.$bound "missing, and the sizer needs it"
        }
    }
    set hottest -Inf
    dict for {corner entry} [dict get $spec corners] {
        set hottest [expr {max($hottest, [dict get $entry temp])}]
    }
    return [dict create file $file \
        fullscale   [dict get $conditions full_scale_diff] \
        vcm         [dict get $conditions input_common_mode] \
        rate        [expr {1e6 * [dict get $conditions sample_rate]}] \
        load        [expr {1e-12 * [dict get $conditions load]}] \
        ibias       [dict get $conditions ibias] \
        vdd_max     [dict get $conditions vdd max] \
        hottest     [expr {$hottest + 273.15}] \
        thd         [dict get $rows thd max] \
        sndr        [dict get $rows sndr min] \
        feedthrough [dict get $rows feedthrough max] \
        settling    [expr {1e-9 * [dict get $rows settling max]}] \
        pedestal    [expr {1e-3 * [dict get $rows pedestal max]}] \
        supply      [dict get $rows supply max] \
        model       [dict get $rows hd3_model max]]
}

# Text of a sizes dict as the netlist writer and the layout read it.
proc lamhold::sizer::text {sizes source} {
    set lines [list "# Sizes of sha, written by bin/lamhold size from $source; do not edit."]
    lappend lines "# A Tcl dict; w is the width of one finger. Lengths and widths in um,"
    lappend lines "# currents in uA, voltages in V."
    if {[dict exists $sizes polarity]} {
        lappend lines "polarity [dict get $sizes polarity]"
    }
    lappend lines "levels \{"
    dict for {name value} [dict get $sizes levels] {
        lappend lines [format "    %-12s %s" $name $value]
    }
    lappend lines "\}"
    foreach section {channel bias phases} {
        lappend lines "$section \{"
        dict for {name entry} [dict get $sizes $section] {
            set fields [list type [dict get $entry type]]
            foreach key {w l nf} {
                if {[dict exists $entry $key]} {
                    lappend fields $key [dict get $entry $key]
                }
            }
            lappend lines [format "    %-6s {%s}" $name $fields]
        }
        lappend lines "\}"
    }
    return [join $lines \n]\n
}

proc lamhold::sizer::save {file text} {
    file mkdir [file dirname $file]
    set channel [open $file.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $file.part $file
    return $file
}

# A number rounded up to a step, kept clear of float dust.
proc lamhold::sizer::ceiling {value step} {
    return [expr {$step * ceil($value / $step - 1e-9)}]
}

proc lamhold::sizer::grid {value} {
    return [format %g [expr {round($value / 0.005) * 0.005}]]
}

# One figure of a corner's run as a finite number.
proc lamhold::sizer::take {figures corner name} {
    return [lamhold::levels::value $figures $corner $name]
}

# MIM capacitance of a side in um, F, and the side of a capacitance.
proc lamhold::sizer::mim {side} {
    return [expr {1e-15 * [lamhold::gain::mim_capacitance $side $side]}]
}

proc lamhold::sizer::mim_side {capacitance} {
    set ca [dict get $lamhold::gain::mim ca]
    return [expr {sqrt($capacitance / $ca) - [dict get $lamhold::gain::mim dw]}]
}

# Rule of C_H at tt: the largest of the noise allotment of the sndr row at
# the hottest corner, HD3 of eq. 7 beside the followers' under the thd row,
# and eq. 7 itself within part of the hd3_model row's band once the routes
# at N are added.
proc lamhold::sizer::rule_ch {sizes measured targets} {
    variable constants
    dict with constants {}
    set figures [dict get $measured tt]
    set fitted [dict get $measured fit]
    set c0 [dict get $fitted c0]
    set alpha2 [dict get $fitted alpha2]
    set parasitic $c0

    # HD3 of eq. 7 at the full-scale amplitude of M, in phase with the
    # followers' HD3 at tt, under the thd row less the prediction's band
    set amplitude [expr {([take $figures tt acq_pos_xp_m] - [take $figures tt acq_pos_xn_m]) / 2}]
    set followers [followers $measured tt]
    set band [dict get $lamhold::predict::bands thd_dbc]
    set limit [expr {[dict get $targets thd] - $band}]
    set share [expr {pow(10, $limit / 20.0) - abs($followers)}]
    if {$share <= 0} {
        fail [dict get $targets file] rows.thd [format "the followers alone give %.2f dBc of HD3 at tt, which leaves\
            eq. 7 nothing under the %.2f dBc of rows.thd less the %g dB band of the prediction" \
            [lamhold::followers::decibels $followers] $limit $band]
    }
    set distortion [expr {abs($alpha2) * $c0 * $amplitude * $amplitude / (12 * $share)}]

    # eq. 7 drops (1 + C0/C_H)^3
    set wiring [expr {1e-15 * $wiring_ff}]
    set model [expr {($c0 + $wiring) / (pow(10, $model_db / 60.0) - 1)}]

    # sampled noise at N against the signal at N
    set gain [expr {abs([take $figures tt hold_pos_xp_n] - [take $figures tt hold_pos_xn_n])
        / ([dict get $targets fullscale] / 2.0)}]
    set snr [expr {[dict get $targets sndr] + $noise_share_db}]
    set allowed [expr {$gain * [dict get $targets fullscale] / 4.0 * pow(10, -$snr / 20.0)}]
    set total [expr {$lamhold::equations::boltzmann * [dict get $targets hottest] / ($allowed * $allowed)}]
    set noise [expr {max(0.0, $total - $parasitic)}]

    set needed [expr {max($distortion, $model, $noise)}]
    set binding [lindex [lsort -real -index 1 -decreasing \
        [list [list thd $distortion] [list hd3_model $model] [list sndr $noise]]] 0 0]
    set side [ceiling [mim_side $needed] $mim_step_um]
    if {$side > $max_mim_um} {
        fail [dict get $targets file] rows.$binding "C_H of [format %.0f [expr {1e15 * $needed}]] fF needs a side\
            of $side um, above the $max_mim_um um of one MIM capacitor"
    }
    dict set sizes channel ch w [grid $side]
    dict set sizes channel ch l [grid $side]
    return [list $sizes [dict create device ch corner tt binding $binding \
        thd [expr {1e15 * $distortion}] hd3_model [expr {1e15 * $model}] sndr [expr {1e15 * $noise}] \
        c0 [expr {1e15 * $c0}] alpha2 $alpha2 noise_uv [expr {1e6 * $allowed}] \
        c_h [expr {1e15 * [mim $side]}] followers_dbc [lamhold::followers::decibels $followers] \
        share_dbc [lamhold::followers::decibels $share] limit_dbc $limit]]
}

# The followers' signed HD3 at a corner of a measured candidate.
proc lamhold::sizer::followers {measured corner} {
    if {![dict exists $measured followers $corner]} {
        error "$corner: the follower transfers were not run"
    }
    return [lamhold::followers::number [dict get $measured followers $corner] "$corner follower transfers" hd3]
}

# Fewest fingers, from one to the most allowed, for which `test` holds at
# the finger count n; the row names what failed.
proc lamhold::sizer::fewest {file row device test {most {}}} {
    variable constants
    if {$most eq {}} {
        set most [dict get $constants max_fingers]
    }
    for {set n 1} {$n <= $most} {incr n} {
        if {[uplevel 1 [list apply [list n $test]] $n]} {
            return $n
        }
    }
    fail $file rows.$row "no finger count of $device up to $most meets it"
}

# The most fingers of the present width a device may take once its
# fingers are widened to the widest the sizes allow.
proc lamhold::sizer::most {sizes device} {
    variable constants
    set fingers [dict get $constants max_fingers]
    return [expr {int(floor($fingers * [dict get $constants max_width_um]
        / [dict get $sizes channel $device w] + 1e-9))}]
}

# A device set to n fingers of its present width, as wider fingers when n
# is more than the most fingers.
proc lamhold::sizer::spread {sizes device n} {
    variable constants
    set fingers [dict get $constants max_fingers]
    if {$n <= $fingers} {
        dict set sizes channel $device nf $n
        return $sizes
    }
    set width [ceiling [expr {[dict get $sizes channel $device w] * $n / double($fingers)}] 0.005]
    dict set sizes channel $device nf $fingers
    dict set sizes channel $device w [format %g $width]
    return $sizes
}

# Rule of S1 at ss_hot: feedthrough of eq. 4 at the input peak, M held
# through S1, a band under the feedthrough row.
proc lamhold::sizer::rule_s1 {sizes measured targets} {
    set corner [dict get $lamhold::sizer::rule_corners s1]
    set figures [dict get $measured $corner]
    set s1 [dict get $sizes channel s1]
    set resistance [expr {1.0 / [take $figures $corner hold_pos_xp_s1_gds]}]
    set gain [lamhold::levels::hold_gain $figures $corner]
    set op {}
    set names {hold_pos_xp_bin_cgs}
    if {[polarity $sizes] eq "pfet"} {
        lappend names hold_pos_xp_bin_cgb hold_neg_xp_bin_cgs hold_neg_xp_bin_cgb
    }
    foreach name $names {
        dict set op $name [take $figures $corner $name]
    }
    set values [dict create c_j [lamhold::predict::coupling $sizes $op] \
        g_sub [take $figures $corner hold_pos_xp_bin_gm] gain $gain]
    set target [expr {[dict get $targets feedthrough] - [dict get $lamhold::predict::bands feedthrough_db]}]
    set ceiling [expr {pow(10, $target / 20.0)}]

    set count [dict get $s1 nf]
    set n [fewest [dict get $targets file] feedthrough S1 {
        upvar 1 values values resistance resistance count count ceiling ceiling
        dict set values r_s1 [expr {$resistance * $count / $n}]
        expr {![catch {lamhold::predict::feedthrough $values sizer} ratio] && $ratio <= $ceiling}
    }]
    dict set values r_s1 [expr {$resistance * $count / $n}]
    set predicted [lamhold::equations::decibels [lamhold::predict::feedthrough $values sizer]]
    dict set sizes channel s1 nf $n
    return [list $sizes [dict create device s1 corner $corner nf $n target_db $target \
        predicted_db $predicted r_s1 [dict get $values r_s1]]]
}

# Rule of B_in's gate area: the 3 sigma pedestal of condition 5 a band under
# the pedestal row, at each corner of condition 5.
proc lamhold::sizer::rule_bin {sizes measured targets} {
    set limits $lamhold::levels::limits
    set bin [dict get $sizes channel bin]
    set finger [expr {[dict get $bin w] * [dict get $bin l]}]
    set target [expr {[dict get $targets pedestal] / (1 + [dict get $lamhold::predict::bands pedestal_mv])}]
    set areas [lamhold::levels::areas $sizes]
    set polarity [polarity $sizes]
    lassign [lamhold::levels::matching $polarity] pair needed
    set reference [dict get $limits pair_area]
    set worst {}
    foreach corner [dict get $lamhold::sizer::rule_corners bin] {
        set figures [dict get $measured $corner]
        foreach row [lamhold::levels::condition5 $figures $corner $areas $polarity] {
            if {[dict get $row check] eq "5c"} {
                set pedestal [dict get $row figure]
            }
        }
        set gain [lamhold::levels::hold_gain $figures $corner]
        set binpair [expr {$pair * sqrt($reference / [dict get $areas bin])}]
        set sinks [expr {sqrt(max(0.0, pow($pedestal / (3 * $gain), 2) - $binpair * $binpair))}]
        set allowed [expr {pow($target / (3 * $gain), 2) - $sinks * $sinks}]
        if {$allowed <= 0} {
            fail [dict get $targets file] rows.pedestal "the sink mismatch alone gives [format %.2f [expr {3e3 * $gain * $sinks}]] mV\
                at $corner, above the [format %.2f [expr {1e3 * $target}]] mV the rule allows"
        }
        set area [expr {$reference * $pair * $pair / $allowed}]
        if {$area > $needed} {
            set needed $area
            set worst $corner
        }
    }
    set n [expr {int(ceil($needed / $finger - 1e-9))}]
    if {$n > [dict get $lamhold::sizer::constants max_fingers]} {
        fail [dict get $targets file] rows.pedestal "B_in needs $n fingers for [format %.0f $needed] um2"
    }
    dict set sizes channel bin nf $n
    return [list $sizes [dict create device bin corner $worst nf $n area [expr {$n * $finger}] \
        needed $needed target_mv [expr {1e3 * $target}]]]
}

# Rule of the B_in sink at ss_hot: the largest step at M slewed by the sink
# and settled to 0.1 % by B_in, in its share of the acquisition window.
proc lamhold::sizer::rule_sink {sizes measured targets before} {
    variable constants
    set corner [dict get $lamhold::sizer::rule_corners sink]
    set figures [dict get $measured $corner]
    set fitted [dict get $measured fit]
    set step [expr {[take $figures $corner hold_pos_vb1] - [take $figures $corner acq_pos_xn_m]}]
    set span [expr {[take $figures $corner acq_pos_xp_m] - [take $figures $corner acq_pos_xn_m]}]
    set capacitance [expr {[dict get $fitted c0] + [mim [dict get $sizes channel ch w]]}]
    set current [take $figures $corner acq_pos_xn_sink_id]
    set gm [take $figures $corner acq_pos_xn_bin_gm]
    set window [expr {0.5 / [dict get $targets rate]}]
    set budget [expr {[dict get $constants acquisition_share] * $window
        / (1 + [dict get $lamhold::predict::bands acquisition_ns])}]

    # B_in's gm follows the square root of its current and of its width
    set count [dict get $before channel sink nf]
    set widen [expr {double([dict get $sizes channel bin nf]) / [dict get $before channel bin nf]}]
    set n [fewest [dict get $targets file] settling "the B_in sink" {
        upvar 1 step step span span capacitance capacitance current current gm gm count count widen widen budget budget
        set ratio [expr {double($n) / $count}]
        set time [dict get [lamhold::equations::acquisition $step $span $capacitance \
            [expr {$current * $ratio}] [expr {$gm * sqrt($ratio * $widen)}]] total]
        expr {$time <= $budget}
    } [most $before sink]]
    set ratio [expr {double($n) / $count}]
    set time [dict get [lamhold::equations::acquisition $step $span $capacitance \
        [expr {$current * $ratio}] [expr {$gm * sqrt($ratio * $widen)}]] total]
    set sizes [spread $sizes sink $n]
    return [list $sizes [dict create device sink corner $corner nf $n current [expr {$current * $ratio}] \
        time $time budget $budget capacitance $capacitance step $step]]
}

# Hold settling of B_out at n fingers, from its figures at count fingers
# and the same current density.
proc lamhold::sizer::output {values n} {
    dict with values {}
    set ratio [expr {double($n) / $count}]
    return [lamhold::predict::output $type $width $n [expr {$gm * $ratio}] [expr {$gmbs * $ratio}] $load $fullscale]
}

# Rule of B_out and its sink at ss_hot: the settling prediction of
# `predict` within the settling row, a band under it. It adds the time from
# the CLK edge to S1 closing, read from the clocked run, B_out's settling
# into the load, its junction and the layout's allowance on OUT, and the
# common-mode tail of V_B1. The pfet channel has no clocked run, so its
# delay to S1 is the constant s1_delay_ns. B_out and its sink scale
# together, so B_out keeps its current density.
proc lamhold::sizer::rule_bout {sizes measured targets} {
    variable constants
    set corner [dict get $lamhold::sizer::rule_corners bout]
    set figures [dict get $measured $corner]
    set bout [dict get $sizes channel bout]
    set osink [dict get $sizes channel osink]
    set gm [take $figures $corner hold_pos_xp_bout_gm]
    set gmbs [take $figures $corner hold_pos_xp_bout_gmbs]
    set type [dict get $bout type]
    set fullscale [expr {2 * [lamhold::levels::hold_gain $figures $corner]
        * ([take $figures $corner acq_pos_xp_m] - [take $figures $corner acq_pos_xn_m])}]
    if {[dict exists $figures swing_s1_close_ps]} {
        set s1 [expr {1e-12 * [take $figures $corner swing_s1_close_ps]}]
    } else {
        set s1 [expr {1e-9 * [dict get $constants s1_delay_ns]}]
    }
    set op {}
    foreach name [lamhold::predict::sag_figures] {
        dict set op $name [take $figures $corner $name]
    }
    set c_h [mim [dict get $sizes channel ch w]]
    set tail [lamhold::predict::common [lamhold::predict::sag $sizes $op [dict get $measured fit c0] $c_h \
        [expr {abs($fullscale)}]] "$corner level run"]
    set budget [expr {[dict get $targets settling] / (1 + [dict get $lamhold::predict::bands settle_ns]) - $s1}]
    set count [dict get $bout nf]
    set width [dict get $bout w]
    set load [dict get $targets load]

    set load [expr {$load + [dict get $lamhold::predict::allowance out]}]
    set settle [list type $type width $width count $count gm $gm gmbs $gmbs load $load fullscale $fullscale]
    set n [fewest [dict get $targets file] settling B_out {
        upvar 1 settle settle budget budget tail tail
        expr {[lamhold::sizer::output $settle $n] + $tail <= $budget}
    } [most $sizes bout]]
    set time [expr {$s1 + [output $settle $n] + $tail}]
    # the sink keeps the width ratio of the seed
    set seed [dict get $lamhold::sizer::seeds [polarity $sizes] channel]
    set ratio [expr {[dict get $seed osink nf] * [dict get $seed osink w]
        / double([dict get $seed bout nf] * [dict get $seed bout w])}]
    set sinks [expr {int(ceil($n * $width * $ratio / [dict get $osink w] - 1e-9))}]
    set sizes [spread $sizes bout $n]
    set sizes [spread $sizes osink $sinks]
    return [list $sizes [dict create device bout corner $corner nf $n sink_nf $sinks time $time \
        budget [expr {$budget + $s1}] s1 $s1 tail $tail]]
}

# Rule of S2 at ss_hot: N clamped back to V_B2 to 0.1 % of the span at M
# through S2, in the part of the acquisition window that M leaves.
proc lamhold::sizer::rule_s2 {sizes measured targets} {
    variable constants
    set corner [dict get $lamhold::sizer::rule_corners s2]
    set figures [dict get $measured $corner]
    set fitted [dict get $measured fit]
    set resistance 0.0
    foreach state [lamhold::levels::states acq] {
        set conductance [expr {[take $figures $corner ${state}_s2_gds] + [take $figures $corner ${state}_s2p_gds]}]
        if {$conductance <= 0} {
            fail $corner ${state}_s2_gds "S2 does not conduct in acquisition"
        }
        set resistance [expr {max($resistance, 1.0 / $conductance)}]
    }
    set capacitance [expr {[dict get $fitted c0] + [mim [dict get $sizes channel ch w]]}]
    set step [expr {[take $figures $corner hold_pos_vb1] - [take $figures $corner acq_pos_xn_m]}]
    set span [expr {[take $figures $corner acq_pos_xp_m] - [take $figures $corner acq_pos_xn_m]}]
    set window [expr {0.5 / [dict get $targets rate]}]
    set budget [expr {(1 - [dict get $constants acquisition_share]) * $window
        / (1 + [dict get $lamhold::predict::bands acquisition_ns])}]
    set settle [expr {log($step / ($lamhold::equations::accuracy * $span))}]
    set count [dict get $sizes channel s2 nf]
    set n [fewest [dict get $targets file] settling S2 {
        upvar 1 resistance resistance count count capacitance capacitance settle settle budget budget
        expr {$resistance * $count / $n * $capacitance * $settle <= $budget}
    }]
    set time [expr {$resistance * $count / $n * $capacitance * $settle}]
    dict set sizes channel s2 nf $n
    dict set sizes channel s2p nf $n
    return [list $sizes [dict create device s2 corner $corner nf $n time $time budget $budget \
        resistance [expr {$resistance * $count / $n}]]]
}

proc lamhold::sizer::polarity {sizes} {
    return [lamhold::sizes::polarity $sizes]
}

# The deck of a bench for a channel, and its figures in the nfet channel's
# picture.
proc lamhold::sizer::bench {polarity name} {
    if {$name eq "swing"} {
        return $lamhold::levels::swing
    }
    return [lamhold::levels::benchfile $polarity]
}

proc lamhold::sizer::picture {polarity figures} {
    if {$polarity eq "nfet"} {
        return $figures
    }
    return [lamhold::levels::mirror $figures]
}

# Runs candidates side by side. Each candidate is {name sizes corners
# benches fits}; every one is written to its own folder with its netlist,
# and the fits and the follower transfers run while the first decks do.
# Returns name -> measured, where measured holds corner -> figures, fit ->
# the fit at the first fit corner, fits -> corner -> fit, followers ->
# corner -> the followers' distortion, and file and netlist.
proc lamhold::sizer::measure {candidates folder source} {
    set jobs {}
    set owners {}
    set measured {}
    foreach candidate $candidates {
        lassign $candidate name sizes corners benches fits
        set place [file join $folder $name]
        set file [save [file join $place sizes.tcl] [text $sizes $source]]
        set netlist [lamhold::netlist::write $file [file join $place sha.spice]]
        dict set measured $name [dict create file $file netlist $netlist]
        set polarity [polarity $sizes]
        foreach corner $corners {
            foreach name_of_bench $benches {
                set deck [lamhold::levels::deck $netlist $corner [dict get $sizes levels] \
                    [bench $polarity $name_of_bench]]
                lappend jobs [list $deck [file join $place $name_of_bench.$corner]]
                lappend owners [list $name $corner $polarity]
            }
        }
    }

    # the first decks start, then the fits run here
    set workers [lamhold::spice::workers]
    set first [expr {max(1, $workers - 1)}]
    set running [lamhold::spice::start [lrange $jobs 0 [expr {$first - 1}]]]
    foreach candidate $candidates {
        lassign $candidate name sizes corners benches fits
        set netlist [dict get $measured $name netlist]
        foreach corner $fits {
            set fitted [lamhold::fit::fit $netlist $corner [dict get $sizes levels] \
                [file join $folder $name fit.$corner]]
            dict set measured $name fits $corner $fitted
            if {![dict exists $measured $name fit]} {
                dict set measured $name fit $fitted
            }
            dict set measured $name followers $corner [lamhold::followers::run $netlist $corner \
                [dict get $sizes levels] $fitted [file join $folder $name followers.$corner] 1]
        }
    }
    set results [lamhold::spice::wait $running]
    lappend results {*}[lamhold::spice::batch [lrange $jobs $first end] $workers]

    foreach result $results owner $owners {
        lassign $owner name corner polarity
        lassign $result state figures
        if {$state ne "ok"} {
            error "$corner: $figures"
        }
        set known {}
        if {[dict exists $measured $name $corner]} {
            set known [dict get $measured $name $corner]
        }
        dict set measured $name $corner [dict merge $known [picture $polarity $figures]]
    }
    return $measured
}

# One pass of the device rules on a measured candidate. Returns {sizes notes}.
proc lamhold::sizer::devices {sizes measured targets} {
    set before $sizes
    set notes {}
    foreach rule {ch s1 bin} {
        lassign [rule_$rule $sizes $measured $targets] sizes note
        dict set notes $rule $note
    }
    lassign [rule_sink $sizes $measured $targets $before] sizes note
    dict set notes sink $note
    foreach rule {bout s2} {
        lassign [rule_$rule $sizes $measured $targets] sizes note
        dict set notes $rule $note
    }
    return [list $sizes $notes]
}

# Margins in V of conditions 1 to 4, as {corner check} -> margin, the
# least over states that each check already takes.
proc lamhold::sizer::level_margins {measured fullscale areas polarity} {
    set margins {}
    foreach corner $lamhold::levels::runs {
        if {![dict exists $measured $corner]} continue
        set rows [lamhold::levels::evaluate $corner [dict get $measured $corner] $fullscale $areas \
            {6 "no clocked run"} $polarity]
        foreach row $rows {
            set condition [dict get $row condition]
            if {$condition ni {1 2 3 4}} continue
            if {[dict exists $row failed]} {
                error "$corner: condition $condition: [dict get $row failed]"
            }
            if {[dict get $row unit] eq "V"} {
                dict set margins [list $corner [dict get $row check]] [dict get $row margin]
            }
        }
        if {[lsearch -exact [dict get $lamhold::levels::judged 2] $corner] >= 0} {
            dict set margins [list $corner 2b] [leakage [dict get $measured $corner] $corner $fullscale]
        }
        dict set margins [list $corner s2n] [sampling [dict get $measured $corner] $corner]
    }
    return $margins
}

# The overdrive of S2's nfet half in acquisition, least over the states. It
# must be on for that half to be the one that samples (check 6g).
proc lamhold::sizer::sampling {figures corner} {
    set least {}
    foreach state [lamhold::levels::states acq] {
        set drive [expr {[take $figures $corner ${state}_s2_vgs] - [take $figures $corner ${state}_s2_vth]}]
        if {$least eq {} || $drive < $least} {
            set least $drive
        }
    }
    return $least
}

# Check 2b in V: how far B_in's gate could rise in hold before its current
# reaches the ceiling of check 2b, from its subthreshold slope id/gm. The
# least over the hold states.
proc lamhold::sizer::leakage {figures corner fullscale} {
    set allowed [expr {$fullscale * pow(10, [dict get $lamhold::levels::limits leakage_db] / 20.0)}]
    set gain [lamhold::levels::hold_gain $figures $corner]
    set least {}
    foreach state [lamhold::levels::states hold] {
        set current [take $figures $corner ${state}_bin_id]
        set gm [take $figures $corner ${state}_bin_gm]
        set ceiling [expr {$allowed * [take $figures $corner ${state}_s1_gds] / $gain}]

        # a B_in the model gives no current leaks nothing
        if {$current <= 0 || $gm <= 0} continue
        set margin [expr {$current / $gm * log($ceiling / $current)}]
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
    }
    if {$least eq {}} {
        error "$corner: B_in carries no current in any hold state, so check 2b has no slope to read"
    }
    return $least
}

# The step {dv dr} within the box that makes the least of the margins,
# each linear in dv and dr, greatest. Slopes are margin -> {a b}.
proc lamhold::sizer::maximin {margins slopes vrange rrange} {
    lassign $vrange vlow vhigh vstep
    lassign $rrange rlow rhigh rstep

    # a margin that neither moves cannot steer the choice
    set movable {}
    dict for {key margin} $margins {
        lassign [dict get $slopes $key] a b
        if {abs($a) > 1e-3 || abs($b) > 1e-3} {
            dict set movable $key $margin
        }
    }
    if {![dict size $movable]} {
        return [list 0.0 0.0 [tcl::mathfunc::min {*}[dict values $margins]]]
    }

    # the least margin first, then the next least
    set best {}
    for {set i 0} {$vlow + $i * $vstep <= $vhigh + 1e-12} {incr i} {
        set dv [expr {$vlow + $i * $vstep}]
        for {set j 0} {$rlow + $j * $rstep <= $rhigh + 1e-12} {incr j} {
            set dr [expr {$rlow + $j * $rstep}]
            set first Inf
            set second Inf
            dict for {key margin} $movable {
                lassign [dict get $slopes $key] a b
                set value [expr {$margin + $a * $dv + $b * $dr}]
                if {$value < $first} {
                    set second $first
                    set first $value
                } elseif {$value < $second} {
                    set second $value
                }
            }
            if {$best eq {} || $first > [lindex $best 2] + 1e-4
                    || ($first > [lindex $best 2] - 1e-4 && $second > [lindex $best 3] + 1e-12)} {
                set best [list $dv $dr $first $second]
            }
        }
    }
    set least [lindex $best 2]
    dict for {key margin} $margins {
        if {![dict exists $movable $key]} {
            set least [expr {min($least, $margin)}]
        }
    }
    return [list [lindex $best 0] [lindex $best 1] $least]
}

# Rule of the common mode and one resistor of the V_B2 ladder: the least margin
# in V of conditions 1 to 4 over their corners made greatest, by a linear
# model of each margin taken from two extra runs.
proc lamhold::sizer::rule_levels {sizes folder source targets round} {
    variable constants
    dict with constants {}
    set fullscale [expr {[dict get $targets fullscale] / 2.0}]
    set ladder [dict get $lamhold::sizer::ladders [polarity $sizes]]
    set shifted [dict get $sizes levels vcm_v]
    set lengthened [dict get $sizes bias $ladder l]
    set up $sizes
    dict set up levels vcm_v [expr {$shifted + $vcm_step_v}]
    set longer $sizes
    dict set longer bias $ladder l [grid [expr {$lengthened + $ladder_step_um}]]
    set candidates {}
    foreach {name candidate} [list base $sizes vcm $up ladder $longer] {
        lappend candidates [list $name $candidate $lamhold::levels::runs levels {}]
    }
    set measured [measure $candidates [file join $folder levels$round] $source]
    set areas [lamhold::levels::areas $sizes]
    set polarity [polarity $sizes]
    set base [level_margins [dict get $measured base] $fullscale $areas $polarity]
    set byvcm [level_margins [dict get $measured vcm] $fullscale $areas $polarity]
    set byladder [level_margins [dict get $measured ladder] $fullscale $areas $polarity]
    set slopes {}
    dict for {key margin} $base {
        dict set slopes $key [list [expr {([dict get $byvcm $key] - $margin) / $vcm_step_v}] \
            [expr {([dict get $byladder $key] - $margin) / $ladder_step_um}]]
    }
    set low [expr {max(-3.0, 1.0 - $lengthened)}]
    lassign [maximin $base $slopes {-0.3 0.3 0.01} [list $low 3.0 0.05]] dv dr least
    set now [tcl::mathfunc::min {*}[dict values $base]]
    dict set sizes levels vcm_v [format %.2f [expr {$shifted + $dv}]]
    dict set sizes bias $ladder l [grid [expr {$lengthened + $dr}]]
    set note [dict create round $round vcm [dict get $sizes levels vcm_v] \
        ladder $ladder length [dict get $sizes bias $ladder l] before $now expected $least]
    return [list $sizes [list $note]]
}

# The supply hand sum at the highest VDD against the supply row. The
# currents are set by the acquisition and hold settling rules.
proc lamhold::sizer::supply {sizes targets file} {
    set terms [lamhold::supply::terms $sizes [dict get $targets vdd_max] [dict get $targets rate]]
    set total [dict get $terms total]
    if {$total > [dict get $targets supply]} {
        fail $file rows.supply [format "conflicts with rows.settling: the sinks that acquisition and hold\
            settling need draw %.2f mA at %.2f V, above the %.4g mA of rows.supply" \
            $total [dict get $targets vdd_max] [dict get $targets supply]]
    }
    return $total
}

# The level checks and the predictions of a sized channel.
proc lamhold::sizer::check {sizes folder source targets} {
    set polarity [polarity $sizes]
    set benches [expr {$polarity eq "nfet" ? {levels swing} : {levels}}]
    set corners {tt ss_hot ff_cold}
    set measured [dict get [measure [list [list final $sizes $lamhold::levels::runs $benches $corners]] \
        $folder $source] final]
    set fullscale [expr {[dict get $targets fullscale] / 2.0}]
    set areas [lamhold::levels::areas $sizes]
    set rows {}
    foreach corner $lamhold::levels::runs {
        set found [lamhold::levels::evaluate $corner [dict get $measured $corner] $fullscale $areas {} $polarity]
        if {$polarity ne "nfet"} {
            set found [lamhold::levels::unmirror $found [dict get $lamhold::spice::corners $corner vdd]]
        }
        foreach row $found {
            lappend rows $corner $row
        }
    }
    set predictions {}
    foreach corner $corners {
        dict set predictions $corner [lamhold::predict::estimate [dict get $measured file] \
            [dict get $measured $corner] $corner [dict get $measured fits $corner] \
            [dict get $measured followers $corner]]
    }
    return [dict create polarity $polarity sizes $sizes rows $rows predictions $predictions \
        summary [summary $rows]]
}

# Whether conditions 1 to 5 are met, and the least margin in V of the level
# conditions 1 to 4 with its check and corner. Condition 5 is a budget that
# the rules size to its target, so it is met or not. A row that could not
# be read counts as not met.
proc lamhold::sizer::summary {rows} {
    set met 1
    set least {}
    foreach {corner row} $rows {
        if {[dict get $row condition] ni {1 2 3 4 5}} continue
        if {![lamhold::levels::met $row]} {
            set met 0
        }
        if {[dict exists $row failed] || [dict get $row unit] ne "V" || [dict get $row condition] eq "5"} continue
        if {$least eq {} || [dict get $row margin] < [lindex $least 0]} {
            set least [list [dict get $row margin] [dict get $row check] $corner]
        }
    }
    if {$least eq {}} {
        error "no check of conditions 1 to 4 gave a margin in V"
    }
    lassign $least margin check corner
    return [dict create met $met least $margin check $check corner $corner]
}

# The channel kept from polarity -> summary: one that meets every check of
# conditions 1 to 5 before one that does not, then the larger least margin.
proc lamhold::sizer::choose {summaries} {
    set best {}
    dict for {polarity summary} $summaries {
        foreach key {met least} {
            if {![dict exists $summary $key]} {
                error "channel $polarity: summary has no $key"
            }
        }
        if {$best eq {}} {
            set best $polarity
            continue
        }
        set held [dict get $summaries $best]
        if {[dict get $summary met] > [dict get $held met]
                || ([dict get $summary met] == [dict get $held met]
                    && [dict get $summary least] > [dict get $held least])} {
            set best $polarity
        }
    }
    if {$best eq {}} {
        error "no channel to choose from"
    }
    return $best
}

# The larger finger count of each device of the channel and the larger
# side of C_H, from two sizes dicts of the same channel.
proc lamhold::sizer::larger {first second} {
    dict for {device entry} [dict get $second channel] {
        foreach key {nf w l} {
            if {[dict exists $entry $key] && $device eq "ch" || $key eq "nf" && [dict exists $entry nf]} {
                set value [dict get $entry $key]
                if {$value > [dict get $first channel $device $key]} {
                    dict set first channel $device $key $value
                }
            }
        }
    }
    return $first
}

# One line on the sizes after a pass.
proc lamhold::sizer::progress {polarity round pass sizes} {
    set channel [dict get $sizes channel]
    set counts {}
    foreach device {bin sink s1 s2 bout osink} {
        lappend counts "$device [dict get $channel $device nf]"
    }
    return [format "%s round %d pass %d: C_H side %s um, fingers %s" $polarity $round $pass \
        [dict get $channel ch w] [join $counts {, }]]
}

# Sizes one channel from its seed. Returns the checked channel with the
# notes of every rule.
proc lamhold::sizer::channel {polarity targets folder source} {
    variable seeds
    variable constants
    set sizes [dict get $seeds $polarity]
    if {$polarity ne "nfet"} {
        dict set sizes polarity $polarity
    }
    dict set sizes levels [dict create ibias_ua [dict get $targets ibias] \
        vcm_v [dict get $sizes levels vcm_v] fs_diff_vpp [dict get $targets fullscale]]
    if {$polarity eq "nfet"} {
        dict set sizes levels vcm_v [dict get $targets vcm]
    }

    set history {}
    for {set round 1} {$round <= [dict get $constants rounds]} {incr round} {
        set seen {}
        for {set pass 1} {$pass <= [dict get $constants passes]} {incr pass} {
            set benches [expr {$polarity eq "nfet" ? {levels swing} : {levels}}]
            set measured [dict get [measure [list [list pass $sizes {tt ss_hot ff_cold} $benches tt]] \
                [file join $folder round$round.pass$pass] $source] pass]
            lassign [devices $sizes $measured $targets] sized notes
            lappend history [dict create round $round pass $pass notes $notes]
            puts [progress $polarity $round $pass $sized]
            supply $sized $targets $source
            if {$sized eq $sizes} break

            # sizes that come back after a pass in between are merged upward
            if {$sized in $seen} {
                set sizes [larger $sizes $sized]
                break
            }
            lappend seen $sizes
            set sizes $sized
        }
        lassign [rule_levels $sizes $folder $source $targets $round] sizes notes
        lappend history [dict create round $round levels $notes]
        set note [lindex $notes end]
        puts [format "%s round %d levels: V_CM %s V, %s %s um, least margin %.0f mV, %.0f mV expected" \
            $polarity $round [dict get $note vcm] [dict get $note ladder] [dict get $note length] \
            [expr {1e3 * [dict get $note before]}] [expr {1e3 * [dict get $note expected]}]]
    }
    set checked [check $sizes [file join $folder final] $source $targets]
    dict set checked history $history
    return $checked
}

# The report of a sizing run in Markdown.
proc lamhold::sizer::report {results refused kept built source commit runs seconds} {
    set lines [list "Generated by `bin/lamhold size` from $source, do not edit." ""]
    lappend lines "# Sizing of sha" ""
    lappend lines "Both channels are sized from `$source` by the rules of the design notes, and the\
        channel whose least margin over conditions 1 to 5 is larger is kept. The $kept channel is\
        kept. The layout and the netlist that `signoff` judges are those of the $built channel.\
        Every figure comes from run `$commit` ($runs ngspice runs in [format %.0f $seconds] s)." ""

    lappend lines "## Channels" ""
    lappend lines "| Channel | Conditions 1 to 5 | Least margin | Check | Corner |" "|---|---|---|---|---|"
    dict for {polarity result} $results {
        set summary [dict get $result summary]
        lappend lines "| $polarity | [expr {[dict get $summary met] ? "met" : "not met"}]\
            | [lamhold::levels::quantity [dict get $summary least] V] | [dict get $summary check]\
            | [dict get $summary corner] |"
    }
    dict for {polarity reason} $refused {
        lappend lines "| $polarity | not sized: $reason | | | |"
    }
    lappend lines ""

    lappend lines "## Predictions" ""
    lappend lines "| Channel | Corner | Supply (mA) | Held gain | kT/C (uV) | Feedthrough (dB) | Settling (ns) | Acquisition (ns) | Pedestal (mV) | HD3, eq. 7 (dBc) | HD3, followers (dBc) | THD (dBc) | Output noise (uV) | SNDR (dB) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {polarity result} $results {
        dict for {corner values} [dict get $result predictions] {
            set cells {}
            foreach {key form} {supply_ma %.3f held_gain %.4f kt_uv %.1f feedthrough_db %.1f settle_ns %.2f
                    acquisition_ns %.2f pedestal_mv %.2f hd3_dbc %.1f hd3_followers_dbc %.1f thd_dbc %.1f
                    noise_out_uv %.1f sndr_db %.1f} {
                lappend cells [format $form [dict get $values $key]]
            }
            lappend lines "| $polarity | $corner | [join $cells { | }] |"
        }
    }
    lappend lines ""

    dict for {polarity result} $results {
        lappend lines "## The $polarity channel" ""
        set sizes [dict get $result sizes]
        set given [dict get $sizes levels]
        lappend lines "Input common mode [dict get $given vcm_v] V, V_B2 ladder\
            [dict get $sizes bias rtop l] um over [dict get $sizes bias rbot l] um." ""
        lappend lines "| Device | Type | W (um) | L (um) | Fingers |" "|---|---|---|---|---|"
        dict for {device size} [dict get $sizes channel] {
            set type [dict get $size type]
            if {$type in {nfet pfet}} {
                lappend lines "| $device | $type | [format %g [expr {[dict get $size w] * [dict get $size nf]}]]\
                    | [dict get $size l] | [dict get $size nf] |"
            } else {
                lappend lines "| $device | $type | [dict get $size w] | [dict get $size l] | |"
            }
        }
        lappend lines ""

        set last {}
        set levels {}
        foreach entry [dict get $result history] {
            if {[dict exists $entry notes]} {
                set last $entry
            } else {
                lappend levels {*}[dict get $entry levels]
            }
        }
        lappend lines "The device rules as last applied (round [dict get $last round], pass [dict get $last pass]):" ""
        lappend lines "| Rule | Corner | Result |" "|---|---|---|"
        set notes [dict get $last notes]
        dict with notes {}
        lappend lines [format "| C_H | tt | %.0f fF (thd %.0f, hd3_model %.0f, sndr %.0f fF; %s binds), C0 %.1f fF, alpha2 %.4f /V2, followers' HD3 %.1f dBc, leaving eq. 7 %.1f dBc under %.1f dBc; noise allotment %.1f uV at N |" \
            [dict get $ch c_h] [dict get $ch thd] [dict get $ch hd3_model] [dict get $ch sndr] \
            [dict get $ch binding] [dict get $ch c0] [dict get $ch alpha2] [dict get $ch followers_dbc] \
            [dict get $ch share_dbc] [dict get $ch limit_dbc] [dict get $ch noise_uv]]
        lappend lines [format "| S1 | %s | %d fingers, %.0f ohm, feedthrough %.1f dB against %.1f dB |" \
            [dict get $s1 corner] [dict get $s1 nf] [dict get $s1 r_s1] [dict get $s1 predicted_db] [dict get $s1 target_db]]
        lappend lines [format "| B_in | %s | %d fingers, %.1f um2 against %.1f um2 for a %.2f mV pedestal |" \
            [dict get $bin corner] [dict get $bin nf] [dict get $bin area] [dict get $bin needed] [dict get $bin target_mv]]
        lappend lines [format "| B_in sink | %s | %d fingers, %.0f uA, acquisition %.2f ns against %.2f ns |" \
            [dict get $sink corner] [dict get $sink nf] [expr {1e6 * [dict get $sink current]}] \
            [expr {1e9 * [dict get $sink time]}] [expr {1e9 * [dict get $sink budget]}]]
        lappend lines [format "| B_out | %s | %d fingers, sink %d fingers, settling %.2f ns from the CLK edge (S1 closes at %.2f ns, V_B1 tail %.2f ns) against %.2f ns |" \
            [dict get $bout corner] [dict get $bout nf] [dict get $bout sink_nf] \
            [expr {1e9 * [dict get $bout time]}] [expr {1e9 * [dict get $bout s1]}] \
            [expr {1e9 * [dict get $bout tail]}] [expr {1e9 * [dict get $bout budget]}]]
        lappend lines [format "| S2 | %s | %d fingers each half, %.0f ohm, N settles in %.2f ns against %.2f ns |" \
            [dict get $s2 corner] [dict get $s2 nf] [dict get $s2 resistance] \
            [expr {1e9 * [dict get $s2 time]}] [expr {1e9 * [dict get $s2 budget]}]]
        foreach entry $levels {
            lappend lines [format "| levels, round %d | all six | V_CM %s V, %s %s um, least margin of conditions 1 to 4 %.0f mV before, %.0f mV expected |" \
                [dict get $entry round] [dict get $entry vcm] [dict get $entry ladder] [dict get $entry length] \
                [expr {1e3 * [dict get $entry before]}] [expr {1e3 * [dict get $entry expected]}]]
        }
        lappend lines ""

        lappend lines "| Check | Least margin | Corner | Worst at |" "|---|---|---|---|"
        dict for {check entry} [lsort -stride 2 -index 0 [lamhold::levels::least [dict get $result rows]]] {
            lassign $entry corner row
            lappend lines "| $check [dict get $row text] | [lamhold::levels::quantity [dict get $row margin] [dict get $row unit]]\
                | $corner | [dict get $row at] |"
        }
        set missed {}
        foreach {corner row} [dict get $result rows] {
            if {![lamhold::levels::met $row]} {
                if {[dict exists $row failed]} {
                    lappend missed "$corner [dict get $row check]: [dict get $row failed]"
                } else {
                    lappend missed "$corner [dict get $row check]: margin\
                        [lamhold::levels::quantity [dict get $row margin] [dict get $row unit]]"
                }
            }
        }
        lappend lines ""
        if {$missed ne {}} {
            lappend lines "Not met or not read:" ""
            foreach item $missed {
                lappend lines "- $item"
            }
            lappend lines ""
        }
    }
    return [join $lines \n]
}

# bin/lamhold size [--channels LIST] SPEC
proc lamhold::sizer::main {arguments} {
    variable root
    variable seeds
    global env
    set channels [dict keys $seeds]
    if {[lindex $arguments 0] eq "--channels"} {
        set channels [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        puts stderr [lamhold::usage]
        return 2
    }
    set file [lindex $arguments 0]
    set build [expr {[info exists env(LAMHOLD_BUILD)] ? $env(LAMHOLD_BUILD) : [file join $root build]}]
    set started [clock milliseconds]
    set count $lamhold::spice::count

    if {[catch {
        foreach polarity $channels {
            if {![dict exists $seeds $polarity]} {
                fail $file channels "no seed for a $polarity channel"
            }
        }
        set spec [lamhold::spec::read $file]
        set targets [targets $spec $file]
        set folder [file join $build size]
        file delete -force $folder

        # a channel that cannot be sized is reported and loses the choice
        set results {}
        set summaries {}
        set refused {}
        foreach polarity $channels {
            if {[catch {channel $polarity $targets [file join $folder $polarity] $file} result]} {
                puts stderr "lamhold size: $polarity channel: $result"
                dict set refused $polarity $result
                continue
            }
            dict set results $polarity $result
            dict set summaries $polarity [dict get $result summary]
        }
        if {![dict size $results]} {
            error [join [dict values $refused] "; "]
        }
        set kept [choose $summaries]
        set built [expr {[dict exists $results nfet] ? "nfet" : $kept}]
        set commit [lamhold::levels::commit]
    } message]} {
        puts stderr "lamhold size: $message"
        return 1
    }

    set runs [expr {$lamhold::spice::count - $count}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set sizesfile [file join $build sha sizes.tcl]
    dict for {polarity result} $results {
        save [file join $build sha $polarity.sizes.tcl] [text [dict get $result sizes] $file]
    }
    save $sizesfile [text [dict get $results $built sizes] $file]
    lamhold::netlist::write $sizesfile [file join $build netlist sha.spice]

    # the xschem views go to the repository unless the run has a build of its own
    set views [expr {[info exists env(LAMHOLD_BUILD)] ? [file join $build xschem] : [file join $root xschem]}]
    lamhold::schematic::write [dict get $results $built sizes] $views $file
    save [file join $build sha sizing.md] [report $results $refused $kept $built $file $commit $runs $seconds]\n

    dict for {polarity result} $results {
        set summary [dict get $result summary]
        puts [format "%s channel: conditions 1 to 5 %s, least margin %s at %s (%s)" $polarity \
            [expr {[dict get $summary met] ? "met" : "not met"}] \
            [lamhold::levels::quantity [dict get $summary least] V] [dict get $summary check] \
            [dict get $summary corner]]
    }
    puts "kept: $kept; built: $built; $sizesfile"
    puts [format "size: %d ngspice runs in %.1f s" $runs $seconds]
    return 0
}
