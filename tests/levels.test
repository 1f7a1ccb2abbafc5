source [file join [file dirname [file normalize [info script]]] common.tcl]

# made-up figures of one corner, input at the top of XP at +FS and of XN at -FS
proc nominal {} {
    set figures {}
    foreach polarity {pos neg} {
        dict set figures acq_${polarity}_vb1 2.07
        dict set figures acq_${polarity}_vb2 1.67
        dict set figures hold_${polarity}_vb1 2.08
        dict set figures hold_${polarity}_vdd 3.3
        foreach channel {xp xn} {
            set top [expr {($polarity eq "pos") == ($channel eq "xp")}]
            set acq acq_${polarity}_$channel
            set hold hold_${polarity}_$channel
            set m [expr {$top ? 1.4 : 0.6}]
            dict set figures ${acq}_m $m
            dict set figures ${acq}_sd [expr {$m - 0.02}]
            dict set figures ${acq}_n 1.67
            dict set figures ${acq}_out 0.61
            foreach {device values} [list \
                bin   [list vds [expr {3.3 - $m}] vdsat 0.08 vgs 1.1 vth 1.1 id 3e-4 gm 4.5e-3] \
                sink  [list vds [expr {$m - 0.02}] vdsat 0.17 vgs 1.0 vth 0.9 id 3e-4 gm 2.4e-3] \
                s2    {vds 0 vdsat 0.1 vgs 1.6 vth 1.1 id 0 gm 1e-3 gds 1.5e-3} \
                s2p   {vds 0 vdsat -0.1 vgs -1.67 vth -1.37 id 0 gm 1e-3 gds 1e-3} \
                bout  {vds 2.7 vdsat 0.12 vgs 1.06 vth 1.0 id 4e-4 gm 3e-3} \
                osink {vds 0.61 vdsat 0.17 vgs 1.0 vth 0.9 id 4e-4 gm 3e-3}] {
                dict for {name value} $values {
                    dict set figures ${acq}_${device}_$name $value
                }
            }
            dict set figures ${hold}_m 2.08
            dict set figures ${hold}_n [expr {$top ? 2.3 : 3.1}]
            set out [expr {$top ? 1.2 : 1.8}]
            dict set figures ${hold}_out $out
            foreach {device values} [list \
                bin   [list vds [expr {3.3 - 2.08}] vdsat 0.05 vgs [expr {$top ? 0.42 : -0.58}] \
                          vth 1.2 id [expr {$top ? 1e-11 : 1e-19}] gds 1e-12] \
                s1    {vds 0 vdsat -0.5 vgs -2.08 vth -1.23 id 0 gds 6.8e-3} \
                s2    {vds 0.6 vdsat 0.1 vgs -1.65 vth 1.14 id 0 gds 1e-15} \
                bout  [list vds [expr {$top ? 2.1 : 1.5}] vdsat 0.12 vgs 1.1 vth 1.05 id 3.3e-4 gds 1e-5] \
                osink [list vds $out vdsat 0.16 vgs 1.0 vth 0.9 id 3.3e-4 gds 1e-6]] {
                dict for {name value} $values {
                    dict set figures ${hold}_${device}_$name $value
                }
            }
        }
    }

    # the clocked run
    dict set figures swing_vdd 3.3
    foreach channel {xp xn} {
        foreach {name value} {n_max 3.1 n_min 1.5 m_max 2.3 m_min 0.49 out_max 1.78 out_min 0.5
                osink_vdsat 0.18 bout_vdsat 0.15} {
            dict set figures swing_${channel}_$name $value
        }
    }
    dict set figures swing_s2p_open_ps 290
    dict set figures swing_s2n_open_ps 390
    dict set figures swing_s1_close_ps 1370
    return $figures
}

proc with {changes} {
    set figures [nominal]
    dict for {name value} $changes {
        dict set figures $name $value
    }
    return $figures
}

proc pick {rows check key} {
    foreach row $rows {
        if {[dict get $row check] eq $check} {
            return [dict get $row $key]
        }
    }
    error "no row $check"
}

proc verdict {rows check} {
    foreach row $rows {
        if {[dict get $row check] eq $check} {
            return [list [lamhold::levels::met $row] [dict get $row at]]
        }
    }
    error "no row $check"
}

set areas {bin 60.0 sink 480.0}

# condition 1

test levels-1.1 {sink headroom just above vdsat is met} -body {
    verdict [lamhold::levels::condition1 [with {acq_pos_xn_sink_vds 0.171}] tt] 1b
} -result {1 {acquisition, XN at +FS}}

test levels-1.2 {sink headroom just below vdsat is not met} -body {
    verdict [lamhold::levels::condition1 [with {acq_pos_xn_sink_vds 0.169}] tt] 1b
} -result {0 {acquisition, XN at +FS}}

test levels-1.3 {B_in just in and just out of saturation} -body {
    list [verdict [lamhold::levels::condition1 [with {acq_neg_xn_bin_vds 0.081}] tt] 1a] \
        [verdict [lamhold::levels::condition1 [with {acq_neg_xn_bin_vds 0.079}] tt] 1a]
} -result {{1 {acquisition, XN at -FS}} {0 {acquisition, XN at -FS}}}

test levels-1.4 {the least sink headroom is kept in both orders} -body {
    set first [lamhold::levels::condition1 [with {acq_pos_xn_sink_vds 0.30 acq_neg_xp_sink_vds 0.25}] tt]
    set second [lamhold::levels::condition1 [with {acq_pos_xn_sink_vds 0.25 acq_neg_xp_sink_vds 0.30}] tt]
    list [pick $first 1b at] [format %.3f [pick $first 1b margin]] \
        [pick $second 1b at] [format %.3f [pick $second 1b margin]]
} -result {{acquisition, XP at -FS} 0.080 {acquisition, XN at +FS} 0.080}

# condition 2

test levels-2.1 {B_in just below its hold threshold is met} -body {
    verdict [lamhold::levels::condition2 [with {hold_pos_xp_bin_vth 0.421}] tt 1.0] 2a
} -result {1 {hold, XP at +FS}}

test levels-2.2 {B_in just above its hold threshold is not met} -body {
    verdict [lamhold::levels::condition2 [with {hold_pos_xp_bin_vth 0.419}] tt 1.0] 2a
} -result {0 {hold, XP at +FS}}

test levels-2.3 {a hold current just under and just over its ceiling} -body {
    set ceiling [expr {pow(10, -75 / 20.0) * 6.8e-3 / 0.75}]
    set under [lamhold::levels::condition2 [with [list hold_neg_xn_bin_id [expr {$ceiling * 0.999}]]] tt 1.0]
    set over [lamhold::levels::condition2 [with [list hold_neg_xn_bin_id [expr {$ceiling * 1.001}]]] tt 1.0]
    list [verdict $under 2b] [verdict $over 2b] [format %.4g [pick $over 2b limit]]
} -result {{1 {hold, XN at -FS}} {0 {hold, XN at -FS}} 1.612e-06}

test levels-2.4 {the greatest hold current is kept in both orders} -body {
    set first [lamhold::levels::condition2 [with {hold_pos_xp_bin_id 2e-7 hold_neg_xn_bin_id 3e-7}] tt 1.0]
    set second [lamhold::levels::condition2 [with {hold_pos_xp_bin_id 3e-7 hold_neg_xn_bin_id 2e-7}] tt 1.0]
    list [pick $first 2b at] [pick $first 2b figure] [pick $second 2b at] [pick $second 2b figure]
} -result {{hold, XN at -FS} 3e-7 {hold, XP at +FS} 3e-7}

test levels-2.5 {the greater hold gain of the two polarities is kept in both orders} -body {
    list [format %.3f [lamhold::levels::hold_gain [with {hold_neg_xp_out 1.84}] tt]] \
        [format %.3f [lamhold::levels::hold_gain [with {hold_pos_xn_out 1.84}] tt]] \
        [format %.3f [lamhold::levels::hold_gain [nominal] tt]]
} -result {0.800 0.800 0.750}

test levels-2.6 {no input step between the channels fails with the figures} -body {
    catch {lamhold::levels::condition2 [with {acq_pos_xn_m 1.4}] tt 1.0} message
    set message
} -result {tt: figures acq_pos_xp_m and acq_pos_xn_m give no input step}

# condition 3

test levels-3.1 {B_out just in and just out of saturation at the highest held value} -body {
    list [verdict [lamhold::levels::condition3 [with {hold_pos_xn_bout_vds 0.121}] ss_hot] 3a] \
        [verdict [lamhold::levels::condition3 [with {hold_pos_xn_bout_vds 0.119}] ss_hot] 3a]
} -result {{1 {hold, XN at +FS}} {0 {hold, XN at +FS}}}

test levels-3.2 {B_out sink just in and just out of saturation in acquisition} -body {
    list [verdict [lamhold::levels::condition3 [with {acq_neg_xn_osink_vds 0.171}] ss_hot] 3b] \
        [verdict [lamhold::levels::condition3 [with {acq_neg_xn_osink_vds 0.169}] ss_hot] 3b]
} -result {{1 {acquisition, XN at -FS}} {0 {acquisition, XN at -FS}}}

test levels-3.3 {the B_out sink is judged over hold and acquisition in both orders} -body {
    set first [lamhold::levels::condition3 [with {acq_pos_xp_osink_vds 0.30 hold_neg_xn_osink_vds 0.25}] ss_hot]
    set second [lamhold::levels::condition3 [with {acq_pos_xp_osink_vds 0.25 hold_neg_xn_osink_vds 0.30}] ss_hot]
    list [pick $first 3b at] [pick $second 3b at]
} -result {{hold, XN at -FS} {acquisition, XP at +FS}}

test levels-3.4 {S2 just off and just on in hold} -body {
    list [verdict [lamhold::levels::condition3 [with {hold_pos_xp_s2_vgs 1.139}] ss_hot] 3c] \
        [verdict [lamhold::levels::condition3 [with {hold_pos_xp_s2_vgs 1.141}] ss_hot] 3c]
} -result {{1 {hold, XP at +FS}} {0 {hold, XP at +FS}}}

test levels-3.6 {N just under and just over VDD for the pfet half of S2} -body {
    list [verdict [lamhold::levels::condition3 [with {hold_neg_xp_n 3.299}] ss_hot] 3e] \
        [verdict [lamhold::levels::condition3 [with {hold_neg_xp_n 3.301}] ss_hot] 3e]
} -result {{1 {hold, XP at -FS}} {0 {hold, XP at -FS}}}

test levels-3.5 {the junction at N just reverse and just forward biased} -body {
    list [verdict [lamhold::levels::condition3 [with {hold_pos_xp_n 0.001}] ss_hot] 3d] \
        [verdict [lamhold::levels::condition3 [with {hold_pos_xp_n -0.001}] ss_hot] 3d]
} -result {{1 {hold, XP at +FS}} {0 {hold, XP at +FS}}}

# condition 4

test levels-4.1 {S1 overdrive just over and just under the limit, either sign} -body {
    list [verdict [lamhold::levels::condition4 [with {hold_neg_xp_s1_vth -1.879}] ss_cold_3v0] 4a] \
        [verdict [lamhold::levels::condition4 [with {hold_neg_xp_s1_vth -1.881}] ss_cold_3v0] 4a] \
        [verdict [lamhold::levels::condition4 [with {hold_neg_xp_s1_vgs 2.08 hold_neg_xp_s1_vth 1.881}] ss_cold_3v0] 4a]
} -result {{1 {hold, XP at -FS}} {0 {hold, XP at -FS}} {0 {hold, XP at -FS}}}

test levels-4.2 {S2 overdrive just over and just under the limit, pfet half off} -body {
    list [verdict [lamhold::levels::condition4 [with {acq_pos_xp_s2_vth 1.399 acq_pos_xp_s2p_vth -1.67}] ss_cold_3v0] 4b] \
        [verdict [lamhold::levels::condition4 [with {acq_pos_xp_s2_vth 1.401 acq_pos_xp_s2p_vth -1.67}] ss_cold_3v0] 4b]
} -result {{1 {acquisition, XP at +FS}} {0 {acquisition, XP at +FS}}}

test levels-4.3 {the least S2 overdrive is kept in both orders} -body {
    set off {acq_pos_xn_s2p_vth -1.67 acq_neg_xn_s2p_vth -1.67}
    set first [lamhold::levels::condition4 [with [concat $off {acq_pos_xn_s2_vth 1.2 acq_neg_xn_s2_vth 1.3}]] ff_cold_3v0]
    set second [lamhold::levels::condition4 [with [concat $off {acq_pos_xn_s2_vth 1.3 acq_neg_xn_s2_vth 1.2}]] ff_cold_3v0]
    list [pick $first 4b at] [format %.3f [pick $first 4b figure]] \
        [pick $second 4b at] [format %.3f [pick $second 4b figure]]
} -result {{acquisition, XN at -FS} 0.300 {acquisition, XN at +FS} 0.300}

test levels-4.4 {the pfet half alone keeps S2 on, just over and just under} -body {
    set off {acq_pos_xp_s2_vth 1.67}
    list [verdict [lamhold::levels::condition4 [with [concat $off {acq_pos_xp_s2p_vth -1.469}]] ss_cold_3v0] 4b] \
        [verdict [lamhold::levels::condition4 [with [concat $off {acq_pos_xp_s2p_vth -1.471}]] ss_cold_3v0] 4b]
} -result {{1 {acquisition, XP at +FS}} {0 {acquisition, XP at +FS}}}

test levels-4.5 {the better half of S2 is taken in both orders} -body {
    set first [lamhold::levels::condition4 [with {acq_pos_xp_s2_vth 1.5 acq_pos_xp_s2p_vth -1.37}] tt]
    set second [lamhold::levels::condition4 [with {acq_pos_xp_s2_vth 1.3 acq_pos_xp_s2p_vth -1.57}] tt]
    list [format %.3f [pick $first 4b figure]] [format %.3f [pick $second 4b figure]]
} -result {0.300 0.300}

# condition 5

test levels-5.1 {B_in area just under, at and just over 60 um2} -body {
    lmap area {59.99 60.0 60.01} {
        lindex [verdict [lamhold::levels::condition5 [nominal] tt [list bin $area sink 480.0]] 5a] 0
    }
} -result {0 1 1}

test levels-5.2 {sink mismatch just under and just over 0.5 %} -body {
    set ratio [expr {0.005 / (2.64e-3 * sqrt(20.0 / 480.0))}]
    set under [lamhold::levels::condition5 [with [list acq_neg_xp_sink_gm [expr {3e-4 * $ratio * 0.999}]]] tt $areas]
    set over [lamhold::levels::condition5 [with [list acq_neg_xp_sink_gm [expr {3e-4 * $ratio * 1.001}]]] tt $areas]
    list [verdict $under 5b] [verdict $over 5b]
} -result {{1 {acquisition, XP at -FS}} {0 {acquisition, XP at -FS}}}

test levels-5.3 {the greatest sink mismatch is kept in both orders} -body {
    set first [lamhold::levels::condition5 [with {acq_pos_xp_sink_gm 2.6e-3 acq_neg_xn_sink_gm 2.8e-3}] tt $areas]
    set second [lamhold::levels::condition5 [with {acq_pos_xp_sink_gm 2.8e-3 acq_neg_xn_sink_gm 2.6e-3}] tt $areas]
    list [pick $first 5b at] [pick $second 5b at]
} -result {{acquisition, XN at -FS} {acquisition, XP at +FS}}

test levels-5.4 {predicted pedestal just under and just over 5 mV} -body {
    # B_in area that puts the prediction at 5 mV with a hold gain of 0.75
    set sink [expr {8.0 * 2.64e-3 * sqrt(20.0 / 480.0) / 15.0}]
    set area [expr {20.0 * 2.64e-3 ** 2 / ((5e-3 / (3 * 0.75)) ** 2 - $sink ** 2)}]
    set over [lamhold::levels::condition5 [nominal] tt [list bin [expr {$area * 0.999}] sink 480.0]]
    set under [lamhold::levels::condition5 [nominal] tt [list bin [expr {$area * 1.001}] sink 480.0]]
    list [lindex [verdict $under 5c] 0] [lindex [verdict $over 5c] 0] \
        [format %.4f [expr {1e3 * [pick $over 5c figure]}]]
} -result {1 0 5.0025}

test levels-5.5 {a missing area fails with its name} -body {
    catch {lamhold::levels::condition5 [nominal] tt {bin 60.0}} message
    set message
} -result {tt: area of sink is missing or not positive}

# missing and garbled figures

test levels-6.1 {a missing figure fails with the corner and its name} -body {
    catch {lamhold::levels::condition2 [dict remove [nominal] hold_pos_xp_bin_id] ss_hot 1.0} message
    set message
} -result {ss_hot: figure hold_pos_xp_bin_id is missing from the run}

test levels-6.2 {a garbled figure fails with the corner and its name} -body {
    catch {lamhold::levels::condition1 [with {acq_pos_xn_sink_vds 1.2.3}] ff_hot_3v0} message
    set message
} -result {ff_hot_3v0: figure acq_pos_xn_sink_vds is not a number: '1.2.3'}

test levels-6.3 {nan and an empty value are not numbers} -body {
    set messages {}
    foreach text {nan {}} {
        catch {lamhold::levels::condition4 [with [list acq_pos_xp_s2_vgs $text]] ss_hot} message
        lappend messages $message
    }
    set messages
} -result {{ss_hot: figure acq_pos_xp_s2_vgs is not a number: 'nan'} {ss_hot: figure acq_pos_xp_s2_vgs is not a number: ''}}

test levels-6.4 {a condition that cannot be read gives a failed row and no margin} -body {
    set rows [lamhold::levels::evaluate ss_cold_3v0 [dict remove [nominal] acq_neg_xp_sink_vdsat] 1.0 $areas]
    set failed {}
    set judged {}
    foreach row $rows {
        if {[dict exists $row failed]} {
            lappend failed [dict get $row check] [dict get $row failed] [lamhold::levels::met $row]
        } else {
            lappend judged [dict get $row check]
        }
    }
    list $failed $judged
} -result {{1 {ss_cold_3v0: figure acq_neg_xp_sink_vdsat is missing from the run} 0} {2a 2b 3a 3b 3c 3d 3e 4a 4b 6a 6b 6c 6d 6e 6f 6g 6h}}

# condition 6, the clocked run

proc six {changes} {
    return [lamhold::levels::condition6 [with $changes] tt]
}

test levels-8.1 {the nominal figures give the hand margins} -body {
    set rows [six {}]
    set margins {}
    foreach check {6a 6b 6c 6d 6e 6f 6g 6h} {
        lappend margins [format %.3g [pick $rows $check margin]]
    }
    # 3.3 + 0.2 - 3.1, 1.5 + 0.2, 3.5 - 2.3, 0.49 + 0.2, 0.5 - 0.18,
    # 3.3 - 0.15 - 1.78, 390 - 290 ps, 1370 - 390 ps
    set margins
} -result {0.4 1.7 1.2 0.69 0.32 1.37 1e-10 9.8e-10}

test levels-8.2 {N just under and just over VDD plus the junction limit} -body {
    list [verdict [six {swing_xn_n_max 3.499}] 6a] [verdict [six {swing_xn_n_max 3.501}] 6a]
} -result {{1 {clocked run, XN}} {0 {clocked run, XN}}}

test levels-8.3 {N just above and just below minus the junction limit} -body {
    list [lindex [verdict [six {swing_xp_n_min -0.199}] 6b] 0] [lindex [verdict [six {swing_xp_n_min -0.201}] 6b] 0]
} -result {1 0}

test levels-8.4 {M just inside and just outside both junction limits} -body {
    list [lindex [verdict [six {swing_xp_m_max 3.499}] 6c] 0] [lindex [verdict [six {swing_xp_m_max 3.501}] 6c] 0] \
        [lindex [verdict [six {swing_xn_m_min -0.199}] 6d] 0] [lindex [verdict [six {swing_xn_m_min -0.201}] 6d] 0]
} -result {1 0 1 0}

test levels-8.5 {OUT just above and just below the vdsat of the B_out sink} -body {
    list [lindex [verdict [six {swing_xn_out_min 0.181}] 6e] 0] [lindex [verdict [six {swing_xn_out_min 0.179}] 6e] 0]
} -result {1 0}

test levels-8.6 {OUT just under and just over VDD minus the vdsat of B_out} -body {
    list [lindex [verdict [six {swing_xp_out_max 3.149}] 6f] 0] [lindex [verdict [six {swing_xp_out_max 3.151}] 6f] 0]
} -result {1 0}

test levels-8.7 {the nfet half of S2 just after and just before the pfet half} -body {
    list [lindex [verdict [six {swing_s2n_open_ps 291}] 6g] 0] [lindex [verdict [six {swing_s2n_open_ps 289}] 6g] 0]
} -result {1 0}

test levels-8.8 {S1 just after and just before the later half of S2} -body {
    list [lindex [verdict [six {swing_s1_close_ps 391}] 6h] 0] [lindex [verdict [six {swing_s1_close_ps 389}] 6h] 0] \
        [lindex [verdict [six {swing_s2p_open_ps 400 swing_s1_close_ps 395}] 6h] 0]
} -result {1 0 0}

test levels-8.9 {the worse channel is kept in both orders} -body {
    set found {}
    foreach {check high low} {
        6a {swing_xp_n_max 3.2 swing_xn_n_max 3.1} {swing_xp_n_max 3.1 swing_xn_n_max 3.2}
        6b {swing_xp_n_min 1.4 swing_xn_n_min 1.5} {swing_xp_n_min 1.5 swing_xn_n_min 1.4}
        6c {swing_xp_m_max 2.4 swing_xn_m_max 2.3} {swing_xp_m_max 2.3 swing_xn_m_max 2.4}
        6d {swing_xp_m_min 0.4 swing_xn_m_min 0.5} {swing_xp_m_min 0.5 swing_xn_m_min 0.4}
        6e {swing_xp_out_min 0.4 swing_xn_out_min 0.5} {swing_xp_out_min 0.5 swing_xn_out_min 0.4}
        6f {swing_xp_out_max 1.9 swing_xn_out_max 1.8} {swing_xp_out_max 1.8 swing_xn_out_max 1.9}
    } {
        lappend found $check [pick [six $high] $check at] [pick [six $low] $check at]
    }
    set found
} -result {6a {clocked run, XP} {clocked run, XN} 6b {clocked run, XP} {clocked run, XN} 6c {clocked run, XP} {clocked run, XN} 6d {clocked run, XP} {clocked run, XN} 6e {clocked run, XP} {clocked run, XN} 6f {clocked run, XP} {clocked run, XN}}

test levels-8.10 {the vdsat of each channel judges its own OUT} -body {
    # XN has the lower OUT but the lower vdsat too, so XP is the worse
    pick [six {swing_xp_out_min 0.40 swing_xp_osink_vdsat 0.30 swing_xn_out_min 0.35 swing_xn_osink_vdsat 0.20}] 6e at
} -result {clocked run, XP}

test levels-8.11 {a missing and a garbled figure of the clocked run fail with the corner and key} -body {
    set messages {}
    catch {lamhold::levels::condition6 [dict remove [nominal] swing_xn_out_min] ff_hot_3v0} message
    lappend messages $message
    catch {lamhold::levels::condition6 [with {swing_s1_close_ps 1e}] ff_hot_3v0} message
    lappend messages $message
} -result {{ff_hot_3v0: figure swing_xn_out_min is missing from the run} {ff_hot_3v0: figure swing_s1_close_ps is not a number: '1e'}}

test levels-8.12 {a clocked run that did not run fails condition 6 alone} -body {
    set rows [lamhold::levels::evaluate tt [nominal] 1.0 $areas {6 {tt: benches/swing.sp: ngspice failed}}]
    set failed {}
    foreach row $rows {
        if {[dict exists $row failed]} {
            lappend failed [dict get $row check] [dict get $row failed] [lamhold::levels::met $row]
        }
    }
    list $failed [llength $rows]
} -result {{6 {tt: benches/swing.sp: ngspice failed} 0} 6}

test levels-8.13 {the clocked bench takes the sizes' common mode, full scale and bias} -body {
    set deck [lamhold::levels::deck build/levels/sha.spice tt {vcm_v 1.8 fs_diff_vpp 1.0 ibias_ua 40} \
        $lamhold::levels::swing]
    regexp -line {^\.param vcm.*$} $deck line
    set line
} -result {.param vcm=1.8 amp=0.25 ibias=40u}

test levels-8.14 {each condition names the bench that gave its figures} -body {
    set found {}
    foreach condition {1 5 6} {
        lappend found [lamhold::levels::source $condition]
    }
    set found
} -result {levels.sp levels.sp swing.sp}

# the clocked run at tt against second runs

set clocked {}
proc clocked_tt {} {
    global clocked
    if {$clocked eq {}} {
        global block
        set given [dict get [lamhold::sizes::read $block] levels]
        set netlist [lamhold::netlist::write $block [file join [run_folder levels] sha.spice]]
        set clocked [list $netlist $given \
            [lamhold::levels::run tt $netlist $given $lamhold::levels::swing -test-swing]]
    }
    return $clocked
}

test levels-9.1 {the highest N of the clocked run sits within 60 mV above the settled hold levels} -body {
    lassign [clocked_tt] netlist given swing
    set settled [lamhold::levels::run tt $netlist $given {} -test-levels]
    set levels {}
    foreach state [lamhold::levels::states hold] {
        lappend levels [lamhold::levels::value $settled tt ${state}_n]
    }
    set static [tcl::mathfunc::max {*}$levels]
    set highest [expr {max([lamhold::levels::value $swing tt swing_xp_n_max],
        [lamhold::levels::value $swing tt swing_xn_n_max])}]
    puts "levels-9.1: clocked [format %.4f $highest] V, settled [format %.4f $static] V"
    expr {$highest >= $static - 0.005 && $highest <= $static + 0.06}
} -result 1

test levels-9.2 {the S2 opening times agree within 50 ps with the fall of each half's conductance} -body {
    lassign [clocked_tt] netlist given swing
    set folder [file join [run_folder levels] s2_open]
    set figures [lamhold::spice::run [lamhold::spice::deck tests/cases/s2_open.sp $netlist tt] $folder]
    set found {}
    foreach half {s2n s2p} {
        set threshold [lamhold::levels::value $swing tt swing_${half}_open_ps]
        set conductance [lamhold::levels::value $figures tt gds_${half}_open_ps]
        puts "levels-9.2: $half gate threshold [format %.0f $threshold] ps, conductance [format %.0f $conductance] ps"
        lappend found [expr {abs($threshold - $conductance) <= 50}]
    }
    set found
} -result {1 1}

test levels-9.3 {at the junction limit the S2 pfet drain conducts under 3 nA at ff_hot_3v0} -body {
    # 2.7 nA for 10 ns on the 0.53 pF at N is 51 uV
    set folder [file join [run_folder levels] junction]
    set figures [lamhold::spice::run [lamhold::spice::deck tests/cases/junction.sp \
        [lindex [clocked_tt] 0] ff_hot_3v0] $folder]
    set current [lamhold::levels::value $figures ff_hot_3v0 junction_na]
    puts "levels-9.3: [format %.2f $current] nA at [lamhold::levels::quantity [dict get $lamhold::levels::limits junction] V]"
    expr {$current > 0 && $current < 3}
} -result 1

# aggregation and the report

test levels-7.1 {the least margin over corners is kept in both orders} -body {
    set low [dict create check 1b condition 1 margin 0.1]
    set high [dict create check 1b condition 1 margin 0.2]
    set failed [dict create check 1 condition 1 failed "ss_cold_3v0: no run"]
    list [lindex [dict get [lamhold::levels::least [list ss_hot $high ff_hot_3v0 $low ss_cold_3v0 $failed]] 1b] 0] \
        [lindex [dict get [lamhold::levels::least [list ss_hot $low ff_hot_3v0 $high ss_cold_3v0 $failed]] 1b] 0]
} -result {ff_hot_3v0 ss_hot}

test levels-7.2 {the report names its generator and never passes a condition it could not read} -body {
    set sizes [lamhold::sizes::read tests/cases/sha.sizes.tcl]
    set rows [list tt [dict create check 2 condition 2 text "condition 2" \
        failed "tt: figure hold_pos_xp_bin_id is missing from the run"]]
    foreach row [lamhold::levels::condition5 [nominal] tt $areas] {
        lappend rows tt $row
    }
    set text [lamhold::levels::document $rows {} $sizes tests/cases/sha.sizes.tcl 0000000]
    set lines [split $text \n]
    list [string match "Generated by `bin/lamhold levels`*" [lindex $lines 0]] \
        [llength [lsearch -all -glob $lines "| 2 | met | *"]] \
        [llength [lsearch -all -glob $lines "| 2 | not read | *"]] \
        [llength [lsearch -all -glob $lines "*hold_pos_xp_bin_id is missing*"]] \
        [llength [lsearch -all -glob $lines "*levels.sp, tt, 0000000 |"]]
} -result {1 0 1 2 8}

test levels-7.3 {the bench takes the sizes' common mode, full scale and bias} -body {
    set deck [lamhold::levels::deck build/levels/sha.spice tt {vcm_v 1.8 fs_diff_vpp 1.0 ibias_ua 40}]
    regexp -line {^\.param vcm.*$} $deck line
    set line
} -result {.param vcm=1.8 amp=0.25 ibias=40u side=1}

test levels-7.4 {a bench without amp= fails with the bench and key} -setup {
    set saved $lamhold::levels::bench
    set folder [run_folder levels]
    file mkdir $folder
    set bench [file join $folder noamp.sp]
    set channel [open $bench w]
    puts $channel "* no amplitude\n.param vcm=2.0 ibias=50u\n.end"
    close $channel
    set lamhold::levels::bench $bench
} -body {
    catch {lamhold::levels::deck build/levels/sha.spice tt {vcm_v 2.0 fs_diff_vpp 2.0 ibias_ua 50}} message
    string match "*noamp.sp: no amp= on a .param line" $message
} -cleanup {
    set lamhold::levels::bench $saved
} -result 1

test levels-7.5 {a missing sizes file fails with its name and leaves the report alone} -setup {
    set report doc/levels.md
    set before [expr {[file exists $report] ? [file mtime $report] : {}}]
} -body {
    set code [lamhold::levels::main {nofile.tcl}]
    list $code [expr {([file exists $report] ? [file mtime $report] : {}) eq $before}]
} -errorOutput "lamhold levels: nofile.tcl: file: cannot be read\n" -result {1 1}

test levels-7.6 {more than one argument is a usage error} -body {
    lamhold::levels::main {a b}
} -errorOutput "[lamhold::usage]\n" -result 2

# the pfet channel

# made-up figures of one corner of the pfet channel as its level bench
# prints them, with the input high at XP at +FS and at XN at -FS
proc pfet_nominal {} {
    set figures {}
    set common {vds 0 vdsat 0 vgs 0 vth 0 id 0 gm 0 gds 0 gmbs 0 cgs 0 cgb 0}
    foreach polarity {pos neg} {
        dict set figures acq_${polarity}_vb1 1.1
        dict set figures acq_${polarity}_vb2 1.6
        dict set figures hold_${polarity}_vb1 1.1
        dict set figures hold_${polarity}_vdd 3.3
        foreach channel {xp xn} {
            set top [expr {($polarity eq "pos") == ($channel eq "xp")}]
            set acq acq_${polarity}_$channel
            set hold hold_${polarity}_$channel
            set m [expr {$top ? 2.5 : 1.5}]
            set sd [expr {$m + 0.04}]
            foreach {name value} [list m $m sd $sd n 1.6 out 2.75] {
                dict set figures ${acq}_$name $value
            }
            foreach {device values} [list \
                bin   [list vds $m vdsat 0.15 vgs 1.05 vth 0.9 id 3e-4 gm 4e-3 gds 2e-5] \
                sink  [list vds [expr {3.3 - $sd}] vdsat 0.2 vgs 1.1 vth 0.9 id 3e-4 gm 2.6e-3 gds 3e-6] \
                s2    {vdsat 0.3 vgs 1.7 vth 1.2 gds 1.2e-3} \
                s2p   {vdsat 0.3 vgs 1.6 vth 1.35 gds 5e-4} \
                bout  {vds 2.75 vdsat 0.12 vgs 1.15 vth 0.93 id 4e-4 gm 3.5e-3 gds 2e-5} \
                osink {vds 0.55 vdsat 0.17 vgs 1.2 vth 0.9 id 4e-4 gm 3e-3 gds 5e-6}] {
                foreach name {vds vdsat vgs vth id gm gds} {
                    dict set figures ${acq}_${device}_$name [dict get [dict merge $common $values] $name]
                }
            }
            set n [expr {$top ? 0.34 : 1.24}]
            set out [expr {$n + 1.15}]
            foreach {name value} [list m 1.1 n $n out $out] {
                dict set figures ${hold}_$name $value
            }
            foreach {device values} [list \
                bin   [list vds 1.1 vdsat 0.05 vgs [expr {$top ? -0.35 : 0.65}] vth 0.9 \
                          id [expr {$top ? 1e-19 : 1e-11}] gds 1e-12 gm 1e-10 cgs -1e-14 cgb -1e-13] \
                s1    {vdsat 0.6 vgs 2.2 vth 1.15 gds 3e-2 cgs -5e-14} \
                s2    [list vds [expr {1.6 - $n}] vdsat 0.05 vgs -1.6 vth 1.2 gds 1e-15] \
                s2p   [list vds [expr {1.6 - $n}] vdsat 0.05 vgs -1.7 vth 1.35 gds 1e-15] \
                bout  [list vds $out vdsat 0.12 vgs 1.15 vth 0.93 id 4e-4 gds 2e-5 gm 3.5e-3] \
                osink [list vds [expr {3.3 - $out}] vdsat 0.17 vgs 1.2 vth 0.9 id 4e-4 gds 5e-6]] {
                foreach name {vds vdsat vgs vth id gds gm gmbs cgs cgb} {
                    dict set figures ${hold}_${device}_$name [dict get [dict merge $common $values] $name]
                }
            }
        }
    }
    return $figures
}

# the mirrored pfet figures with some of the pfet figures changed first
proc mirrored {changes} {
    set figures [pfet_nominal]
    dict for {name value} $changes {
        dict set figures $name $value
    }
    return [lamhold::levels::mirror $figures]
}

set pfetareas {bin 120.0 sink 1350.0}

test levels-10.1 {ngspice gives the kit's pfet its figures with the signs of an nfet} -body {
    set folder [file join [run_folder levels] signs]
    set figures [lamhold::spice::run [lamhold::spice::deck tests/cases/signs.sp /dev/null tt] $folder]
    set found {}
    foreach type {nfet pfet} {
        set signs {}
        foreach figure {vds vgs vth vdsat id} {
            lappend signs [expr {[lamhold::levels::value $figures tt ${type}_$figure] > 0}]
        }
        lappend found $type [expr {[lamhold::levels::value $figures tt ${type}_gate_source] > 0}] $signs
    }
    set found
} -result {nfet 1 {1 1 1 1 1} pfet 0 {1 1 1 1 1}}

test levels-10.2 {nodes become VDD - v with pos and neg swapped, at both polarities} -body {
    set figures [lamhold::levels::mirror [pfet_nominal]]
    lmap name {acq_pos_xp_m acq_pos_xn_m acq_neg_xp_m acq_neg_xn_m acq_pos_xp_sd hold_pos_vb1
            acq_neg_vb2 hold_pos_xp_n hold_neg_xp_n hold_pos_xn_out} {
        format %.3f [dict get $figures $name]
    }
} -result {1.800 0.800 0.800 1.800 1.760 2.200 1.700 2.060 2.960 1.810}

test levels-10.3 {each polarity takes its own VDD, and VDD itself is kept} -body {
    set figures [mirrored {hold_pos_vdd 3.0 hold_neg_vdd 3.6}]
    lmap name {acq_neg_xp_m acq_pos_xp_m hold_neg_vdd hold_pos_vdd} {
        format %.3f [dict get $figures $name]
    }
} -result {0.500 2.100 3.000 3.600}

test levels-10.4 {device figures keep their values, currents their magnitude} -body {
    set figures [mirrored {hold_pos_xn_bin_vgs 0.65 hold_pos_xn_bin_id 2e-9 acq_neg_xp_bin_vdsat 0.151}]
    list [dict get $figures hold_neg_xn_bin_vgs] [dict get $figures hold_neg_xn_bin_id] \
        [dict get $figures acq_pos_xp_bin_vdsat] [dict get $figures hold_neg_xp_s1_vth]
} -result {0.65 2e-9 0.151 1.15}

test levels-10.5 {the halves of S2 swap in both modes} -body {
    set figures [mirrored {hold_pos_xp_s2p_vth 1.36 hold_pos_xp_s2_vth 1.21 acq_neg_xn_s2p_gds 6e-4}]
    list [dict get $figures hold_neg_xp_s2_vth] [dict get $figures hold_neg_xp_s2p_vth] \
        [dict get $figures acq_pos_xn_s2_gds]
} -result {1.36 1.21 6e-4}

test levels-10.6 {the channel whose M is highest in the mirror is the one at +FS} -body {
    set figures [lamhold::levels::mirror [pfet_nominal]]
    list [expr {[dict get $figures acq_pos_xp_m] > [dict get $figures acq_pos_xn_m]}] \
        [expr {[dict get $figures acq_neg_xn_m] > [dict get $figures acq_neg_xp_m]}] \
        [format %.3f [lamhold::levels::hold_gain $figures tt]]
} -result {1 1 0.900}

test levels-10.7 {a missing figure fails with its name in the pfet run} -body {
    set messages {}
    foreach name {hold_neg_xn_s2p_vgs hold_pos_vdd acq_pos_xn_sd} {
        catch {lamhold::levels::mirror [dict remove [pfet_nominal] $name]} message
        lappend messages $message
    }
    set messages
} -result {{figure hold_neg_xn_s2p_vgs is missing from the pfet run} {figure hold_pos_vdd is missing from the pfet run} {figure acq_pos_xn_sd is missing from the pfet run}}

test levels-10.8 {a garbled figure and a figure of another bench fail with their names} -body {
    set messages {}
    catch {lamhold::levels::mirror [dict replace [pfet_nominal] acq_pos_xp_m 2.5.1]} message
    lappend messages $message
    catch {lamhold::levels::mirror [dict replace [pfet_nominal] swing_vdd 3.3]} message
    lappend messages $message
} -result {{figure acq_pos_xp_m is not a number: '2.5.1'} {figure swing_vdd is not a figure of the pfet level bench}}

test levels-10.9 {the bench of each polarity} -body {
    list [lamhold::levels::benchfile nfet] [lamhold::levels::benchfile pfet] \
        [catch {lamhold::levels::benchfile nmos} message] $message
} -result {benches/levels.sp benches/levels_pfet.sp 1 {polarity: expected nfet or pfet, got 'nmos'}}

test levels-10.10 {rows go back to the pfet channel's places and levels, margins unchanged} -body {
    set rows [lamhold::levels::condition3 [mirrored {acq_pos_xp_n 1.65}] ss_hot]
    set back [lamhold::levels::unmirror $rows 3.3]
    set found {}
    foreach check {3d 3e} {
        lappend found $check [pick $back $check at] [format %.3f [pick $back $check figure]] \
            [format %.3f [pick $back $check limit]] \
            [expr {[pick $back $check margin] == [pick $rows $check margin]}]
    }
    set found
} -result {3d {acquisition, XP at +FS} 1.650 3.300 1 3e {hold, XN at -FS} 0.340 0.000 1}

# conditions 1 to 5 on the mirrored pfet channel

test levels-11.1 {source headroom just above and just below vdsat} -body {
    list [verdict [lamhold::levels::condition1 [mirrored {acq_pos_xp_sink_vds 0.201}] ss_cold_3v0] 1b] \
        [verdict [lamhold::levels::condition1 [mirrored {acq_pos_xp_sink_vds 0.199}] ss_cold_3v0] 1b]
} -result {{1 {acquisition, XP at -FS}} {0 {acquisition, XP at -FS}}}

test levels-11.2 {B_in of the pfet channel just in and just out of saturation} -body {
    list [lindex [verdict [lamhold::levels::condition1 [mirrored {acq_neg_xp_bin_vds 0.151}] ss_hot] 1a] 0] \
        [lindex [verdict [lamhold::levels::condition1 [mirrored {acq_neg_xp_bin_vds 0.149}] ss_hot] 1a] 0]
} -result {1 0}

test levels-11.3 {B_in just below and just above its hold threshold at the bottom input} -body {
    list [verdict [lamhold::levels::condition2 [mirrored {hold_pos_xn_bin_vth 0.651}] ss_hot 1.0] 2a] \
        [verdict [lamhold::levels::condition2 [mirrored {hold_pos_xn_bin_vth 0.649}] ss_hot 1.0] 2a]
} -result {{1 {hold, XN at -FS}} {0 {hold, XN at -FS}}}

test levels-11.4 {a pfet hold current just under and just over its ceiling} -body {
    # 1.0 V x -75 dB x 30 mS over the hold gain of 0.9
    set ceiling [expr {pow(10, -75 / 20.0) * 3e-2 / 0.9}]
    set under [lamhold::levels::condition2 [mirrored [list hold_neg_xp_bin_id [expr {$ceiling * 0.999}]]] ss_hot 1.0]
    set over [lamhold::levels::condition2 [mirrored [list hold_neg_xp_bin_id [expr {$ceiling * 1.001}]]] ss_hot 1.0]
    list [verdict $under 2b] [verdict $over 2b] [format %.4g [pick $over 2b limit]]
} -result {{1 {hold, XP at +FS}} {0 {hold, XP at +FS}} 5.928e-06}

test levels-11.5 {B_out and its source just in and just out of saturation} -body {
    list [verdict [lamhold::levels::condition3 [mirrored {hold_pos_xp_bout_vds 0.121}] ss_hot] 3a] \
        [verdict [lamhold::levels::condition3 [mirrored {hold_pos_xp_bout_vds 0.119}] ss_hot] 3a] \
        [verdict [lamhold::levels::condition3 [mirrored {acq_neg_xn_osink_vds 0.171}] ss_hot] 3b] \
        [verdict [lamhold::levels::condition3 [mirrored {acq_neg_xn_osink_vds 0.169}] ss_hot] 3b]
} -result {{1 {hold, XP at -FS}} {0 {hold, XP at -FS}} {1 {acquisition, XN at +FS}} {0 {acquisition, XN at +FS}}}

test levels-11.6 {the pfet half of S2 just off and just on in hold} -body {
    list [verdict [lamhold::levels::condition3 [mirrored {hold_pos_xp_s2p_vgs 1.349}] ss_hot] 3c] \
        [verdict [lamhold::levels::condition3 [mirrored {hold_pos_xp_s2p_vgs 1.351}] ss_hot] 3c]
} -result {{1 {hold, XP at -FS}} {0 {hold, XP at -FS}}}

test levels-11.7 {N just under and just over VDD, and just above and just below VSS} -body {
    list [verdict [lamhold::levels::condition3 [mirrored {acq_pos_xn_n 3.299}] ss_hot] 3d] \
        [verdict [lamhold::levels::condition3 [mirrored {acq_pos_xn_n 3.301}] ss_hot] 3d] \
        [verdict [lamhold::levels::condition3 [mirrored {hold_neg_xn_n 0.001}] ss_hot] 3e] \
        [verdict [lamhold::levels::condition3 [mirrored {hold_neg_xn_n -0.001}] ss_hot] 3e]
} -result {{1 {acquisition, XN at -FS}} {0 {acquisition, XN at -FS}} {1 {hold, XN at +FS}} {0 {hold, XN at +FS}}}

test levels-11.8 {the nfet S1 just over and just under its overdrive limit} -body {
    list [verdict [lamhold::levels::condition4 [mirrored {hold_neg_xn_s1_vth 1.999}] ss_cold_3v0] 4a] \
        [verdict [lamhold::levels::condition4 [mirrored {hold_neg_xn_s1_vth 2.001}] ss_cold_3v0] 4a]
} -result {{1 {hold, XN at +FS}} {0 {hold, XN at +FS}}}

test levels-11.9 {the pfet half of S2 alone just over and just under its overdrive limit} -body {
    set off {acq_pos_xp_s2_vth 1.7}
    list [verdict [lamhold::levels::condition4 [mirrored [concat $off {acq_pos_xp_s2p_vth 1.399}]] ff_cold_3v0] 4b] \
        [verdict [lamhold::levels::condition4 [mirrored [concat $off {acq_pos_xp_s2p_vth 1.401}]] ff_cold_3v0] 4b]
} -result {{1 {acquisition, XP at -FS}} {0 {acquisition, XP at -FS}}}

test levels-11.10 {the pfet B_in area just under and just over its least area} -body {
    # 60 um2 x (3.70 / 2.64)^2 = 117.86 um2
    lmap area {117.85 117.87} {
        lindex [verdict [lamhold::levels::condition5 [mirrored {}] tt [list bin $area sink 1350.0] pfet] 5a] 0
    }
} -result {0 1}

test levels-11.11 {the pfet sources just under and just over 0.5 %, with the pfet pair sigma} -body {
    set ratio [expr {0.005 / (3.70e-3 * sqrt(20.0 / 1350.0))}]
    set under [lamhold::levels::condition5 [mirrored [list acq_pos_xn_sink_gm [expr {3e-4 * $ratio * 0.999}]]] tt $pfetareas pfet]
    set over [lamhold::levels::condition5 [mirrored [list acq_pos_xn_sink_gm [expr {3e-4 * $ratio * 1.001}]]] tt $pfetareas pfet]
    list [verdict $under 5b] [verdict $over 5b]
} -result {{1 {acquisition, XN at -FS}} {0 {acquisition, XN at -FS}}}

test levels-11.12 {the pfet pedestal just under and just over 5 mV} -body {
    # B_in area that puts the prediction at 5 mV with a hold gain of 0.9
    set sink [expr {2.6e-3 / 3e-4 * 3.70e-3 * sqrt(20.0 / 1350.0) / (4e-3 / 3e-4)}]
    set area [expr {20.0 * 3.70e-3 ** 2 / ((5e-3 / (3 * 0.9)) ** 2 - $sink ** 2)}]
    set over [lamhold::levels::condition5 [mirrored {}] tt [list bin [expr {$area * 0.999}] sink 1350.0] pfet]
    set under [lamhold::levels::condition5 [mirrored {}] tt [list bin [expr {$area * 1.001}] sink 1350.0] pfet]
    list [lindex [verdict $under 5c] 0] [lindex [verdict $over 5c] 0] \
        [format %.4f [expr {1e3 * [pick $over 5c figure]}]]
} -result {1 0 5.0024}

test levels-11.13 {the nfet figures with the pfet sigma give a larger pedestal} -body {
    set nfet [pick [lamhold::levels::condition5 [mirrored {}] tt $pfetareas] 5c figure]
    set pfet [pick [lamhold::levels::condition5 [mirrored {}] tt $pfetareas pfet] 5c figure]
    format %.4f [expr {$pfet / $nfet}]
} -result 1.4015

test levels-11.14 {a garbled polarity of condition 5 fails} -body {
    catch {lamhold::levels::condition5 [mirrored {}] tt $pfetareas nmos} message
    set message
} -result {polarity: expected nfet or pfet, got 'nmos'}

test levels-11.15 {the pair deck gives the pfet pair sigma of the limits} -body {
    set channel [open benches/pair_mismatch.sp]
    set text [read $channel]
    close $channel
    set figures [lamhold::spice::run $text [file join [run_folder levels] pair]]
    set pfet [lamhold::levels::value $figures tt pfet_sigma_mv]
    set nfet [lamhold::levels::value $figures tt nfet_sigma_mv]
    puts "levels-11.15: pfet [format %.3f $pfet] mV, nfet [format %.3f $nfet] mV over [lamhold::levels::value $figures tt count] pairs"
    expr {abs($pfet - 1e3 * [dict get $lamhold::levels::limits pair_sigma_pfet]) < 0.005}
} -result 1

# the pfet channel's runs and report

test levels-12.1 {the pfet level bench at tt gives every figure that conditions 1 to 5 read} -body {
    set netlist [lamhold::netlist::write tests/cases/sha_pfet.sizes.tcl [file join [run_folder levels] sha_pfet.spice]]
    set sizes [lamhold::sizes::read tests/cases/sha_pfet.sizes.tcl]
    set figures [lamhold::levels::run tt $netlist [dict get $sizes levels] {} -test pfet]
    set failed {}
    set checks {}
    foreach corner {tt ss_cold_3v0} {
        foreach row [lamhold::levels::evaluate $corner $figures 1.0 [lamhold::levels::areas $sizes] {} pfet] {
            if {[dict exists $row failed]} {
                lappend failed [dict get $row failed]
            } else {
                lappend checks [dict get $row check]
            }
        }
    }
    list $failed [lsort -unique $checks] [expr {[lamhold::levels::hold_gain $figures tt] > 0.8}]
} -result {{} {1a 1b 2a 2b 3a 3b 3c 3d 3e 4a 4b 5a 5b 5c} 1}

test levels-12.2 {the pfet report never passes condition 6 and says why} -body {
    set sizes [lamhold::sizes::read tests/cases/sha_pfet.sizes.tcl]
    set rows {}
    foreach row [lamhold::levels::condition5 [mirrored {}] tt $pfetareas pfet] {
        lappend rows tt $row
    }
    set text [lamhold::levels::document $rows {} $sizes tests/cases/sha_pfet.sizes.tcl 0000000 {} pfet]
    set lines [split $text \n]
    list [string match "Generated by `bin/lamhold levels` from * and benches/levels_pfet.sp*" [lindex $lines 0]] \
        [llength [lsearch -all -glob $lines "| 6 |*met*"]] \
        [llength [lsearch -all -glob $lines "| 6 | not judged | not judged | not judged | not judged | not judged | not judged |"]] \
        [llength [lsearch -all -glob $lines "- Condition 6 is not judged at any corner, because benches/swing.sp *"]] \
        [llength [lsearch -all -glob $lines "*levels_pfet.sp, tt, 0000000 |"]] \
        [llength [lsearch -all -glob $lines {| 6[a-h] *}]]
} -result {1 0 1 1 7 0}

test levels-12.3 {the pfet table marks condition 6 not judged} -body {
    set text [lamhold::levels::table {} run [dict get $lamhold::levels::unjudged pfet]]
    llength [lsearch -all -glob [split $text \n] "all          6    NOT JUDGED: *"]
} -result 1

test levels-12.4 {the levels command on a pfet sizes file judges 1 to 5 and fails on 6} -setup {
    set savedruns $lamhold::levels::runs
    set savedreports $lamhold::levels::reports
    set report [file join [run_folder levels] levels_pfet.md]
    file delete $report
    set lamhold::levels::runs {tt}
    dict set lamhold::levels::reports pfet [file join build tests levels levels_pfet.md]
} -body {
    set code [lamhold::levels::main {tests/cases/sha_pfet.sizes.tcl}]
    set channel [open $report]
    set text [read $channel]
    close $channel
    list $code [llength [lsearch -all -glob [split $text \n] "| 6 | not judged |"]] \
        [llength [lsearch -all -glob [split $text \n] "| 2 | met |*"]]
} -cleanup {
    set lamhold::levels::runs $savedruns
    set lamhold::levels::reports $savedreports
} -match glob -output "*all          6    NOT JUDGED: *" \
    -errorOutput "lamhold levels: condition 6 is not judged for the pfet channel: *" -result {1 1 1}

cleanupTests
