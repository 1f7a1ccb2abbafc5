# Levels of sha against conditions 1 to 6 of the design notes

namespace eval lamhold::levels {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench benches/levels.sp
    variable swing benches/swing.sp
    variable pfetbench benches/levels_pfet.sp

    # the report of each polarity, under the root
    variable reports {nfet doc/levels.md pfet doc/levels_pfet.md}

    # what the pfet level bench prints, by mode: the levels of the block,
    # the nodes of each channel, and the figures of each device
    variable printed {
        acq  {levels {vb1 vb2} nodes {m sd n out} devices {bin sink s2 s2p bout osink}
              figures {vds vdsat vgs vth id gm gds}}
        hold {levels {vb1 vdd} nodes {m n out} devices {bin s1 s2 s2p bout osink}
              figures {vds vdsat vgs vth id gds gm gmbs cgs cgb}}
    }

    # the variable naming the bench that gives each condition its figures
    variable sources {1 bench 2 bench 3 bench 4 bench 5 bench 6 swing}

    # runs in this order, and the corners at which each condition is judged
    variable runs {tt ss_hot ff_cold ss_cold_3v0 ff_cold_3v0 ff_hot_3v0}
    variable judged {
        1 {ss_cold_3v0 ss_hot ff_cold_3v0 ff_hot_3v0}
        2 {tt ss_hot ff_cold ss_cold_3v0 ff_cold_3v0 ff_hot_3v0}
        3 {ss_cold_3v0 ss_hot ff_cold_3v0 ff_hot_3v0}
        4 {ss_cold_3v0 ss_hot ff_cold_3v0 ff_hot_3v0}
        5 {tt ss_hot ff_cold}
        6 {tt ss_hot ff_cold ss_cold_3v0 ff_cold_3v0 ff_hot_3v0}
    }

    # conditions that the benches of a polarity cannot judge, with the reason
    variable unjudged {
        nfet {}
        pfet {6 "benches/swing.sp reads the devices of the nfet channel and has no pfet form"}
    }

    # limits, in V, A and um2
    variable limits {
        overdrive      0.2
        leakage_db     -75
        bin_area       60
        mirror_sigma   0.005
        pedestal       5e-3
        pair_sigma     2.64e-3
        pair_sigma_pfet 3.70e-3
        pair_area      20
        junction       0.2
    }
}

# the bench of a condition, as its file name
proc lamhold::levels::source {condition} {
    variable sources
    variable [dict get $sources $condition]
    return [file tail [set [dict get $sources $condition]]]
}

# a message of a run, led by its corner once
proc lamhold::levels::named {corner message} {
    return [expr {[string match "$corner:*" $message] ? $message : "$corner: $message"}]
}

# one figure as a finite number
proc lamhold::levels::value {figures corner name} {
    if {![dict exists $figures $name]} {
        error "$corner: figure $name is missing from the run"
    }
    set text [dict get $figures $name]
    if {![string is double -strict $text] || [catch {expr {double($text)}} number]
            || $number != $number || abs($number) == Inf} {
        error "$corner: figure $name is not a number: '$text'"
    }
    return $number
}

# figure prefixes of a mode, both channels at +FS (pos) and -FS (neg)
proc lamhold::levels::states {mode} {
    set names {}
    foreach polarity {pos neg} {
        foreach channel {xp xn} {
            lappend names ${mode}_${polarity}_$channel
        }
    }
    return $names
}

# a state as the tables name it
proc lamhold::levels::place {state} {
    lassign [split $state _] mode polarity channel
    if {$mode eq "swing"} {
        if {$polarity eq "edge"} {
            return "clocked run, hold edge at 50 ns"
        }
        return "clocked run, [string toupper $polarity]"
    }
    set mode [dict get {acq acquisition hold hold} $mode]
    set input [dict get {pos +FS neg -FS} $polarity]
    return "$mode, [string toupper $channel] at $input"
}

# pair {state value ...} with the least or greatest value, the first on a tie
proc lamhold::levels::smallest {pairs} {
    set best {}
    foreach pair $pairs {
        if {$best eq {} || [lindex $pair 1] < [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

proc lamhold::levels::greatest {pairs} {
    set best {}
    foreach pair $pairs {
        if {$best eq {} || [lindex $pair 1] > [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

proc lamhold::levels::row {check text figure limit margin unit state {note {}}} {
    set at [expr {$state eq {} ? {} : [place $state]}]
    return [dict create check $check condition [string index $check 0] text $text \
        figure $figure limit $limit margin $margin unit $unit at $at note $note]
}

# vds - vdsat of a device, least over the states of one or more modes
proc lamhold::levels::headroom {figures corner device modes} {
    set pairs {}
    foreach mode $modes {
        foreach state [states $mode] {
            set vds [value $figures $corner ${state}_${device}_vds]
            set vdsat [value $figures $corner ${state}_${device}_vdsat]
            lappend pairs [list $state [expr {$vds - $vdsat}] $vds]
        }
    }
    return [smallest $pairs]
}

proc lamhold::levels::saturation {check text figures corner device modes} {
    lassign [headroom $figures $corner $device $modes] state margin vds
    return [row $check $text $vds [expr {$vds - $margin}] $margin V $state]
}

# Output step in hold per volt of V_M in acquisition, from the two channels at
# each input polarity; the larger of the two is taken.
proc lamhold::levels::hold_gain {figures corner} {
    set gains {}
    foreach {polarity top bottom} {pos xp xn neg xn xp} {
        set step [expr {[value $figures $corner acq_${polarity}_${top}_m]
            - [value $figures $corner acq_${polarity}_${bottom}_m]}]
        set held [expr {[value $figures $corner hold_${polarity}_${bottom}_out]
            - [value $figures $corner hold_${polarity}_${top}_out]}]
        if {$step <= 0} {
            error "$corner: figures acq_${polarity}_${top}_m and acq_${polarity}_${bottom}_m\
                give no input step"
        }
        lappend gains [list $polarity [expr {$held / $step}]]
    }
    set gain [lindex [greatest $gains] 1]
    if {$gain <= 0} {
        error "$corner: the hold gain from the run is not positive ($gain)"
    }
    return $gain
}

# B_in in saturation over the input range, and its sink's headroom at the lowest V_M
proc lamhold::levels::condition1 {figures corner} {
    return [list \
        [saturation 1a "B_in in saturation, vds above vdsat" $figures $corner bin acq] \
        [saturation 1b "B_in sink in saturation, vds above vdsat" $figures $corner sink acq]]
}

# B_in cut off in hold with the input at its top, and what it still conducts
proc lamhold::levels::condition2 {figures corner fullscale} {
    variable limits
    set gain [hold_gain $figures $corner]
    set allowed [expr {$fullscale * pow(10, [dict get $limits leakage_db] / 20.0)}]

    set cutoff {}
    set leakage {}
    foreach state [states hold] {
        set acquired [string map {hold_ acq_} $state]
        set swing [expr {[value $figures $corner hold_[lindex [split $state _] 1]_vb1]
            - [value $figures $corner ${acquired}_m]}]
        set needed [expr {[value $figures $corner ${acquired}_bin_vgs]
            - [value $figures $corner ${state}_bin_vth]}]
        lappend cutoff [list $state [expr {$swing - $needed}] $swing $needed]

        set current [value $figures $corner ${state}_bin_id]
        set conductance [value $figures $corner ${state}_s1_gds]
        if {$conductance <= 0} {
            error "$corner: figure ${state}_s1_gds is not positive ($conductance)"
        }
        set ceiling [expr {$allowed * $conductance / $gain}]
        lappend leakage [list $state [expr {$ceiling - $current}] $current $ceiling]
    }

    lassign [smallest $cutoff] state margin swing needed
    set rows [list [row 2a "V_B1 - V_M,max above the V_GS drop B_in needs to reach its hold threshold" \
        $swing $needed $margin V $state]]
    lassign [smallest $leakage] state margin current ceiling
    set output [expr {$gain * $current / [value $figures $corner ${state}_s1_gds]}]
    lappend rows [row 2b "B_in current into M in hold" $current $ceiling $margin A $state \
        "[quantity $output V] at the output"]
    return $rows
}

# N inside the range where B_out and S2 behave
proc lamhold::levels::condition3 {figures corner} {
    set rows [list \
        [saturation 3a "B_out in saturation, vds above vdsat" $figures $corner bout hold] \
        [saturation 3b "B_out sink in saturation, vds above vdsat" $figures $corner osink {hold acq}]]

    set pairs {}
    foreach state [states hold] {
        set vgs [value $figures $corner ${state}_s2_vgs]
        set vth [value $figures $corner ${state}_s2_vth]
        lappend pairs [list $state [expr {$vth - $vgs}] $vgs $vth]
    }
    lassign [smallest $pairs] state margin vgs vth
    lappend rows [row 3c "S2 off in hold, vgs below vth" $vgs $vth $margin V $state]

    # the one junction at N is S2's drain to the substrate
    set pairs {}
    foreach state [concat [states hold] [states acq]] {
        lappend pairs [list $state [value $figures $corner ${state}_n]]
    }
    lassign [smallest $pairs] state lowest
    lappend rows [row 3d "S2 drain junction at N reverse biased" $lowest 0 $lowest V $state]

    # the pfet half of S2 has its drain in an n-well on VDD, which also
    # keeps it off in hold as long as N stays below VDD
    set pairs {}
    foreach state [concat [states hold] [states acq]] {
        set supply [value $figures $corner hold_[lindex [split $state _] 1]_vdd]
        set level [value $figures $corner ${state}_n]
        lappend pairs [list $state [expr {$supply - $level}] $level $supply]
    }
    lassign [smallest $pairs] state margin level supply
    lappend rows [row 3e "S2 pfet drain junction at N reverse biased, N below VDD" $level $supply $margin V $state]
    return $rows
}

# overdrive from the magnitudes of vgs and vth, since the kit's pfet
# reports them with either sign
proc lamhold::levels::overdrive {figures corner state device} {
    set vgs [expr {abs([value $figures $corner ${state}_${device}_vgs])}]
    set vth [expr {abs([value $figures $corner ${state}_${device}_vth])}]
    expr {$vgs - $vth}
}

# S1 and S2 overdrive at their source levels, S1 in hold and S2 in acquisition
proc lamhold::levels::condition4 {figures corner} {
    variable limits
    set minimum [dict get $limits overdrive]
    set rows {}
    set pairs {}
    foreach state [states hold] {
        lappend pairs [list $state [overdrive $figures $corner $state s1]]
    }
    lassign [smallest $pairs] state drive
    set conductance [value $figures $corner ${state}_s1_gds]
    set note [expr {$conductance > 0 ? "on-resistance [quantity [expr {1.0 / $conductance}] Ohm]" : {}}]
    lappend rows [row 4a "S1 overdrive in hold" $drive $minimum [expr {$drive - $minimum}] V $state $note]

    # S2 is a transmission gate, on while either half is on
    set pairs {}
    foreach state [states acq] {
        set nfet [overdrive $figures $corner $state s2]
        set pfet [overdrive $figures $corner $state s2p]
        lappend pairs [list $state [expr {max($nfet, $pfet)}] $nfet $pfet]
    }
    lassign [smallest $pairs] state drive nfet pfet
    set conductance [expr {[value $figures $corner ${state}_s2_gds] + [value $figures $corner ${state}_s2p_gds]}]
    set note [format "nfet %s, pfet %s" [quantity $nfet V] [quantity $pfet V]]
    if {$conductance > 0} {
        append note ", on-resistance [quantity [expr {1.0 / $conductance}] Ohm]"
    }
    lappend rows [row 4b "S2 overdrive in acquisition, the better half" $drive $minimum [expr {$drive - $minimum}] V $state $note]
    return $rows
}

# Gate areas of B_in and its sink, {bin um2 sink um2}, from the sizes.
proc lamhold::levels::areas {sizes} {
    set areas {}
    foreach name {bin sink} {
        set size [dict get $sizes channel $name]
        dict set areas $name [expr {[dict get $size w] * [dict get $size nf] * [dict get $size l]}]
    }
    return $areas
}

# The pair's sigma(dV_GS) at pair_area, and the least B_in area, for the
# devices of a channel. The pfet channel's B_in must match as well as an
# nfet pair of bin_area, so its area scales with the square of the sigmas.
proc lamhold::levels::matching {polarity} {
    variable limits
    set nfet [dict get $limits pair_sigma]
    switch -- $polarity {
        nfet {set pair $nfet}
        pfet {set pair [dict get $limits pair_sigma_pfet]}
        default {error "polarity: expected nfet or pfet, got '$polarity'"}
    }
    return [list $pair [expr {[dict get $limits bin_area] * ($pair / $nfet) ** 2}]]
}

# Pedestal mismatch budget, with areas {bin um2 sink um2} from the sizes
proc lamhold::levels::condition5 {figures corner areas {polarity nfet}} {
    variable limits
    foreach name {bin sink} {
        if {![dict exists $areas $name]
                || ![string is double -strict [dict get $areas $name]]
                || [dict get $areas $name] <= 0} {
            error "$corner: area of $name is missing or not positive"
        }
    }
    lassign [matching $polarity] pair least
    set reference [expr {double([dict get $limits pair_area])}]
    set binarea [expr {double([dict get $areas bin])}]
    set rows [list [row 5a "B_in gate area W*L" $binarea $least [expr {$binarea - $least}] um2 {}]]

    # only the threshold is mismatched in the kit, so dI/I = (gm/Id) dVGS
    set sinkpair [expr {$pair * sqrt($reference / [dict get $areas sink])}]
    set sinks {}
    set followers {}
    foreach state [states acq] {
        set current [value $figures $corner ${state}_sink_id]
        set follower [value $figures $corner ${state}_bin_id]
        if {$current <= 0 || $follower <= 0} {
            error "$corner: figures ${state}_sink_id and ${state}_bin_id must be positive"
        }
        lappend sinks [list $state [expr {[value $figures $corner ${state}_sink_gm] / $current * $sinkpair}]]
        lappend followers [list $state [expr {[value $figures $corner ${state}_bin_gm] / $follower}]]
    }
    lassign [greatest $sinks] state sigma
    set limit [dict get $limits mirror_sigma]
    lappend rows [row 5b "sink mirror pair sigma(dI/I)" $sigma $limit [expr {$limit - $sigma}] ratio $state]

    # a sink mismatch moves V_M by (dI/I)/(gm/Id) of B_in, the least gm/Id being the worst
    set gain [hold_gain $figures $corner]
    set efficiency [lindex [smallest $followers] 1]
    set binpair [expr {$pair * sqrt($reference / $binarea)}]
    set fromsink [expr {$sigma / $efficiency}]
    set pedestal [expr {3 * $gain * hypot($binpair, $fromsink)}]
    set limit [dict get $limits pedestal]
    lappend rows [row 5c "predicted 3 sigma pedestal" $pedestal $limit [expr {$limit - $pedestal}] V {} \
        [format "hold gain %.3f, B_in pair %s, sinks %s at the input" $gain \
            [quantity $binpair V] [quantity $fromsink V]]]
    return $rows
}

# Transient extremes of N, M and OUT over the clocked run, and the order in
# which S2 and S1 change at the hold edge
proc lamhold::levels::condition6 {figures corner} {
    variable limits
    set junction [dict get $limits junction]
    set supply [value $figures $corner swing_vdd]
    set rows {}

    # p+ drains in n-wells on VDD above, n+ drains on the substrate below
    foreach {high low node upper lower} {
        6a 6b n {S2 pfet drain junction at N in its n-well} {S2 nfet drain junction at N}
        6c 6d m {S1 drain junction at M in its n-well} {B_in source and sink switch junctions at M}
    } {
        set tops {}
        set bottoms {}
        foreach channel {xp xn} {
            set top [value $figures $corner swing_${channel}_${node}_max]
            set bottom [value $figures $corner swing_${channel}_${node}_min]
            lappend tops [list swing_$channel [expr {$supply + $junction - $top}] $top]
            lappend bottoms [list swing_$channel [expr {$bottom + $junction}] $bottom]
        }
        lassign [smallest $tops] state margin top
        lappend rows [row $high "$upper, highest level" $top [expr {$supply + $junction}] $margin V $state]
        lassign [smallest $bottoms] state margin bottom
        lappend rows [row $low "$lower, lowest level" $bottom [expr {-$junction}] $margin V $state]
    }

    # B_out and its sink stay in saturation
    set sinks {}
    set followers {}
    foreach channel {xp xn} {
        set lowest [value $figures $corner swing_${channel}_out_min]
        set vdsat [value $figures $corner swing_${channel}_osink_vdsat]
        lappend sinks [list swing_$channel [expr {$lowest - $vdsat}] $lowest $vdsat]
        set highest [value $figures $corner swing_${channel}_out_max]
        set vdsat [value $figures $corner swing_${channel}_bout_vdsat]
        lappend followers [list swing_$channel [expr {$supply - $vdsat - $highest}] $highest [expr {$supply - $vdsat}]]
    }
    lassign [smallest $sinks] state margin lowest vdsat
    lappend rows [row 6e "lowest OUT above the vdsat of the B_out sink" $lowest $vdsat $margin V $state]
    lassign [smallest $followers] state margin highest ceiling
    lappend rows [row 6f "highest OUT below VDD minus the vdsat of B_out" $highest $ceiling $margin V $state]

    # the nfet half of S2 samples, and S1 closes only once S2 is open
    set pfet [expr {1e-12 * [value $figures $corner swing_s2p_open_ps]}]
    set nfet [expr {1e-12 * [value $figures $corner swing_s2n_open_ps]}]
    set close [expr {1e-12 * [value $figures $corner swing_s1_close_ps]}]
    set note [format "after the CLK edge: S2 pfet %s, S2 nfet %s, S1 %s" \
        [quantity $pfet s] [quantity $nfet s] [quantity $close s]]
    lappend rows [row 6g "S2 nfet half opens after the pfet half" $nfet $pfet [expr {$nfet - $pfet}] s swing_edge $note]
    set open [expr {max($nfet, $pfet)}]
    lappend rows [row 6h "S1 closes after S2 is open" $close $open [expr {$close - $open}] s swing_edge]
    return $rows
}

# node levels for the level table
proc lamhold::levels::levels {figures corner} {
    set values {}
    foreach {name mode figure} {
        m acq m  sd acq sd  n hold n  outacq acq out  out hold out
    } {
        set list {}
        foreach state [states $mode] {
            lappend list [value $figures $corner ${state}_$figure]
        }
        dict set values $name [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
    }
    dict set values vb1 [value $figures $corner hold_pos_vb1]
    dict set values vb2 [value $figures $corner acq_pos_vb2]
    return $values
}

# Rows of every condition judged at a corner. A condition that cannot be read
# gives one failed row and never a margin, and so does one whose bench did not
# run (unread, as condition -> message).
proc lamhold::levels::evaluate {corner figures fullscale areas {unread {}} {polarity nfet}} {
    variable judged
    variable unjudged
    set rows {}
    dict for {condition corners} $judged {
        if {$corner ni $corners || [dict exists [dict get $unjudged $polarity] $condition]} continue
        if {[dict exists $unread $condition]} {
            lappend rows [dict create check $condition condition $condition \
                text "condition $condition" failed [dict get $unread $condition] unread 1]
            continue
        }
        set arguments [list $figures $corner]
        switch -- $condition {
            2 {lappend arguments $fullscale}
            5 {lappend arguments $areas $polarity}
        }
        if {[catch {condition$condition {*}$arguments} result]} {
            lappend rows [dict create check $condition condition $condition \
                text "condition $condition" failed $result]
        } else {
            lappend rows {*}$result
        }
    }
    return $rows
}

proc lamhold::levels::met {row} {
    return [expr {![dict exists $row failed] && [dict get $row margin] >= 0}]
}

# least margin of each check over corners, as check -> {corner row}
proc lamhold::levels::least {rows} {
    set least {}
    foreach {corner row} $rows {
        if {[dict exists $row failed]} continue
        set check [dict get $row check]
        if {![dict exists $least $check]
                || [dict get $row margin] < [dict get [lindex [dict get $least $check] 1] margin]} {
            dict set least $check [list $corner $row]
        }
    }
    return $least
}

# number with an SI prefix, or a ratio in percent
proc lamhold::levels::quantity {number unit} {
    switch -- $unit {
        ratio {return [format "%.3g %%" [expr {100.0 * $number}]]}
        um2   {return [format "%.4g um2" $number]}
    }
    if {$number == 0} {
        return "0 $unit"
    }
    set magnitude [expr {abs($number)}]
    foreach {scale prefix} {1e3 k 1 {} 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f 1e-18 a} {
        if {$magnitude >= $scale * 0.9995} break
    }
    return [format "%.3g %s%s" [expr {$number / $scale}] $prefix $unit]
}

proc lamhold::levels::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        error "git rev-parse failed in $root: $head"
    }
    if {[catch {exec git -C $root status --porcelain} changes]} {
        error "git status failed in $root: $changes"
    }
    if {$changes ne {}} {
        return "uncommitted (on $head)"
    }
    return $head
}

# bench with the common mode, full scale and bias of the sizes
proc lamhold::levels::deck {netlist corner levels {file {}}} {
    variable root
    variable bench
    if {$file eq {}} {
        set file $bench
    }
    set text [lamhold::spice::deck [file join $root $file] $netlist $corner]
    set values [list vcm [dict get $levels vcm_v] \
        amp [expr {[dict get $levels fs_diff_vpp] / 4.0}] \
        ibias [dict get $levels ibias_ua]u]
    return [lamhold::spice::substitute $text $file $values]
}

# the level bench of a polarity, as its file name
proc lamhold::levels::benchfile {polarity} {
    variable bench
    variable pfetbench
    switch -- $polarity {
        nfet {return $bench}
        pfet {return $pfetbench}
    }
    error "polarity: expected nfet or pfet, got '$polarity'"
}

# Figures of the pfet channel as the nfet channel would show them: every
# node at VDD - v, pos and neg swapped so that XP's M is highest at pos, and
# the two halves of S2 swapped so that s2 is the half whose drain junction
# is on the rail N moves away from. ngspice gives every figure of the kit's
# BSIM4 devices times the device type, so a pfet's vds, vgs, vth, vdsat and
# id already carry the signs of an nfet, and an nfet's those of a pfet.
# Device figures therefore keep their values.
proc lamhold::levels::mirror {figures} {
    variable printed
    dict for {mode list} $printed {
        foreach polarity {pos neg} {
            set names [lmap level [dict get $list levels] {string cat ${mode}_${polarity}_$level}]
            foreach channel {xp xn} {
                foreach node [dict get $list nodes] {
                    lappend names ${mode}_${polarity}_${channel}_$node
                }
                foreach device [dict get $list devices] {
                    foreach figure [dict get $list figures] {
                        lappend names ${mode}_${polarity}_${channel}_${device}_$figure
                    }
                }
            }
            foreach name $names {
                if {![dict exists $figures $name]} {
                    error "figure $name is missing from the pfet run"
                }
            }
        }
    }

    set mirrored {}
    dict for {name text} $figures {
        if {![regexp {^(acq|hold)_(pos|neg)_(.+)$} $name -> mode polarity rest]} {
            error "figure $name is not a figure of the pfet level bench"
        }
        if {![string is double -strict $text] || [catch {expr {double($text)}} value]
                || $value != $value || abs($value) == Inf} {
            error "figure $name is not a number: '$text'"
        }
        set supply [dict get $figures hold_${polarity}_vdd]
        set place ${mode}_[dict get {pos neg neg pos} $polarity]
        if {[regexp {^(vb1|vb2|x[pn]_(m|sd|n|out))$} $rest]} {
            dict set mirrored ${place}_$rest [expr {$supply - $value}]
        } elseif {[regexp {^(x[pn])_(s2p|s2)_(.+)$} $rest -> channel device figure]} {
            set device [dict get {s2 s2p s2p s2} $device]
            dict set mirrored ${place}_${channel}_${device}_$figure $text
        } else {
            dict set mirrored ${place}_$rest $text
        }
    }
    return $mirrored
}

proc lamhold::levels::run {corner netlist levels {file {}} {folder {}} {polarity nfet}} {
    variable root
    set bench [benchfile $polarity]
    if {$file eq {}} {
        set file $bench
    }
    if {$polarity eq "nfet"} {
        set folder [file join $root build levels $corner$folder]
        return [lamhold::spice::run [deck $netlist $corner $levels $file] $folder]
    }
    set folder [file join $root build levels ${corner}_$polarity$folder]
    return [mirror [lamhold::spice::run [deck $netlist $corner $levels $file] $folder]]
}

proc lamhold::levels::table {rows run {unjudged {}}} {
    set lines [list [format "%-12s %-4s %-12s %-12s %-12s %-8s %s" \
        corner check figure limit margin status "worst at"]]
    foreach {corner row} $rows {
        if {[dict exists $row failed]} {
            lappend lines [format "%-12s %-4s %s" $corner [dict get $row check] \
                "FAILED: [dict get $row failed]"]
            continue
        }
        set unit [dict get $row unit]
        lappend lines [format "%-12s %-4s %-12s %-12s %-12s %-8s %s" $corner [dict get $row check] \
            [quantity [dict get $row figure] $unit] [quantity [dict get $row limit] $unit] \
            [quantity [dict get $row margin] $unit] [expr {[met $row] ? "met" : "NOT MET"}] \
            [dict get $row at]]
    }
    dict for {condition reason} $unjudged {
        lappend lines [format "%-12s %-4s %s" all $condition "NOT JUDGED: $reason"]
    }
    lappend lines "" "least margins"
    dict for {check entry} [lsort -stride 2 -index 0 [least $rows]] {
        lassign $entry corner row
        lappend lines [format "%-4s %-12s %-12s %s" $check \
            [quantity [dict get $row margin] [dict get $row unit]] $corner [dict get $row at]]
    }
    lappend lines "" "run: $run"
    return [join $lines \n]
}

# range of levels, one level when both ends agree
proc lamhold::levels::span {low high} {
    set low [format %.3f $low]
    set high [format %.3f $high]
    return [expr {$low eq $high ? "$low V" : "$low to $high V"}]
}

# why a corner of a table of runs was not read, or nothing when it was
proc lamhold::levels::unread {table corner} {
    if {[dict exists $table $corner failed]} {
        return [dict get $table $corner failed]
    }
    if {![dict exists $table $corner]} {
        return "not run"
    }
    return {}
}

# report in Markdown
proc lamhold::levels::document {rows levels sizes sizesfile commit {swings {}} {polarity nfet}} {
    variable swing
    variable judged
    variable runs
    variable limits
    variable unjudged
    set skipped [dict get $unjudged $polarity]
    set bench [benchfile $polarity]
    set name [file tail $bench]
    set clocked [file tail $swing]
    if {$polarity eq "pfet"} {
        set lines [list "Generated by `bin/lamhold levels` from $sizesfile and $bench, do not edit." ""]
        lappend lines "# Levels of the pfet channel of sha against conditions 1 to 5" ""
        lappend lines "This note gives the levels of the pfet channel of `sha` and checks them against\
            conditions 1 to 5 of the architecture. We run `$bench` on the schematic netlist written\
            from `$sizesfile`. Acquisition is the operating point with CLK high and hold is read 10 ns\
            after one falling CLK edge. Both are run with the input at +FS and at -FS." ""
        lappend lines "The checks are those of the nfet channel, run on the pfet channel's figures\
            mirrored about VDD/2. Every node voltage v becomes VDD - v, +FS and -FS swap, and the\
            two halves of S2 swap, so that the pfet channel looks like an nfet channel to the checks.\
            The device figures need no change, because ngspice gives every figure of the kit's\
            devices times the device type. The levels, places and the figures of checks 3d and 3e\
            below are turned back into the pfet channel's own terms, and the margins are the same in\
            both. Condition 6 is not judged, because [dict get $skipped 6]." ""
    } else {
        set lines [list "Generated by `bin/lamhold levels` from $sizesfile, $bench and $swing, do not edit." ""]
        lappend lines "# Levels of sha against conditions 1 to 6" ""
        lappend lines "This note gives the levels of the nfet channel of `sha` and checks them against\
            conditions 1 to 5 of the architecture, and against condition 6, our own check of the\
            transient levels. We run `$bench` and `$swing` on the schematic netlist written\
            from `$sizesfile`. In `$name`, acquisition is the operating point with CLK high and hold is\
            read 10 ns after one falling CLK edge, which is the end of a hold phase at 50 MS/s. Both are\
            run with the input at +FS and at -FS, so each channel is seen with its input at the top and\
            at the bottom of the range. `$clocked` clocks the block at 50 MS/s for 100 ns with the input\
            swapped between +FS and -FS at every acquisition edge, and takes the extremes of N, M and OUT\
            after the first hold edge. Every figure names its run (bench, corner and commit)." ""
    }

    lappend lines "## Sizes" "" "The channel as sized in `$sizesfile`. W is the total over the fingers." ""
    lappend lines "| Device | Type | W (um) | L (um) | Fingers |" "|---|---|---|---|---|"
    set instances {}
    foreach {instance key pins} [dict get $lamhold::topology::cells sha_channel devices] {
        dict set instances $key $instance
    }
    dict for {device size} [dict get $sizes channel] {
        set label [expr {[dict exists $instances $device] ? [dict get $instances $device] : $device}]
        set type [dict get $size type]
        if {$type in {nfet pfet}} {
            set width [format %g [expr {[dict get $size w] * [dict get $size nf]}]]
            lappend lines "| $label | $type | $width | [dict get $size l] | [dict get $size nf] |"
        } else {
            lappend lines "| $label | $type | [dict get $size w] | [dict get $size l] | |"
        }
    }
    set given [dict get $sizes levels]
    lappend lines "" "The input common mode is [dict get $given vcm_v] V, the full scale is\
        [dict get $given fs_diff_vpp] Vpp differential and the reference current is\
        [dict get $given ibias_ua] uA." ""

    lappend lines "## Levels" ""
    lappend lines "| Corner | V_B1 in hold | V_B2 | V_M in acquisition | Sink drain | N in hold | OUT in acquisition | OUT in hold | Run |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach corner $runs {
        set run "$name, $corner, $commit"
        set reason [unread $levels $corner]
        if {$reason ne {}} {
            lappend lines "| $corner | not read: $reason |[string repeat { |} 6] $run |"
            continue
        }
        set values [dict get $levels $corner]
        set cells {}
        foreach key {vb1 vb2} {
            lappend cells [format "%.3f V" [dict get $values $key]]
        }
        foreach key {m sd n outacq out} {
            lappend cells [span {*}[dict get $values $key]]
        }
        lappend lines "| $corner | [join $cells { | }] | $run |"
    }
    lappend lines ""

    if {![dict exists $skipped 6]} {
        lappend lines "## Transient levels" ""
        lappend lines "Extremes over both channels of the clocked run, and the time from the falling CLK edge\
            at 50 ns to where each switch's gate passes the threshold that turns it off (S2) or on (S1),\
            read from the operating point at the switch's source level." ""
        lappend lines "| Corner | N | M | OUT | S2 pfet opens | S2 nfet opens | S1 closes | Run |"
        lappend lines "|---|---|---|---|---|---|---|---|"
        foreach corner $runs {
            set run "$clocked, $corner, $commit"
            set reason [unread $swings $corner]
            if {$reason ne {}} {
                lappend lines "| $corner | not read: $reason |[string repeat { |} 5] $run |"
                continue
            }
            set values [dict get $swings $corner]
            set cells {}
            if {[catch {
                foreach node {n m out} {
                    set low {}
                    set high {}
                    foreach channel {xp xn} {
                        lappend low [value $values $corner swing_${channel}_${node}_min]
                        lappend high [value $values $corner swing_${channel}_${node}_max]
                    }
                    lappend cells [span [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
                }
                foreach key {s2p_open s2n_open s1_close} {
                    lappend cells [format "%.0f ps" [value $values $corner swing_${key}_ps]]
                }
            } message]} {
                lappend lines "| $corner | not read: $message |[string repeat { |} 5] $run |"
                continue
            }
            lappend lines "| $corner | [join $cells { | }] | $run |"
        }
        lappend lines ""
    }

    lappend lines "## Checks" ""
    lappend lines "Each check gives a margin that is positive when it is met. Saturation is read as vds\
        above the model's vdsat. Where a check runs over both channels and both input polarities,\
        the least margin is kept and its place is named." ""
    lappend lines "| Check | Figure | Limit | Corners |" "|---|---|---|---|"
    set text {
        1a {vds of B_in in acquisition} {vdsat}
        1b {vds of the B_in sink in acquisition, least at the lowest V_M} {vdsat}
        2a {V_B1 in hold minus V_M in acquisition} {V_GS of B_in in acquisition minus its threshold in hold}
        2b {current of B_in in hold, greatest at the top input} {the current that puts LEAKAGE_DB of the full-scale peak at the output through the on-resistance of S1 and the hold gain}
        3a {vds of B_out in hold} {vdsat}
        3b {vds of the B_out sink in hold and in acquisition} {vdsat}
        3c {vgs of the nfet half of S2 in hold} {vth}
        3d {lowest N, the reverse bias of the S2 nfet drain junction} {0 V}
        3e {highest N, below VDD for the S2 pfet drain junction in its n-well, which also keeps the pfet half off} {VDD}
        4a {V_GS - V_th of S1 in hold, source on V_B1} {OVERDRIVE}
        4b {V_GS - V_th of the better half of S2 in acquisition, source on V_B2} {OVERDRIVE}
        5a {W*L of B_in} {BIN_AREA}
        5b {sigma(dI/I) between the sinks of the two channels, (gm/Id) times the pair's sigma(dV_GS)} {MIRROR_SIGMA}
        5c {3 sigma of the pedestal, the hold gain times the B_in pair and the sinks' share in quadrature} {PEDESTAL}
        6a {highest N over the clocked run} {VDD + JUNCTION}
        6b {lowest N over the clocked run} {-JUNCTION}
        6c {highest M over the clocked run} {VDD + JUNCTION}
        6d {lowest M over the clocked run} {-JUNCTION}
        6e {lowest OUT over the clocked run} {vdsat of the B_out sink in acquisition}
        6f {highest OUT over the clocked run} {VDD minus the vdsat of B_out at the end of a hold}
        6g {time at which the nfet half of S2 opens} {time at which the pfet half opens}
        6h {time at which S1 closes} {time at which the later half of S2 opens}
    }
    if {$polarity eq "pfet"} {
        set text {
            1a {vds of B_in in acquisition} {vdsat}
            1b {vds of the B_in source in acquisition, least at the highest V_M} {vdsat}
            2a {V_M in acquisition minus V_B1 in hold} {V_GS of B_in in acquisition minus its threshold in hold, both as magnitudes}
            2b {current of B_in in hold, greatest at the bottom input} {the current that puts LEAKAGE_DB of the full-scale peak at the output through the on-resistance of S1 and the hold gain}
            3a {vds of B_out in hold} {vdsat}
            3b {vds of the B_out source in hold and in acquisition} {vdsat}
            3c {vgs of the pfet half of S2 in hold} {vth}
            3d {highest N, below VDD for the S2 pfet drain junction in its n-well} {VDD}
            3e {lowest N, the reverse bias of the S2 nfet drain junction, which also keeps the nfet half off} {0 V}
            4a {V_GS - V_th of S1 in hold, source on V_B1} {OVERDRIVE}
            4b {V_GS - V_th of the better half of S2 in acquisition, source on V_B2} {OVERDRIVE}
            5a {W*L of B_in} {BIN_AREA}
            5b {sigma(dI/I) between the sources of the two channels, (gm/Id) times the pair's sigma(dV_GS)} {MIRROR_SIGMA}
            5c {3 sigma of the pedestal, the hold gain times the B_in pair and the sources' share in quadrature} {PEDESTAL}
        }
    }
    lassign [matching $polarity] pair least
    set map [list LEAKAGE_DB "[dict get $limits leakage_db] dB" \
        OVERDRIVE [quantity [dict get $limits overdrive] V] \
        BIN_AREA "[format %.4g $least] um2" \
        MIRROR_SIGMA [quantity [dict get $limits mirror_sigma] ratio] \
        PEDESTAL [quantity [dict get $limits pedestal] V] \
        JUNCTION [quantity [dict get $limits junction] V]]
    foreach {check figure limit} $text {
        set corners [join [dict get $judged [string index $check 0]] {, }]
        if {[dict exists $skipped [string index $check 0]]} continue
        lappend lines "| $check | $figure | [string map $map $limit] | $corners |"
    }
    if {$polarity eq "pfet"} {
        lappend lines "" "The pair's sigma(dV_GS) is [quantity $pair V] at [dict get $limits pair_area] um2\
            (a pfet pair at W/L = 40/0.5 um, forty kit mismatch samples of `benches/pair_mismatch.sp`)\
            and scales as 1/sqrt(WL). Check 5a asks for the B_in area at which the pair matches as\
            well as an nfet pair of [dict get $limits bin_area] um2 (sigma\
            [quantity [dict get $limits pair_sigma] V] at [dict get $limits pair_area] um2). The sources\
            are compared with each other and not with their reference, whose error is common to both\
            channels." ""
    } else {
        lappend lines "" "The pair's sigma(dV_GS) is [quantity [dict get $limits pair_sigma] V] at\
            [dict get $limits pair_area] um2 (an nfet pair at W/L = 40/0.5 um, forty kit mismatch\
            samples) and scales as 1/sqrt(WL). The kit mismatches the threshold only, so a current\
            error is gm/Id times it. The two sinks are compared with each other and not with the\
            reference, because the reference is shared and its error is common to both channels." ""
    }
    lappend lines "We hold the leakage of check 2b 20 dB under the feedthrough row, because the\
        capacitive path through B_in draws on the same row. The overdrive limit keeps both\
        switches in strong inversion, where the on-resistance follows the overdrive and not the\
        tail of the threshold. The on-resistance is given beside it." ""
    if {![dict exists $skipped 6]} {
        lappend lines "Condition 6 allows [quantity [dict get $limits junction] V] of forward bias on the drain\
            junctions at N and M. At that bias the drain of S2's pfet half (2.9 um2, 21.16 um) conducts\
            2.7 nA at ff, 125 C and 3.0 V in the kit's diode model, which would take 51 uV from the 0.53 pF at N over\
            a whole 10 ns hold. The B_out rows keep both devices of the output follower in saturation\
            through the edges, where the static rows 3a and 3b see only settled levels. Check 6g makes\
            the nfet half of S2 the one that samples, and 6h keeps S1 from pulling M before N is\
            floating." ""
    }

    lappend lines "## Summary" ""
    lappend lines "| Condition | [join $runs { | }] |"
    lappend lines "|---|[string repeat ---| [llength $runs]]"
    dict for {condition corners} $judged {
        set cells {}
        foreach corner $runs {
            if {$corner ni $corners || [dict exists $skipped $condition]} {
                lappend cells "not judged"
                continue
            }
            set failed {}
            set missed {}
            foreach {place row} $rows {
                if {$place ne $corner || [dict get $row condition] ne $condition} continue
                if {[dict exists $row failed]} {
                    lappend failed [dict get $row check]
                } elseif {![met $row]} {
                    lappend missed [dict get $row check]
                }
            }
            if {$failed ne {}} {
                lappend cells "not read"
            } elseif {$missed ne {}} {
                lappend cells "not met ([join $missed {, }])"
            } else {
                lappend cells met
            }
        }
        lappend lines "| $condition | [join $cells { | }] |"
    }
    lappend lines "" "The least margin of each check over the corners it is judged at:" ""
    lappend lines "| Check | Least margin | Corner | Worst at | Run |" "|---|---|---|---|---|"
    dict for {check entry} [lsort -stride 2 -index 0 [least $rows]] {
        lassign $entry corner row
        set source [expr {$polarity eq "nfet" ? [source [dict get $row condition]] : $name}]
        lappend lines "| $check [dict get $row text] | [quantity [dict get $row margin] [dict get $row unit]]\
            | $corner | [dict get $row at] | $source, $corner, $commit |"
    }
    lappend lines ""

    lappend lines "## Results" ""
    lappend lines "| Corner | Check | Figure | Limit | Margin | Met | Worst at | Note | Run |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set missed {}
    foreach {corner row} $rows {
        set source [expr {$polarity eq "nfet" ? [source [dict get $row condition]] : $name}]
        set run "$source, $corner, $commit"
        if {[dict exists $row failed]} {
            lappend lines "| $corner | [dict get $row check] | not read | | | no | | [dict get $row failed] | $run |"
            lappend missed "Condition [dict get $row check] at $corner could not be read: [dict get $row failed]"
            continue
        }
        set unit [dict get $row unit]
        set figure [quantity [dict get $row figure] $unit]
        set limit [quantity [dict get $row limit] $unit]
        set margin [quantity [dict get $row margin] $unit]
        set state [expr {[met $row] ? "yes" : "no"}]
        lappend lines "| $corner | [dict get $row check] [dict get $row text] | $figure | $limit\
            | $margin | $state | [dict get $row at] | [dict get $row note] | $run |"
        if {![met $row]} {
            lappend missed "Check [dict get $row check] ([dict get $row text]) at $corner is $figure\
                against $limit, a margin of $margin, at [dict get $row at] (run $run)."
        }
    }
    dict for {condition reason} $skipped {
        lappend missed "Condition $condition is not judged at any corner, because $reason."
    }
    lappend lines "" "## Not met" ""
    if {$missed eq {}} {
        lappend lines "Every check is met at every corner it is judged at."
    } else {
        foreach item $missed {
            lappend lines "- $item"
        }
    }
    return [join $lines \n]\n
}

# Rows of the mirrored pfet channel in its own terms: the places with +FS
# and -FS swapped back, and the node levels of checks 3d and 3e as the
# channel has them, for a supply of vdd volts. Margins are unchanged.
proc lamhold::levels::unmirror {rows vdd} {
    set texts {
        2a "V_M,min - V_B1 above the V_GS drop B_in needs to reach its hold threshold"
        2b "B_in current into M in hold"
        1b "B_in source in saturation, vds above vdsat"
        3b "B_out source in saturation, vds above vdsat"
        3c "S2 pfet half off in hold, vgs below vth"
        3d "S2 pfet drain junction at N reverse biased, N below VDD"
        3e "S2 nfet drain junction at N reverse biased, N above VSS"
        5b "source mirror pair sigma(dI/I)"
    }
    set found {}
    foreach row $rows {
        if {[dict exists $row at]} {
            dict set row at [string map {+FS -FS -FS +FS} [dict get $row at]]
        }
        set check [dict get $row check]
        if {[dict exists $texts $check]} {
            dict set row text [dict get $texts $check]
        }
        if {$check in {3d 3e} && ![dict exists $row failed]} {
            dict set row figure [expr {$vdd - [dict get $row figure]}]
            dict set row limit [expr {$vdd - [dict get $row limit]}]
        }
        lappend found $row
    }
    return $found
}

# The level table of mirrored figures in the pfet channel's own terms.
proc lamhold::levels::unmirror_levels {values vdd} {
    set found {}
    dict for {key value} $values {
        if {[llength $value] == 2} {
            lassign $value low high
            dict set found $key [list [expr {$vdd - $high}] [expr {$vdd - $low}]]
        } else {
            dict set found $key [expr {$vdd - $value}]
        }
    }
    return $found
}

proc lamhold::levels::main {arguments} {
    variable root
    variable swing
    variable sources
    variable runs
    variable judged
    variable unjudged
    variable reports
    if {[llength $arguments] > 1} {
        puts stderr [lamhold::usage]
        return 2
    }
    set sizesfile [lindex $arguments 0]
    if {$sizesfile eq {}} {
        set sizesfile build/sha/sizes.tcl
    }

    if {[catch {
        set sizes [lamhold::sizes::read $sizesfile]
        set polarity [lamhold::sizes::polarity $sizes]
        set name [expr {$polarity eq "nfet" ? "sha.spice" : "sha_$polarity.spice"}]
        set netlist [lamhold::netlist::write $sizesfile [file join $root build levels $name]]
        set commit [commit]
    } message]} {
        puts stderr "lamhold levels: $message"
        return 1
    }
    set bench [benchfile $polarity]
    set skipped [dict get $unjudged $polarity]
    set given [dict get $sizes levels]
    set fullscale [expr {[dict get $given fs_diff_vpp] / 2.0}]
    set areas [areas $sizes]

    set rows {}
    set levels {}
    set swings {}
    set failures 0
    foreach corner $runs {
        set figures {}
        set unread {}
        if {[catch {run $corner $netlist $given {} {} $polarity} found]} {
            set message [named $corner $found]
            puts stderr "lamhold levels: $message"
            incr failures
            dict set levels $corner failed $message
            foreach {condition which} $sources {
                if {$which eq "bench"} {
                    dict set unread $condition $message
                }
            }
        } else {
            set figures $found
            if {[catch {levels $figures $corner} values]} {
                puts stderr "lamhold levels: $values"
                incr failures
                dict set levels $corner failed $values
            } elseif {$polarity eq "pfet"} {
                dict set levels $corner [unmirror_levels $values [value $figures $corner hold_pos_vdd]]
            } else {
                dict set levels $corner $values
            }
        }
        if {[dict exists $skipped 6]} {
            dict set swings $corner failed "not judged"
        } elseif {[catch {run $corner $netlist $given $swing -swing} found]} {
            set message [named $corner $found]
            puts stderr "lamhold levels: $message"
            incr failures
            foreach {condition which} $sources {
                if {$which eq "swing"} {
                    dict set unread $condition $message
                }
            }
            dict set swings $corner failed $message
        } else {
            set figures [dict merge $figures $found]
            dict set swings $corner $found
        }
        set evaluated [evaluate $corner $figures $fullscale $areas $unread $polarity]
        if {$polarity eq "pfet" && [dict exists $figures hold_pos_vdd]} {
            set evaluated [unmirror $evaluated [dict get $figures hold_pos_vdd]]
        }
        foreach row $evaluated {
            lappend rows $corner $row
        }
    }

    # rows in condition order, corners in run order within each
    set ordered {}
    foreach condition [dict keys $judged] {
        foreach {corner row} $rows {
            if {[dict get $row condition] eq $condition} {
                lappend ordered $corner $row
            }
        }
    }

    set missed 0
    foreach {corner row} $ordered {
        if {[dict exists $row failed]} {
            if {![dict exists $row unread]} {
                puts stderr "lamhold levels: condition [dict get $row check]: [dict get $row failed]"
                incr failures
            }
        } elseif {![met $row]} {
            incr missed
        }
    }
    set benches [expr {[dict exists $skipped 6] ? [file tail $bench] : "[file tail $bench] and [file tail $swing]"}]
    puts [table $ordered "$benches on $sizesfile, $commit" $skipped]

    set output [file join $root [dict get $reports $polarity]]
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel [document $ordered $levels $sizes $sizesfile $commit $swings $polarity]
    close $channel
    file rename -force $output.part $output

    if {$failures} {
        puts stderr "lamhold levels: $failures runs or conditions could not be read"
        return 1
    }

    if {$missed} {
        puts stderr "lamhold levels: $missed checks not met"
    }

    # a condition left unjudged is never a pass
    dict for {condition reason} $skipped {
        puts stderr "lamhold levels: condition $condition is not judged for the $polarity channel: $reason"
    }
    if {$missed || [dict size $skipped]} {
        return 1
    }
    return 0
}
