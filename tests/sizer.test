source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [lamhold::spec::read specs/sha.spec]
set targets [lamhold::sizer::targets $spec specs/sha.spec]
set seed [dict get $lamhold::sizer::seeds nfet]

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$value against $expected"
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# Made-up level-bench figures of one corner: M at 1.4 and 0.6 V for the
# channel at the top and the bottom of the input, the held outputs at 1.2
# and 1.8 V, so the hold gain is 0.75 and N spans 0.8 V in hold.
proc figures {corner args} {
    set figures {}
    foreach polarity {pos neg} {
        dict set figures hold_${polarity}_vb1 2.08
        dict set figures hold_${polarity}_vdd 3.3
        dict set figures hold_${polarity}_b1_gm 1.5e-3
        dict set figures hold_${polarity}_b1_gmbs 3e-4
        foreach channel {xp xn} {
            set top [expr {($polarity eq "pos") == ($channel eq "xp")}]
            set acq acq_${polarity}_$channel
            set hold hold_${polarity}_$channel
            dict set figures ${acq}_m [expr {$top ? 1.4 : 0.6}]
            foreach {device values} {
                bin  {id 3e-4 gm 4.5e-3}
                sink {id 3e-4 gm 2.4e-3}
                s2   {gds 1.5e-3 vgs 1.6 vth 1.1}
                s2p  {gds 1e-3}
            } {
                dict for {name value} $values {
                    dict set figures ${acq}_${device}_$name $value
                }
            }
            dict set figures ${hold}_out [expr {$top ? 1.2 : 1.8}]
            dict set figures ${hold}_n [expr {$top ? 2.3 : 3.1}]
            foreach {device values} {
                bin  {cgs -30e-15 gm 0 id 0}
                s1   {gds 4e-3}
                bout  {gm 3e-3 gmbs 6e-4 gds 1e-4}
                osink {gds 5e-5}
            } {
                dict for {name value} $values {
                    dict set figures ${hold}_${device}_$name $value
                }
            }
        }
    }
    foreach {name value} $args {
        dict set figures $name $value
    }
    return [dict create $corner $figures fit {c0 40e-15 alpha2 0.05} followers {tt {hd3 -5e-4}}]
}

# one measured dict of three corners, the fit taken from the first
proc corners {tt ss_hot ff_cold} {
    set measured [dict create fit [dict get $tt fit]]
    foreach corner {tt ss_hot ff_cold} {
        dict set measured $corner [dict get [set $corner] $corner]
    }
    return $measured
}

# C_H: eq. 7 within 2 dB with 40 fF of routes needs 80 fF / 0.079775 =
# 1002.8 fF, a side of 22.242 um, 22.3 on the 0.1 um step. The followers'
# 5e-4 in phase with eq. 7 under -63 dBc (7.0795e-4) leave 2.0795e-4 to
# eq. 7, which at 0.4 V of M needs 0.05 * 40 fF * 0.16 / 12 / 2.0795e-4 =
# 128.2 fF, and the noise allotment at 62 dB with N at 0.8 of the input
# 14.4 fF more than C0 at 125 C.

test sizer-1.1 {C_H from eq. 7 held within part of the hd3_model band} -body {
    lassign [lamhold::sizer::rule_ch $seed [figures tt] $targets] sizes note
    list [dict get $sizes channel ch w] [dict get $sizes channel ch l] [dict get $note binding] \
        [format %.1f [dict get $note hd3_model]] [format %.1f [dict get $note thd]] \
        [format %.1f [dict get $note sndr]]
} -result {22.3 22.3 hd3_model 1002.8 128.2 14.5}

test sizer-1.2 {each of the three needs binds when it is the largest} -body {
    set thd [dict get [lindex [lamhold::sizer::rule_ch $seed \
        [dict replace [figures tt] fit {c0 40e-15 alpha2 0.5}] $targets] 1] binding]
    set noise [figures tt hold_pos_xp_n 2.6 hold_pos_xn_n 2.8]
    dict set noise fit {c0 10e-15 alpha2 0.05}
    set sndr [dict get [lindex [lamhold::sizer::rule_ch $seed $noise $targets] 1] binding]
    list $thd $sndr
} -result {thd sndr}

test sizer-1.3 {a C_H just under and just over one MIM capacitor} -body {
    set under [lindex [lamhold::sizer::rule_ch $seed [dict replace [figures tt] fit {c0 100e-15 alpha2 0.05}] \
        $targets] 0]
    list [dict get $under channel ch w] \
        [failure {lamhold::sizer::rule_ch $seed [dict replace [figures tt] fit {c0 110e-15 alpha2 0.05}] $targets}]
} -result {29.5 {specs/sha.spec: rows.hd3_model: C_H of 1880 fF needs a side of 30.6 um, above the 30 um of one MIM capacitor}}

# the thd row of -60 dBc less the 3 dB band is 7.0795e-4; followers 0.01 dB
# under it leave eq. 7 7.08e-6, which alpha2 = 1e-4 meets with 7.5 fF

test sizer-1.4 {followers just under and just over the thd row less its band} -body {
    set limit [expr {pow(10, -63 / 20.0)}]
    set under [figures tt]
    dict set under fit {c0 40e-15 alpha2 1e-4}
    dict set under followers tt hd3 [expr {-$limit * pow(10, -0.01 / 20)}]
    set over $under
    dict set over followers tt hd3 [expr {-$limit * pow(10, 0.01 / 20)}]
    set note [lindex [lamhold::sizer::rule_ch $seed $under $targets] 1]
    list [dict get $note binding] [format %.2f [dict get $note followers_dbc]] \
        [failure {lamhold::sizer::rule_ch $seed $over $targets}]
} -result {hd3_model -63.01 {specs/sha.spec: rows.thd: the followers alone give -62.99 dBc of HD3 at tt, which leaves eq. 7 nothing under the -63.00 dBc of rows.thd less the 3 dB band of the prediction}}

test sizer-1.5 {the C_H of the thd need puts the two parts in phase under the limit, and one step less over it} -body {
    set measured [dict replace [figures tt] fit {c0 40e-15 alpha2 0.5}]
    lassign [lamhold::sizer::rule_ch $seed $measured $targets] sizes note
    set side [dict get $sizes channel ch w]
    set limit [expr {pow(10, -63 / 20.0)}]
    set found [list [dict get $note binding]]
    foreach trial [list $side [expr {$side - 0.1}]] {
        set core [lamhold::equations::hd3 0.5 40 [expr {1e15 * [lamhold::sizer::mim $trial]}] 0.4]
        lappend found [expr {[lamhold::followers::in_phase $core -5e-4] <= $limit}]
    }
    set found
} -result {thd 1 0}

test sizer-1.6 {the followers' HD3 counts by its magnitude, of either sign} -body {
    set negative [lindex [lamhold::sizer::rule_ch $seed [figures tt] $targets] 1]
    set measured [figures tt]
    dict set measured followers tt hd3 5e-4
    set positive [lindex [lamhold::sizer::rule_ch $seed $measured $targets] 1]
    expr {[dict get $negative thd] == [dict get $positive thd]}
} -result 1

test sizer-1.7 {missing and garbled follower figures fail naming the run and the key} -body {
    set missing [dict remove [figures tt] followers]
    set garbled [figures tt]
    dict set garbled followers tt hd3 -5e-4x
    list [failure {lamhold::sizer::rule_ch $seed $missing $targets}] \
        [failure {lamhold::sizer::rule_ch $seed $garbled $targets}]
} -result {{tt: the follower transfers were not run} {tt follower transfers: hd3: expected a finite number, got '-5e-4x'}}

# S1: 250 ohm at 10 fingers, B_in's 30 fF and 33.06 fF of overlap at 24 MHz
# and a hold gain of 0.75 need 2500 ohm / 14.16, so 15 fingers, 1.1886e-3 or
# -58.50 dB against -58 dB

test sizer-2.1 {S1 from the feedthrough at the input peak} -body {
    set note [lindex [lamhold::sizer::rule_s1 $seed [figures ss_hot] $targets] 1]
    list [dict get $note nf] [format %.2f [dict get $note predicted_db]]
} -result {15 -58.50}

# 20 uS of B_in beside 9.509 uS through 63.06 fF is 22.145 uS, so
# 2500 ohm / 32.98 and 33 fingers

test sizer-2.2 {B_in conducting in hold takes more of S1} -body {
    set note [lindex [lamhold::sizer::rule_s1 $seed [figures ss_hot hold_pos_xp_bin_gm 2e-5] $targets] 1]
    dict get $note nf
} -result 33

test sizer-2.3 {an S1 that no finger count can bring under the limit} -body {
    set measured [figures ss_hot]
    foreach polarity {pos neg} {
        foreach channel {xp xn} {
            dict set measured ss_hot hold_${polarity}_${channel}_s1_gds 1e-5
        }
    }
    failure {lamhold::sizer::rule_s1 $seed $measured $targets}
} -result {specs/sha.spec: rows.feedthrough: no finger count of S1 up to 40 meets it}

# B_in: the sinks give 2.299e-4 V at the input, so the B_in pair may have
# 1.4635e-3 V at a 3.333 mV pedestal and a hold gain of 0.75, 65.08 um2

test sizer-3.1 {B_in's gate area from the pedestal budget} -body {
    set measured [corners [figures tt] [figures ss_hot] [figures ff_cold]]
    set note [lindex [lamhold::sizer::rule_bin $seed $measured $targets] 1]
    list [dict get $note nf] [format %.2f [dict get $note needed]] [dict get $note corner]
} -result {9 65.08 tt}

test sizer-3.2 {the corner with the larger hold gain sets the area, in both orders} -body {
    set high [figures ss_hot hold_pos_xp_out 1.1 hold_neg_xn_out 1.1]
    set first [corners [figures tt] $high [figures ff_cold]]
    set high [figures ff_cold hold_pos_xp_out 1.1 hold_neg_xn_out 1.1]
    set second [corners [figures tt] [figures ss_hot] $high]
    list [dict get [lindex [lamhold::sizer::rule_bin $seed $first $targets] 1] corner] \
        [dict get [lindex [lamhold::sizer::rule_bin $seed $second $targets] 1] corner]
} -result {ss_hot ff_cold}

# gm/Id of 100 in the sinks gives 4.311 %, 2.874 mV at the input and
# 6.47 mV at the output

test sizer-3.3 {sinks that alone use up the pedestal budget fail} -body {
    set measured [corners [figures tt] [figures ss_hot] [figures ff_cold]]
    foreach state {acq_pos_xp acq_pos_xn acq_neg_xp acq_neg_xn} {
        dict set measured tt ${state}_sink_gm 3e-2
    }
    failure {lamhold::sizer::rule_bin $seed $measured $targets}
} -result {specs/sha.spec: rows.pedestal: the sink mismatch alone gives 6.47 mV at tt, above the 3.33 mV the rule allows}

# B_in sink: 1.48 V from V_B1 into 536.1 fF, 3.306 ns at 11 fingers and
# 3.61 ns at 10, against half of 10 ns over 1.5

test sizer-4.1 {the sink from the acquisition of the largest step} -body {
    set note [lindex [lamhold::sizer::rule_sink $seed [figures ss_hot] $targets $seed] 1]
    list [dict get $note nf] [format %.3f [expr {1e9 * [dict get $note time]}]] \
        [format %.4f [expr {1e9 * [dict get $note budget]}]]
} -result {11 3.306 3.3333}

# B_out: 3.6 mS at 6 fingers into 0.5 pF, its source junction (2.9 um2 and
# 8.31e-4 F/m2 a source) and the 80 fF allowance on OUT, ln 1000 time
# constants: 584.8 fF over 1.8 mS at 3 fingers is 2.244 ns, and 582.4 fF
# over 1.2 mS at 2 fingers 3.353 ns. The channels' gains are equal, so V_B1
# leaves no tail. With S1 closing 0.8 ns after the CLK edge the budget is
# 5 ns over 1.5 less 0.8 ns, 2.533 ns, which 3 fingers meet, 3.044 ns in
# all; the sink keeps the seed's ratio of 16 x 25 to 6 x 10 um, 8 fingers.
# Without a clocked run S1 takes 2.5 ns, which leaves 0.833 ns: 8 fingers
# take 0.849 ns and 9 fingers 0.757 ns.

test sizer-5.1 {B_out and its sink from the settling prediction from the CLK edge} -body {
    lassign [lamhold::sizer::rule_bout $seed [figures ss_hot swing_s1_close_ps 800] $targets] sizes note
    list [dict get $sizes channel bout nf] [dict get $sizes channel osink nf] \
        [format %.3f [expr {1e9 * [dict get $note time]}]] [format %.3f [expr {1e9 * [dict get $note tail]}]]
} -result {3 8 3.044 0.000}

test sizer-5.2 {without a clocked run the delay to S1 is the constant} -body {
    lassign [lamhold::sizer::rule_bout $seed [figures ss_hot] $targets] sizes note
    list [dict get $sizes channel bout nf] [format %.3f [expr {1e9 * [dict get $note s1]}]]
} -result {9 2.500}

test sizer-5.3 {unequal channels add V_B1's tail, in either order} -body {
    set one [lindex [lamhold::sizer::rule_bout $seed [figures ss_hot swing_s1_close_ps 800 \
        hold_pos_xn_bout_gmbs 9e-4] $targets] 1]
    set other [lindex [lamhold::sizer::rule_bout $seed [figures ss_hot swing_s1_close_ps 800 \
        hold_pos_xp_bout_gmbs 9e-4] $targets] 1]
    list [expr {[dict get $one tail] > 0}] [expr {[dict get $one tail] == [dict get $other tail]}] \
        [expr {abs([dict get $one time] - [dict get $one s1] - [dict get $one tail]
            - [lamhold::sizer::output [dict create type nfet width 10 count 6 gm 3e-3 gmbs 6e-4 \
                load 0.58e-12 fullscale [expr {2 * 0.75 * 0.8}]] [dict get $one nf]]) < 1e-15}]
} -result {1 1 1}

# S2: 1000 ohm at 2 fingers into 536.1 fF, ln 1850 time constants, 2.689 ns
# at 3 fingers and 4.03 ns at 2

test sizer-6.1 {S2 from the settling of N} -body {
    set measured [figures ss_hot]
    foreach state {acq_pos_xp acq_pos_xn acq_neg_xp acq_neg_xn} {
        dict set measured ss_hot ${state}_s2_gds 5e-4
        dict set measured ss_hot ${state}_s2p_gds 5e-4
    }
    lassign [lamhold::sizer::rule_s2 $seed $measured $targets] sizes note
    list [dict get $sizes channel s2 nf] [dict get $sizes channel s2p nf] \
        [format %.3f [expr {1e9 * [dict get $note time]}]]
} -result {3 3 2.689}

# one state at 5000 ohm for 2 fingers needs 13 fingers, 769 ohm

test sizer-6.2 {the highest on-resistance of S2 over the states is taken, in both orders} -body {
    set results {}
    foreach state {acq_pos_xp acq_neg_xn} {
        set measured [figures ss_hot]
        dict set measured ss_hot ${state}_s2_gds 1e-4
        dict set measured ss_hot ${state}_s2p_gds 1e-4
        lappend results [format %.0f [dict get [lindex [lamhold::sizer::rule_s2 $seed $measured $targets] 1] resistance]]
    }
    set results
} -result {769 769}

# levels

test sizer-7.1 {the step that balances two margins moving against each other} -body {
    lassign [lamhold::sizer::maximin {a 0.1 b 0.3} {a {1 0} b {-1 0}} {-0.3 0.3 0.01} {0 0 1}] dv dr least
    list [format %.2f $dv] [format %.2f $least]
} -result {0.10 0.20}

test sizer-7.2 {a margin that does not move stays in the least but does not steer} -body {
    lassign [lamhold::sizer::maximin {a 0.1 b 0.3 c 0.05} {a {1 0} b {-1 0} c {0 0}} {-0.3 0.3 0.01} {0 0 1}] dv dr least
    list [format %.2f $dv] [format %.2f $least]
} -result {0.10 0.05}

test sizer-7.3 {the ladder step balances margins in both orders} -body {
    set first [lamhold::sizer::maximin {a 0.4 b 0.0} {a {0 -0.2} b {0 0.2}} {0 0 1} {-3 3 0.05}]
    set second [lamhold::sizer::maximin {a 0.0 b 0.4} {a {0 -0.2} b {0 0.2}} {0 0 1} {-3 3 0.05}]
    list [format %.2f [lindex $first 1]] [format %.2f [lindex $second 1]]
} -result {1.00 -1.00}

# 1 nA at 30 nS leaves 33.3 mV a decade's e-fold; the ceiling is 474.2 nA

test sizer-7.4 {check 2b in V from the subthreshold slope} -body {
    set measured [figures tt]
    dict set measured tt hold_pos_xp_bin_id 1e-9
    dict set measured tt hold_pos_xp_bin_gm 3e-8
    format %.4f [lamhold::sizer::leakage [dict get $measured tt] tt 0.5]
} -result 0.2054

test sizer-7.5 {a B_in with no current in any hold state fails check 2b} -body {
    failure {lamhold::sizer::leakage [dict get [figures tt] tt] tt 0.5}
} -result {tt: B_in carries no current in any hold state, so check 2b has no slope to read}

test sizer-7.6 {the sampling half of S2 is judged by its least overdrive, in both orders} -body {
    set results {}
    foreach state {acq_pos_xp acq_neg_xn} {
        set measured [figures tt]
        dict set measured tt ${state}_s2_vgs 1.12
        lappend results [format %.2f [lamhold::sizer::sampling [dict get $measured tt] tt]]
    }
    set results
} -result {0.02 0.02}

# channels

proc row {condition check margin {unit V}} {
    return [dict create check $check condition $condition margin $margin unit $unit]
}

test sizer-8.1 {the least margin of conditions 1 to 4, in both orders} -body {
    set rows [list tt [row 1 1a 0.3] ss_hot [row 3 3e 0.1] ff_cold [row 5 5c 0.001]]
    set first [lamhold::sizer::summary $rows]
    set second [lamhold::sizer::summary [list ss_hot [row 3 3e 0.1] tt [row 1 1a 0.3]]]
    list [dict get $first least] [dict get $first check] [dict get $first corner] \
        [dict get $second least] [dict get $second check] [dict get $first met]
} -result {0.1 3e ss_hot 0.1 3e 1}

test sizer-8.2 {a check just missed or not read leaves the channel not met} -body {
    set missed [lamhold::sizer::summary [list tt [row 1 1a 0.3] tt [row 2 2b -1e-9 A]]]
    set failed [dict create check 2 condition 2 text "condition 2" failed "no run"]
    set unread [lamhold::sizer::summary [list tt [row 1 1a 0.3] tt $failed]]
    set met [lamhold::sizer::summary [list tt [row 1 1a 0.3] tt [row 2 2b 0 A]]]
    list [dict get $missed met] [dict get $unread met] [dict get $met met]
} -result {0 0 1}

test sizer-8.3 {the larger least margin is kept, in both orders} -body {
    list [lamhold::sizer::choose {nfet {met 1 least 0.05} pfet {met 1 least 0.08}}] \
        [lamhold::sizer::choose {pfet {met 1 least 0.08} nfet {met 1 least 0.05}}] \
        [lamhold::sizer::choose {nfet {met 1 least 0.08} pfet {met 1 least 0.05}}] \
        [lamhold::sizer::choose {pfet {met 1 least 0.05} nfet {met 1 least 0.08}}]
} -result {pfet pfet nfet nfet}

test sizer-8.4 {a channel that meets every check beats a larger margin, in both orders} -body {
    list [lamhold::sizer::choose {nfet {met 1 least 0.01} pfet {met 0 least 0.5}}] \
        [lamhold::sizer::choose {pfet {met 0 least 0.5} nfet {met 1 least 0.01}}]
} -result {nfet nfet}

test sizer-8.5 {a summary without its margin fails with the channel and key} -body {
    failure {lamhold::sizer::choose {nfet {met 1 least 0.01} pfet {met 1}}}
} -result {channel pfet: summary has no least}

# files

test sizer-9.1 {the written sizes read back as the netlist writer reads them} -body {
    set sizes [dict replace $seed levels {ibias_ua 50 vcm_v 2.05 fs_diff_vpp 2}]
    set file [file join [run_folder sizer] sizes.tcl]
    lamhold::sizer::save $file [lamhold::sizer::text $sizes specs/sha.spec]
    set read [lamhold::sizes::read $file]
    list [dict get $read channel bin] [dict get $read levels vcm_v] [dict get $read bias rbot l]
} -result {{type nfet w 15 l 0.5 nf 8} 2.05 8}

test sizer-9.2 {a specification without a row the rules need fails with the file and key} -body {
    set broken $spec
    dict unset broken rows feedthrough
    failure {lamhold::sizer::targets $broken specs/broken.spec}
} -result {specs/broken.spec: rows.feedthrough.max: missing, and the sizer needs it}

test sizer-9.3 {two sizes that alternate are merged upward} -body {
    set first $seed
    dict set first channel bout nf 3
    dict set first channel osink nf 8
    set second $seed
    dict set second channel bout nf 4
    dict set second channel osink nf 11
    dict set second channel ch w 20
    dict set second channel ch l 20
    dict set first channel s1 nf 30
    set merged [lamhold::sizer::larger $first $second]
    list [dict get $merged channel bout nf] [dict get $merged channel osink nf] \
        [dict get $merged channel s1 nf] [dict get $merged channel ch w]
} -result {4 11 30 20}

test sizer-9.6 {a device past the most fingers gets wider fingers, just under and just over} -body {
    set at [lamhold::sizer::spread $seed sink 40]
    set over [lamhold::sizer::spread $seed sink 41]
    list [dict get $at channel sink nf] [dict get $at channel sink w] \
        [dict get $over channel sink nf] [dict get $over channel sink w] \
        [lamhold::sizer::most $seed sink] [lamhold::sizer::most $seed bin]
} -result {40 25 40 25.625 160 266}

test sizer-9.4 {a garbled worker count fails with its name} -body {
    set env(LAMHOLD_JOBS) two
    set result [failure {lamhold::spice::workers}]
    unset env(LAMHOLD_JOBS)
    set result
} -result {LAMHOLD_JOBS: expected a whole number of 1 or more, got 'two'}

test sizer-9.7 {the worker count is the processors this process may use} -body {
    set script {lappend auto_path [lindex $argv 0]; package require lamhold; puts [lamhold::spice::workers]}
    set folder [run_folder sizer]
    file mkdir $folder
    set channel [open $folder/workers.tcl w]
    puts $channel $script
    close $channel
    set saved [array get env LAMHOLD_JOBS]
    unset -nocomplain env(LAMHOLD_JOBS)
    set counts {}
    foreach set {0 0,1} {
        lappend counts [exec taskset -c $set tclsh $folder/workers.tcl $root]
    }
    array set env $saved
    set counts
} -result {1 2}

test sizer-9.5 {runs side by side give each its figures, and a failed run its log} -body {
    set folder [run_folder sizer]
    set good "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(a)*2\nprint x\n.endc\n.end"
    set bad "* bad\nV1 a 0 1\n.control\nnosuchcommand\n.endc\n.end"
    set results [lamhold::spice::batch [list [list $good $folder/one] [list $bad $folder/two] \
        [list $good $folder/three]] 2]
    list [lindex $results 0] [lindex $results 1 0] [string match "*two/deck.sp*" [lindex $results 1 1]] \
        [lindex $results 2]
} -result {{ok {x 2.000000e+00}} error 1 {ok {x 2.000000e+00}}}

# a specification no size can meet

test sizer-10.1 {a supply row below what the sinks need names both rows and writes nothing} -body {
    set folder [run_folder sizer-conflict]
    file delete -force $folder
    file mkdir $folder
    set channel [open specs/sha.spec]
    set text [read $channel]
    close $channel
    if {[regsub {max     \{3 mA\}} $text {max     {1 mA}} text] != 1} {
        error "specs/sha.spec: no supply max to change"
    }
    set channel [open $folder/tight.spec w]
    puts -nonewline $channel $text
    close $channel
    set code [catch {exec env LAMHOLD_BUILD=$folder/build tclsh bin/lamhold size --channels nfet \
        $folder/tight.spec 2>@1} output]
    list $code [regexp {rows\.supply: conflicts with rows\.settling} $output] \
        [file exists $folder/build/sha] [file exists $folder/build/netlist]
} -result {1 1 0 0}

cleanupTests
