# Predictions of what each bench of sha will measure, from the design
# equations and the operating points of the level bench

namespace eval lamhold::predict {
    variable corners {tt ss_hot ff_cold}

    # the sampler's conditions: 50 MS/s, the feedthrough tone at 24 MHz,
    # 0.5 pF on each output, and the settling band of the specification
    variable rate 50e6
    variable tone 24e6
    variable load 0.5e-12
    variable accuracy 1e-3

    # relative bands of the predictions, given in the design notes
    variable bands {
        supply_ma 0.10 held_gain 0.10 kt_uv 0.10 feedthrough_db 3.0 settle_ns 0.5
        acquisition_ns 0.5 pedestal_mv 0.5 hd3_dbc 3.0 thd_dbc 3.0 sndr_db 3.0
    }

    # the layout's capacitance on M, N and OUT of each channel, in F, that
    # the settling prediction adds to the schematic's: what the extraction
    # of signoff run put on each node, less the coupling of M to N, which
    # adds to C_H (design notes, section Settling split)
    variable allowance {m 100e-15 n 50e-15 out 80e-15}

    # what `predict` prints, in this order
    variable keys {
        supply_ma held_gain kt_uv feedthrough_db settle_ns s1_ns output_ns common_ns acquisition_ns acquisition_finished pedestal_mv
        hd3_dbc hd3 hd3_followers_dbc hd3_followers hd3_total_dbc thd_dbc
        hold_noise_uv noise_out_uv sndr_db
    }
}

proc lamhold::predict::fail {source key message} {
    return -code error -errorcode {LAMHOLD PREDICT} "$source: $key: $message"
}

# A named figure of a dict, or an error naming the source and the key.
proc lamhold::predict::take {values source args} {
    set found {}
    foreach name $args {
        if {![dict exists $values $name]} {
            fail $source $name missing
        }
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            fail $source $name "expected a number, got '$value'"
        }
        lappend found $value
    }
    return $found
}

# Feedthrough in hold, output tone over input tone, dimensionless. M is held
# through S1 (r_s1, ohm) and fed by B_in's gate-source capacitance (c_j, F)
# and, near the input peak, its subthreshold transconductance (g_sub, S).
# The two channels move V_B1 in antiphase, so its buffer drops out. M then
# reaches the output through the hold gain.
proc lamhold::predict::feedthrough {values source} {
    variable tone
    lassign [take $values $source r_s1 c_j g_sub gain] r_s1 c_j g_sub gain
    set node [lamhold::equations::feedthrough_node $r_s1 $c_j $g_sub $tone]
    return [expr {$node * $gain}]
}

# Settling of the held output to 0.1 % of its full-scale step, in s, from
# the moment S1 closes: B_out (gm and gmbs, S) charges the load and its
# own source junction (F) by a step that the follower sources, so it does
# not slew.
proc lamhold::predict::settling {values source} {
    variable accuracy
    lassign [take $values $source gm gmbs load step fullscale] gm gmbs load step fullscale
    set time [expr {$load / ($gm + $gmbs)}]
    set band [expr {$accuracy * $fullscale}]
    return [expr {$step > $band ? $time * log($step / $band) : 0.0}]
}

# The common-mode tail after the hold edge, in s. Both S1 pull their M up
# to V_B1 at once and take the charge (F x V) from its buffer, which
# sags by charge over the line's capacitance (F) and recovers with the
# buffer's conductance (S). The channels' hold gains differ by conversion,
# which turns the sag into a differential error; the tail ends where that
# error is inside the band (V).
proc lamhold::predict::common {values source} {
    lassign [take $values $source charge capacitance conductance conversion band] \
        charge capacitance conductance conversion band
    foreach {name value} [list capacitance $capacitance conductance $conductance band $band] {
        if {$value <= 0} {
            fail $source $name "expected a positive number, got '$value'"
        }
    }
    set error [expr {abs($conversion * $charge / $capacitance)}]
    if {$error <= $band} {
        return 0.0
    }
    return [expr {$capacitance / $conductance * log($error / $band)}]
}

# Hold settling of a B_out of type nfet or pfet with nf fingers of w um,
# in s, into the load (F) and B_out's junction on OUT: its source to the
# substrate for an nfet, its drain to its own well for a pfet, whose body on
# OUT leaves it no gmbs.
proc lamhold::predict::output {type w nf gm gmbs load fullscale} {
    lassign [lamhold::netlist::junctions $w $nf] drain - source
    if {$type eq "pfet"} {
        set area $drain
        set gmbs 0.0
    } else {
        set area $source
    }
    set junction [expr {[dict get $lamhold::supply::models $type cjs] * $area * 1e-12}]
    return [settling [dict create gm $gm gmbs $gmbs load [expr {$load + $junction}] \
        step $fullscale fullscale $fullscale] output]
}

# Acquisition of the largest step at M (V), 0.1 % of the full-scale span at
# M (V), into C_H and the capacitance at N (F), by the sink current (A) and
# B_in's gm (S), against the window (s). Returns {time finished}.
proc lamhold::predict::acquisition {values source} {
    lassign [take $values $source step span capacitance current gm window] step span capacitance current gm window
    set time [dict get [lamhold::equations::acquisition $step $span $capacitance $current $gm] total]
    return [list $time [expr {$time < $window}]]
}

# Capacitance from the input to M in hold, F, from the level figures that
# `operating` reads. The overlap of B_in's source is added to the intrinsic
# capacitance that the model reports. A pfet B_in couples through its body
# as well, from depletion at the input peak to accumulation at the other
# end, so both ends are averaged.
proc lamhold::predict::coupling {sizes op} {
    set bin [dict get $sizes channel bin]
    set overlap [expr {[dict get $lamhold::supply::models [dict get $bin type] cgdo] * [dict get $bin w] * [dict get $bin nf] * 1e-6}]
    set gate [expr {abs([dict get $op hold_pos_xp_bin_cgs])}]
    if {[lamhold::sizes::polarity $sizes] eq "pfet"} {
        set gate [expr {($gate + abs([dict get $op hold_pos_xp_bin_cgb]) + abs([dict get $op hold_neg_xp_bin_cgs])
            + abs([dict get $op hold_neg_xp_bin_cgb])) / 2}]
    }
    return [expr {$overlap + $gate}]
}

# The level figures that `sag` reads.
proc lamhold::predict::sag_figures {} {
    set names {hold_pos_vb1 acq_pos_xp_m acq_pos_xn_m hold_pos_b1_gm hold_pos_b1_gmbs}
    foreach name {xp xn} {
        foreach figure {bout_gm bout_gmbs bout_gds osink_gds} {
            lappend names hold_pos_${name}_$figure
        }
    }
    return $names
}

# The figures of the common-mode tail from the sizes and the level run's
# figures: M of each channel (its junctions and the layout's allowance,
# with C_H in series with N) moves from its acquisition level to V_B1 at
# +FS, V_B1 holds the decoupling capacitor and both M, and the conversion
# is the difference of the channels' gains from N to OUT at +FS in hold,
# times C_H over C_H and N. c_n and c_h in F.
proc lamhold::predict::sag {sizes op c_n c_h fullscale} {
    variable allowance
    variable accuracy
    set channel [dict get $sizes channel]
    set models $lamhold::supply::models
    set junction 0.0
    foreach {key side} {bin source s1 drain sinksw drain} {
        set device [dict get $channel $key]
        lassign [lamhold::netlist::junctions [dict get $device w] [dict get $device nf]] drain - source
        set area [expr {$side eq "source" ? $source : $drain}]
        set junction [expr {$junction + [dict get $models [dict get $device type] cjs] * $area * 1e-12}]
    }
    set c_n [expr {$c_n + [dict get $allowance n]}]
    set c_m [expr {$junction + [dict get $allowance m] + $c_h * $c_n / ($c_h + $c_n)}]
    set dcb1 [dict get $sizes bias dcb1]
    set c_line [expr {1e-15 * [lamhold::gain::mim_capacitance [dict get $dcb1 w] [dict get $dcb1 l]] + 2 * $c_m}]
    set charge 0.0
    foreach name {xp xn} {
        set charge [expr {$charge + $c_m * ([dict get $op hold_pos_vb1] - [dict get $op acq_pos_${name}_m])}]
        set gm [dict get $op hold_pos_${name}_bout_gm]
        set gain($name) [expr {$gm / ($gm + [dict get $op hold_pos_${name}_bout_gmbs]
            + [dict get $op hold_pos_${name}_bout_gds] + [dict get $op hold_pos_${name}_osink_gds])}]
    }
    set conversion [expr {abs($gain(xp) - $gain(xn)) * $c_h / ($c_h + $c_n)}]
    return [dict create charge $charge capacitance $c_line \
        conductance [expr {[dict get $op hold_pos_b1_gm] + [dict get $op hold_pos_b1_gmbs]}] \
        conversion $conversion band [expr {$accuracy * $fullscale}]]
}

# The figures that the predictions need from one run of the level bench.
# The channel at the positive input is read in hold, where its input peaks.
# A pfet B_in has its body on M, so its gate-body capacitance is read at both
# ends of the input as well.
proc lamhold::predict::operating {figures corner {polarity nfet}} {
    set source "$corner level run"
    set value {}
    set names {acq_pos_xp_m acq_pos_xn_m acq_neg_xp_m hold_pos_vb1 acq_pos_xn_sink_id
            acq_pos_xn_bin_gm hold_pos_xp_s1_gds hold_pos_xp_bin_gm hold_pos_xp_bin_cgs
            hold_pos_xp_bout_gm hold_pos_xp_bout_gmbs hold_pos_xp_out hold_pos_xn_out
            acq_pos_xp_bin_gds acq_pos_xp_sink_gds acq_pos_xp_bin_gm hold_pos_xp_bout_gds hold_pos_xp_osink_gds
            hold_pos_xp_n hold_pos_xn_n hold_pos_xn_bout_gm hold_pos_xn_bout_gmbs hold_pos_xn_bout_gds
            hold_pos_xn_osink_gds hold_pos_b1_gm hold_pos_b1_gmbs hold_pos_xp_osink_gm hold_pos_xn_osink_gm}
    if {$polarity eq "pfet"} {
        lappend names hold_pos_vdd hold_pos_xp_bin_cgb hold_neg_xp_bin_cgs hold_neg_xp_bin_cgb
    } else {
        lappend names swing_s1_close_ps
    }
    foreach name $names {
        dict set value $name [lindex [take $figures $source $name] 0]
    }
    return $value
}

# Every prediction at one corner, from a run of the level bench, the fit
# of the schematic and the transfers of its followers at that corner.
proc lamhold::predict::corner {sizesfile netlist corner folder} {
    set sizes [lamhold::sizes::read $sizesfile]
    set levels [dict get $sizes levels]
    set polarity [lamhold::sizes::polarity $sizes]
    set figures [lamhold::levels::run $corner $netlist $levels {} _predict $polarity]
    # the clocked run, for the time from the CLK edge to S1 closing; it has
    # no pfet form
    if {$polarity eq "nfet"} {
        set swing [lamhold::levels::run $corner $netlist $levels [file join $lamhold::levels::root \
            $lamhold::levels::swing] _predict_swing $polarity]
        set figures [dict merge $figures $swing]
    }
    set fitted [lamhold::fit::fit $netlist $corner $levels $folder/$corner]
    set followers [lamhold::followers::run $netlist $corner $levels $fitted $folder/$corner/followers]
    return [estimate $sizesfile $figures $corner $fitted $followers]
}

# Every prediction at one corner from the level bench's figures, the fit
# and the followers' distortion.
proc lamhold::predict::estimate {sizesfile figures corner fitted followers} {
    variable rate
    variable load
    set sizes [lamhold::sizes::read $sizesfile]
    set polarity [lamhold::sizes::polarity $sizes]
    set levels [dict get $sizes levels]
    set op [operating $figures $corner $polarity]
    dict with op {}
    set source "$corner level run"
    set entry [dict get $lamhold::spice::corners $corner]
    set result [dict create corner $corner]

    # supply, the hand sum at the corner's VDD
    dict set result supply_ma [dict get [lamhold::supply::terms $sizes [dict get $entry vdd] $rate] total]

    # held gain, the hand prediction of lamhold/gain.tcl on this run's
    # levels; the junctions at N take the pfet channel's own level of N
    set level [expr {($hold_pos_xp_n + $hold_pos_xn_n) / 2}]
    if {$polarity eq "pfet"} {
        set level [expr {$hold_pos_vdd - $level}]
    }
    set hold [dict create vm_acq [expr {($acq_pos_xp_m + $acq_neg_xp_m) / 2}] \
        vout_hold [expr {($hold_pos_xp_out + $hold_pos_xn_out) / 2}] \
        vn_hold $level \
        load_in [expr {($acq_pos_xp_bin_gds + $acq_pos_xp_sink_gds) / $acq_pos_xp_bin_gm}] \
        load_out [expr {($hold_pos_xp_bout_gds + $hold_pos_xp_osink_gds) / $hold_pos_xp_bout_gm}]]
    set gain [lamhold::gain::predict $sizesfile $hold $source]
    dict set result held_gain [dict get $gain gain]
    set c_h [expr {1e-15 * [dict get $gain c_h]}]
    set c_n [expr {1e-15 * [dict get $gain c_n]}]
    set through [expr {abs([dict get $gain gain])}]

    # kT/C at N, with C_H at the corner's capacitor corner
    set ch [dict get $sizes channel ch]
    set passives [expr {[dict exists $entry passives] ? [dict get $entry passives] : ""}]
    set c_corner [expr {1e-15 * [lamhold::gain::mim_capacitance [dict get $ch w] [dict get $ch l] $passives]}]
    dict set result kt_uv [expr {1e6 * [lamhold::equations::kt_noise [expr {$c_corner + $c_n}] \
        [expr {[dict get $entry temp] + 273.15}]]}]

    # feedthrough at the input peak, M reaching the output through the hold
    # gain, since B_in is cut off
    set ratio [feedthrough [dict create r_s1 [expr {1.0 / $hold_pos_xp_s1_gds}] \
        c_j [coupling $sizes $op] g_sub $hold_pos_xp_bin_gm \
        gain [lamhold::levels::hold_gain $figures $corner]] $source]
    dict set result feedthrough_db [lamhold::equations::decibels $ratio]

    # hold settling from the CLK edge, in the order of the split: the
    # phases to S1 closing, then the move of M, N and OUT that B_out drives
    # into the load, its junction and the layout's capacitance on OUT, then
    # the common-mode tail of V_B1
    variable allowance
    set bout [dict get $sizes channel bout]
    set fullscale [expr {[dict get $levels fs_diff_vpp] * $through}]
    # the pfet channel has no clocked run, so it takes the sizer's constant
    if {$polarity eq "nfet"} {
        set s1 [expr {1e-12 * $swing_s1_close_ps}]
    } else {
        set s1 [expr {1e-9 * [dict get $lamhold::sizer::constants s1_delay_ns]}]
    }
    set output [output [dict get $bout type] [dict get $bout w] [dict get $bout nf] \
        $hold_pos_xp_bout_gm $hold_pos_xp_bout_gmbs [expr {$load + [dict get $allowance out]}] $fullscale]
    set tail [common [sag $sizes $op [dict get $fitted c0] $c_h $fullscale] $source]
    dict set result s1_ns [expr {1e9 * $s1}]
    dict set result output_ns [expr {1e9 * $output}]
    dict set result common_ns [expr {1e9 * $tail}]
    dict set result settle_ns [expr {1e9 * ($s1 + $output + $tail)}]

    # acquisition of the largest step at M, from V_B1 to the lowest V_M,
    # within the half period
    set step [expr {$hold_pos_vb1 - $acq_pos_xn_m}]
    set span [expr {$acq_pos_xp_m - $acq_pos_xn_m}]
    set window [expr {0.5 / $rate}]
    lassign [acquisition [dict create step $step span $span capacitance [expr {$c_h + $c_n}] \
        current $acq_pos_xn_sink_id gm $acq_pos_xn_bin_gm window $window] $source] time finished
    dict set result acquisition_ns [expr {1e9 * $time}]
    dict set result acquisition_window_ns [expr {1e9 * $window}]
    dict set result acquisition_finished $finished

    # pedestal, row 5c of the level checks on this run
    set pedestal {}
    foreach row [lamhold::levels::condition5 $figures $corner [lamhold::levels::areas $sizes] $polarity] {
        if {[dict get $row check] eq "5c"} {
            set pedestal [dict get $row figure]
        }
    }
    if {$pedestal eq ""} {
        fail $source 5c "condition 5 gave no predicted pedestal"
    }
    dict set result pedestal_mv [expr {1e3 * $pedestal}]

    # HD3 of the full-scale input at M from the fit of this corner
    set amplitude [expr {abs([dict get $fitted figures mp_acq_plus] - [dict get $fitted figures mp_acq_minus]) / 2}]
    set hd3 [lamhold::equations::hd3 [dict get $fitted alpha2] [dict get $fitted c0] [dict get $fitted c_h] $amplitude]
    dict set result hd3 $hd3
    dict set result hd3_dbc [lamhold::equations::decibels $hd3]
    dict set result alpha2 [dict get $fitted alpha2]

    # the followers' third-order term added to eq. 7's with its sign, and
    # the THD of harmonics 2 to 9 at the held output
    set third [lamhold::followers::number $followers "$corner follower transfers" hd3]
    set total [lamhold::followers::combine $followers $hd3]
    dict set result hd3_followers $third
    dict set result hd3_followers_dbc [lamhold::followers::decibels $third]
    dict set result hd3_total_dbc [dict get $total hd3_dbc]
    dict set result thd_dbc [dict get $total thd_dbc]

    # SNDR of the full-scale tone at the held output: the THD above, kT/C
    # at N of each channel through B_out, and the thermal noise of B_out
    # and its sink at OUT of each channel, a channel noise current of
    # 4kT(2/3)gm into g_out and the load, which gives kT(2/3)gm/(g_out C).
    # The two channels sit at the two ends of the held range.
    set kt [expr {$lamhold::equations::boltzmann * ([dict get $entry temp] + 273.15)}]
    set c_out [expr {$load + [dict get $allowance out]}]
    set hold_noise 0.0
    foreach side {xp xn} {
        set gm [set hold_pos_${side}_bout_gm]
        set g_out [expr {$gm + [set hold_pos_${side}_bout_gmbs] + [set hold_pos_${side}_bout_gds] + [set hold_pos_${side}_osink_gds]}]
        set hold_noise [expr {$hold_noise + $kt * 2.0 / 3.0 * ($gm + [set hold_pos_${side}_osink_gm]) / ($g_out * $c_out)}]
    }
    set sampled [expr {2 * ([dict get $gain a_out] * 1e-6 * [dict get $result kt_uv]) ** 2}]
    set noise [expr {$sampled + $hold_noise}]
    set signal [expr {($fullscale / 2) ** 2 / 2}]
    set distortion [expr {$signal * pow(10, [dict get $total thd_dbc] / 10.0)}]
    dict set result hold_noise_uv [expr {1e6 * sqrt($hold_noise / 2)}]
    dict set result noise_out_uv [expr {1e6 * sqrt($noise)}]
    dict set result sndr_db [expr {10 * log10($signal / ($distortion + $noise))}]
    return $result
}

# bin/lamhold predict [--json] [SIZES]
proc lamhold::predict::main {arguments} {
    variable corners
    variable bands
    variable keys
    set json 0
    if {[lindex $arguments 0] eq "--json"} {
        set json 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] > 1} {
        puts stderr [lamhold::usage]
        return 2
    }
    set sizesfile [lindex $arguments 0]
    if {$sizesfile eq ""} {
        set sizesfile build/sha/sizes.tcl
    }
    set results {}
    if {[catch {
        set netlist [lamhold::netlist::write $sizesfile build/predict/sha.spice]
        foreach corner $corners {
            lappend results [corner $sizesfile $netlist $corner build/predict]
        }
    } message]} {
        puts stderr "lamhold predict: $message"
        return 1
    }

    if {$json} {
        package require json::write
        set rows {}
        foreach result $results {
            set fields {}
            foreach key $keys {
                lappend fields $key [dict get $result $key]
            }
            lappend rows [dict get $result corner] [json::write object {*}$fields]
        }
        set bandfields {}
        dict for {key band} $bands {
            lappend bandfields $key $band
        }
        puts [json::write object sizes [json::write string $sizesfile] \
            corners [json::write object {*}$rows] bands [json::write object {*}$bandfields]]
        return 0
    }
    puts [format "%-22s %12s %12s %12s  %s" figure {*}$corners band]
    foreach key $keys {
        set line [format "%-22s" $key]
        foreach result $results {
            append line [format " %12.5g" [dict get $result $key]]
        }
        if {[dict exists $bands $key]} {
            append line "  [dict get $bands $key]"
        }
        puts $line
    }
    return 0
}
