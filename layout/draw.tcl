# Placement and routing for the Magic layout of sha
#
# Every device is a kit generator cell. Each net of a device gets an m2 strap
# over the device and one m3 riser, which runs to that net's m2 track in the
# routing channel between the two rows. Risers never share an x position, so
# the channel needs no vertical constraints. Each row holds channel P at the
# left, the shared bias and phases in the middle, and channel N as the mirror
# image of channel P at the right.

namespace eval draw {
    variable scale 200

    # rules and pitches, in internal units of 5 nm
    variable via1 52
    variable via2 56
    variable via3 64
    variable pad3 76
    variable pad4 80
    variable strap 68
    variable strap_end 38
    variable riser 60
    variable slot 140
    variable gap 300
    variable wide_gap 500
    variable track 68
    variable power_track 400
    variable track_space 70
    variable margin 200
    variable ring 58
    variable ring_space 400

    variable devices {}
    variable tracks {}
    variable risers {}
    variable ports {}
    variable generated 0
}

proc draw::um {value} {
    variable scale
    return [expr {round($value * $scale)}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc draw::square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $size - $half}] [expr {$y + $size - $half}]
}

# rectangles of a .mag file by layer, and its fixed box
proc draw::parse {file} {
    set channel [open $file]
    set layer {}
    set shapes {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
            }
        }
    }
    close $channel
    return $shapes
}

proc draw::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# bounding boxes of the connected pieces of a set of rectangles
proc draw::pieces {rects} {
    set groups {}
    foreach rect $rects {
        set merged [list $rect]
        set rest {}
        foreach group $groups {
            set joined 0
            foreach other $group {
                foreach mine $merged {
                    if {[touch $mine $other]} {set joined 1; break}
                }
                if {$joined} break
            }
            if {$joined} {
                set merged [concat $merged $group]
            } else {
                lappend rest $group
            }
        }
        set groups [linsert $rest end $merged]
    }
    set boxes {}
    foreach group $groups {
        lappend boxes [bounds $group]
    }
    return $boxes
}

proc draw::bounds {rects} {
    set x1 1e12; set y1 1e12; set x2 -1e12; set y2 -1e12
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc draw::center {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc draw::layers {shapes names} {
    set rects {}
    foreach name $names {
        if {[dict exists $shapes $name]} {
            set rects [concat $rects [dict get $shapes $name]]
        }
    }
    return $rects
}

# A generated device: its terminals as lists of sites {x y}, one strap
# height per terminal, and its extent, all in device coordinates.
proc draw::generate {name type size {turn 0}} {
    set w [dict get $size w]
    set l [dict get $size l]
    switch -- $type {
        nfet {
            set cell sky130::sky130_fd_pr__nfet_g5v0d10v5
            set parameters [list w $w l $l nf [dict get $size nf] topc 1 botc 0 guard 1 viagt 100]
        }
        pfet {
            set cell sky130::sky130_fd_pr__pfet_g5v0d10v5
            set parameters [list w $w l $l nf [dict get $size nf] topc 1 botc 0 guard 1 viagt 100]
        }
        mim {
            set cell sky130::sky130_fd_pr__cap_mim_m3_1
            set parameters [list w $w l $l]
        }
        res {
            set cell sky130::sky130_fd_pr__res_xhigh_po_0p35
            set parameters [list l $l guard 1 viagt 100]
        }
    }
    # apart from every other one, since Magic refuses an exact copy on top
    variable generated
    incr generated
    set x [expr {$generated * 40000}]
    box values $x -100000 $x -100000
    magic::gencell $cell $name {*}$parameters
    set def [instance list celldef $name]
    writeall force $def
    set shapes [parse $def.mag]

    # a turned device is drawn a quarter turn clockwise, so its shapes are
    # taken the same way
    if {$turn} {
        set turned {}
        dict for {layer rects} $shapes {
            dict set turned $layer [lmap rect $rects {
                lassign $rect x1 y1 x2 y2
                list $y1 [expr {-$x2}] $y2 [expr {-$x1}]
            }]
        }
        set shapes $turned
    }

    set extent [bounds [concat {*}[dict values $shapes]]]
    set device [dict create type $type extent $extent terminals {} turn $turn]
    switch -- $type {
        nfet - pfet {
            set metal [pieces [layers $shapes {metal1 viali}]]
            set height [um $w]
            set columns {}
            set others {}
            foreach piece $metal {
                lassign $piece x1 y1 x2 y2
                if {$y2 - $y1 > $height / 2} {
                    lappend columns $piece
                } else {
                    lappend others $piece
                }
            }
            set columns [lsort -integer -index 0 $columns]
            set ring [lindex [lsort -integer -index 3 -decreasing $others] 0]
            set pads [lsearch -all -inline -not -exact $others $ring]
            if {[llength $columns] != [dict get $size nf] + 1 || [llength $pads] != [dict get $size nf]} {
                error "$name: found [llength $columns] source and drain columns and [llength $pads] gate contacts"
            }
            set bottom -1e12; set top 1e12
            foreach column $columns {
                set bottom [expr {max($bottom, [lindex $column 1])}]
                set top [expr {min($top, [lindex $column 3])}]
            }
            if {$top - $bottom < [um 1.6]} {
                error "$name: fingers under 1.6 um leave no room for two straps"
            }
            set ydrain [expr {int($bottom + ($top - $bottom) / 3)}]
            set ysource [expr {int($bottom + 2 * ($top - $bottom) / 3)}]
            set drains {}; set sources {}
            foreach column $columns index [lsearch -all $columns *] {
                set x [lindex [center $column] 0]
                if {$index % 2} {
                    lappend sources [list $x $ysource]
                } else {
                    lappend drains [list $x $ydrain]
                }
            }
            set gates {}
            foreach pad $pads {
                lappend gates [center $pad]
            }
            set ybody [lindex [center $ring] 1]
            dict set device terminals [list \
                [dict create strap $ydrain sites $drains along v] \
                [dict create strap [lindex [center [lindex $pads 0]] 1] sites $gates along h] \
                [dict create strap $ysource sites $sources along v] \
                [dict create strap $ybody sites [list [center $ring]] along h]]
        }
        res {
            # ring on top, then the upper and lower contact of the body; on
            # its side the top is to the right
            set index [expr {$turn ? 0 : 1}]
            set metal [lsort -integer -index $index -decreasing [pieces [layers $shapes {metal1 viali}]]]
            lassign $metal ring upper lower
            if {$turn} {
                # both contacts share the centre line, so the ring's strap
                # runs above it at the top of the ring
                lassign $ring x1 y1 x2 y2
                set ytop [expr {$y2 - 23}]
                dict set device terminals [list \
                    [dict create strap [lindex [center $upper] 1] sites [list [center $upper]] along h] \
                    [dict create strap [lindex [center $lower] 1] sites [list [center $lower]] along h] \
                    [dict create strap $ytop sites [list [list [lindex [center $ring] 0] $ytop]] along v]]
            } else {
                dict set device terminals [list \
                    [dict create strap [lindex [center $upper] 1] sites [list [center $upper]] along v] \
                    [dict create strap [lindex [center $lower] 1] sites [list [center $lower]] along v] \
                    [dict create strap [lindex [center $ring] 1] sites [list [center $ring]] along h]]
            }
        }
        mim {
            set plate [bounds [dict get $shapes metal3]]
            set insulator [bounds [dict get $shapes mimcap]]
            dict set device plate $plate
            dict set device insulator $insulator
            dict set device terminals [list \
                [dict create top 1] \
                [dict create bottom 1]]
        }
    }
    return $device
}

# Moves a device so that the lower left of its extent lies at x y, flipped
# left to right for the mirror image.
proc draw::place {name x y {flip 0}} {
    variable devices
    set device [dict get $devices $name]
    lassign [dict get $device extent] x1 y1 x2 y2
    select clear
    select cell $name
    if {[dict get $device turn]} {
        clockwise 90
    }
    if {$flip} {
        sideways
    }
    move to $x $y
    select cell $name
    set placed [box values]
    set wanted [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
    if {$placed ne $wanted} {
        error "$name: placed at $placed, not at $wanted"
    }
    select clear
    dict set devices $name origin [list $x $y]
    dict set devices $name flip $flip
}

# A point of a device in the coordinates of the block.
proc draw::at {name point} {
    variable devices
    set device [dict get $devices $name]
    lassign [dict get $device extent] x1 y1 x2 y2
    lassign [dict get $device origin] ox oy
    lassign $point px py
    if {[dict get $device flip]} {
        set x [expr {$ox + $x2 - $px}]
    } else {
        set x [expr {$ox + $px - $x1}]
    }
    list $x [expr {$oy + $py - $y1}]
}

# A box of a device in the coordinates of the block.
proc draw::box_at {name box} {
    lassign $box x1 y1 x2 y2
    lassign [at $name [list $x1 $y1]] a b
    lassign [at $name [list $x2 $y2]] c d
    list [expr {min($a, $c)}] $b [expr {max($a, $c)}] $d
}

proc draw::width {device} {
    lassign [dict get $device extent] x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc draw::height {device} {
    lassign [dict get $device extent] x1 y1 x2 y2
    expr {$y2 - $y1}
}

# The top-level net of a pin of a device inside one of the cells.
proc draw::net {instance cell pin} {
    set body [dict get $lamhold::topology::cells $cell]
    set ports [dict get $body ports]
    set index [lsearch -exact $ports $pin]
    if {$index < 0} {
        return ${instance}_$pin
    }
    foreach {name subcell pins} [dict get $lamhold::topology::cells sha cells] {
        if {$name eq $instance} {
            return [lindex $pins $index]
        }
    }
    error "no instance $instance in sha"
}

proc draw::entry {instance name} {
    foreach {cell body} $lamhold::topology::cells {
        if {![dict exists $body devices]} continue
        foreach {device key pins} [dict get $body devices] {
            if {$device ne $name} continue
            foreach {other subcell connections} [dict get $lamhold::topology::cells sha cells] {
                if {$other eq $instance && $subcell eq $cell} {
                    return [list $cell $key $pins [dict get $body sizes]]
                }
            }
        }
    }
    error "no device $name in instance $instance"
}

# Slots along x where a device may put its risers, avoiding taken ones.
proc draw::free_slots {low high taken {mirror {}}} {
    variable slot
    set found {}
    for {set x [expr {$low + $slot / 2}]} {$x <= $high - $slot / 2} {incr x 10} {
        set clear 1
        set xs [list $x]
        if {$mirror ne ""} {
            set twin [expr {2 * $mirror - $x}]
            if {abs($twin - $x) < $slot} continue
            lappend xs $twin
        }
        foreach other $taken {
            foreach mine $xs {
                if {abs($other - $mine) < $slot} {set clear 0; break}
            }
            if {!$clear} break
        }
        if {$clear} {lappend found $x}
    }
    return $found
}

# One riser slot along x for each net of a device, avoiding the taken ones.
proc draw::choose {name taken {twin {}} {mirror {}}} {
    variable devices

    set device [dict get $devices $name]
    set nets [dict get $device nets]
    lassign [dict get $device span] low high
    set used {}
    set slots {}
    set alone {}

    if {[dict get $device type] eq "mim"} {
        # the bottom plate on the side of the insulator that `bottom` names
        lassign [box_at $name [dict get $device insulator]] ix1 iy1 ix2 iy2
        set halves [list [list [expr {$ix1 + 40}] [expr {($ix1 + $ix2) / 2}]] \
            [list [expr {($ix1 + $ix2) / 2}] [expr {$ix2 - 40}]]]
        if {[dict get $device bottom] eq "left"} {
            set ranges [lreverse $halves]
        } else {
            set ranges $halves
        }
        foreach net $nets range $ranges {
            set choices [free_slots {*}$range [concat $taken $used] $mirror]
            set x [lindex $choices [expr {[llength $choices] / 2}]]
            if {$x eq ""} {
                error "$name: no free riser slot for $net"
            }
            dict set slots $net $x
            lappend used $x
            if {$mirror ne ""} {lappend used [expr {2 * $mirror - $x}]}
        }
    } else {
        foreach net [lsort -unique $nets] {
            set xs {}
            foreach terminal [dict get $device terminals] other $nets {
                if {$other ne $net} continue
                foreach site [dict get $terminal sites] {
                    lappend xs [lindex [at $name $site] 0]
                }
            }
            set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
            set choices [free_slots $low $high [concat $taken $used] $mirror]
            if {![llength $choices] && $mirror ne ""} {
                # no mirrored pair is free, so each side takes its own
                set choices [free_slots $low $high [concat $taken $used]]
                lappend alone $net
            }
            if {![llength $choices]} {
                set near {}
                foreach other [concat $taken $used] {
                    if {$other > $low - 200 && $other < $high + 200} {lappend near $other}
                }
                error "$name: no free riser slot for $net in $low..$high, taken $near"
            }
            set best [nearest $choices $want]
            dict set slots $net $best
            lappend used $best
            if {$mirror ne "" && $net ni $alone} {lappend used [expr {2 * $mirror - $best}]}
        }
    }
    dict set devices $name slots $slots

    # the mirror image takes the mirrored slots, net for net
    if {$twin ne ""} {
        set mirrored {}
        lassign [dict get $devices $twin span] low high
        foreach net $nets other [dict get $devices $twin nets] {
            if {[dict exists $mirrored $other]} continue
            set x [expr {2 * $mirror - [dict get $slots $net]}]
            if {$net in $alone} {
                set choices [free_slots $low $high [concat $taken $used]]
                if {![llength $choices]} {
                    error "$twin: no free riser slot for $other"
                }
                set x [nearest $choices $x]
                lappend used $x
            }
            dict set mirrored $other $x
        }
        dict set devices $twin slots $mirrored
    }
    return $used
}

proc draw::nearest {choices want} {
    set best [lindex $choices 0]
    foreach choice $choices {
        if {abs($choice - $want) < abs($best - $want)} {set best $choice}
    }
    return $best
}

# Straps, vias and the start of each riser of one device. Risers run up
# from the lower row and down from the upper one; their ends at the
# tracks are drawn once the tracks are known.
proc draw::wire {name upward} {
    variable devices
    variable risers
    variable strap
    variable strap_end
    variable via1
    variable via2
    variable via3
    variable pad3
    variable pad4

    set device [dict get $devices $name]
    set nets [dict get $device nets]
    set slots [dict get $device slots]

    if {[dict get $device type] eq "mim"} {
        lassign [box_at $name [dict get $device plate]] px1 py1 px2 py2
        lassign [box_at $name [dict get $device insulator]] ix1 iy1 ix2 iy2
        set middle [expr {($iy1 + $iy2) / 2}]
        lassign $nets top bottom
        set xtop [dict get $slots $top]
        set xbottom [dict get $slots $bottom]

        # top plate on m4 towards the channel, well clear of the bottom
        # plate, then on m3
        if {$upward} {
            set ydrop [expr {$iy2 + 400}]
            set ybottom [expr {$py2 - 100}]
            rect metal4 [expr {$xtop - $pad4 / 2}] $middle [expr {$xtop + $pad4 / 2}] [expr {$ydrop + $pad4 / 2}]
        } else {
            set ydrop [expr {$iy1 - 400}]
            set ybottom [expr {$py1 + 100}]
            rect metal4 [expr {$xtop - $pad4 / 2}] $middle [expr {$xtop + $pad4 / 2}] [expr {$ydrop - $pad4 / 2}]
        }
        square via3 $xtop $ydrop $via3
        square metal3 $xtop $ydrop $pad4
        lappend risers [list $top $xtop $ydrop]
        lappend risers [list $bottom $xbottom $ybottom]
        return
    }

    set ends {}
    foreach terminal [dict get $device terminals] net $nets {
        set x [dict get $slots $net]
        set y [lindex [at $name [list 0 [dict get $terminal strap]]] 1]
        set xs [list $x]
        foreach site [dict get $terminal sites] {
            lassign [at $name $site] sx sy
            # m1 past the via along the shape it sits on, which Magic
            # does not see through the generated cell
            if {[dict get $terminal along] eq "v"} {
                rect metal1 [expr {$sx - $via1 / 2}] [expr {$y - $via1 / 2 - 6}] [expr {$sx + $via1 / 2}] [expr {$y + $via1 / 2 + 6}]
            } else {
                rect metal1 [expr {$sx - $via1 / 2 - 6}] [expr {$y - $via1 / 2}] [expr {$sx + $via1 / 2 + 6}] [expr {$y + $via1 / 2}]
            }
            square via1 $sx $y $via1
            lappend xs $sx
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - $via2 / 2 - $strap_end}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $via2 / 2 + $strap_end}]
        rect metal2 $left [expr {$y - $strap / 2}] $right [expr {$y + $strap / 2}]
        square via2 $x $y $via2
        square metal3 $x $y $pad3
        dict lappend ends $net $y
    }

    # each riser starts at the strap farthest from the channel
    dict for {net ys} $ends {
        set x [dict get $slots $net]
        if {$upward} {
            set start [tcl::mathfunc::min {*}$ys]
        } else {
            set start [tcl::mathfunc::max {*}$ys]
        }
        lappend risers [list $net $x $start]
        dict set devices $name starts $net $start
    }
}

# True if the nets of a group clear each other and every net of a lane by
# the space that two track ends need.
proc draw::fits {lane spans group} {
    variable via2
    variable strap_end
    set clear [expr {$via2 + 2 * $strap_end + 60}]
    set taken $lane
    foreach net $group {
        lassign [dict get $spans $net] a b
        foreach other $taken {
            lassign [dict get $spans $other] c d
            if {$a <= $d + $clear && $c <= $b + $clear} {
                return 0
            }
        }
        lappend taken $net
    }
    return 1
}

# Tracks for every net in the channel, first fit in order of the left end.
proc draw::assign {bottom left right} {
    variable risers
    variable ports
    variable track
    variable power_track
    variable track_space
    variable tracks
    variable via2
    variable strap_end

    variable devices
    set spans {}
    dict for {name device} $devices {
        dict for {net x} [dict get $device slots] {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }
    dict for {net sides} $ports {
        if {![dict exists $spans $net]} {
            error "the port $net has no riser"
        }
        lassign [dict get $spans $net] a b
        if {"left" in $sides} {set a $left}
        if {"right" in $sides} {set b $right}
        dict set spans $net [list $a $b]
    }

    # A net that both channels share runs as far right of the centre line as
    # it runs left of it, so that it couples to the two channels alike.
    set middle [expr {($left + $right) / 2}]
    dict for {net span} $spans {
        if {$net in {VDD VSS INP INN OUTP OUTN CLK}
                || [string match {X[PN]_*} $net] || [string match XPH_* $net]} continue
        lassign $span a b
        dict set spans $net [list [expr {min($a, 2 * $middle - $b)}] [expr {max($b, 2 * $middle - $a)}]]
    }

    # power on its own tracks at the edges of the channel. The inputs, then
    # the outputs, share a lane each next to VSS, and every other net of
    # channel P shares its lane with its twin in channel N, so that the two
    # channels see the same neighbours and no input runs beside a hold node.
    set lanes [list [list VSS]]
    set signal {}
    foreach pair {{INP INN} {OUTP OUTN}} {
        if {![fits {} $spans $pair]} {
            error "the tracks of [join $pair " and "] overlap and cannot share a lane"
        }
        lappend signal $pair
    }
    # the clock and the phases, then the bias lines, then the channels' own
    # nets, each kind in lanes of its own. The hold nodes lie next to VDD
    # and the upper row that holds their devices, and the bias lanes keep
    # the phases away from them.
    set kinds {clock {} bias {} channel {}}
    dict for {net span} $spans {
        if {$net in {VDD VSS INP INN OUTP OUTN} || [string match XN_* $net]} continue
        if {[string match XP_* $net]} {
            set kind channel
        } elseif {$net in {CLK PHA PHAB PHB PHBB} || [string match XPH_* $net]} {
            set kind clock
        } else {
            set kind bias
        }
        dict lappend kinds $kind [list $net {*}$span]
    }
    dict for {kind order} $kinds {
        set first [llength $signal]

        # IBIAS between the two decoupled bias lines, away from the
        # switching drains and the phases
        if {$kind eq "bias"} {
            foreach net {VB2 IBIAS VB1} {
                lappend signal [list $net]
            }
            set order [lsearch -all -inline -not -regexp $order {^(VB2|IBIAS|VB1) }]
        }
        foreach item [lsort -integer -index 1 $order] {
            set net [lindex $item 0]
            set group [list $net]
            if {[string match XP_* $net] && [dict exists $spans XN_[string range $net 3 end]]} {
                lappend group XN_[string range $net 3 end]
                if {![fits {} $spans $group]} {
                    error "the tracks of [join $group " and "] overlap and cannot share a lane"
                }
            }
            set placed 0
            for {set index $first} {$index < [llength $signal]} {incr index} {
                if {[fits [lindex $signal $index] $spans $group]} {
                    lset signal $index [concat [lindex $signal $index] $group]
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend signal $group
            }
        }
    }
    foreach net [dict keys $spans] {
        if {[string match XN_* $net] && [lsearch -exact [concat {*}$signal] $net] < 0} {
            error "the net $net has no twin in channel P"
        }
    }
    set lanes [concat $lanes $signal [list [list VDD]]]

    set y $bottom
    set tracks {}
    foreach lane $lanes {
        set size [expr {$lane in {VSS VDD} ? $power_track : $track}]
        set y [expr {$y + $size / 2}]
        foreach net $lane {
            lassign [dict get $spans $net] a b
            dict set tracks $net [list $y $size $a $b]
        }
        set y [expr {$y + $size - $size / 2 + $track_space}]
    }
    return $y
}

# Draws the tracks and the risers down or up to them.
proc draw::route {} {
    variable tracks
    variable risers
    variable riser
    variable via2
    variable pad3
    variable strap_end
    dict for {net place} $tracks {
        lassign $place y size a b
        rect metal2 [expr {$a - $via2 / 2 - $strap_end}] [expr {$y - $size / 2}] [expr {$b + $via2 / 2 + $strap_end}] [expr {$y + $size / 2}]
    }
    foreach entry $risers {
        lassign $entry net x start
        set y [lindex [dict get $tracks $net] 0]
        rect metal3 [expr {$x - $riser / 2}] $start [expr {$x + $riser / 2}] $y
        square via2 $x $y $via2
        square metal3 $x $y $pad3
    }
}

proc draw::label_net {net} {
    variable tracks
    lassign [dict get $tracks $net] y size a b
    set x [expr {($a + $b) / 2}]
    box values $x [expr {$y - $size / 2}] [expr {$x + 40}] [expr {$y + $size / 2}]
    label $net c metal2
}

# Pins on m2 at the left and right ends of a track, or on m3 from a
# device's strap straight up or down to the edge of the block.
proc draw::pins {left right bottom top} {
    variable tracks
    variable ports
    variable devices
    variable riser
    set index 0
    foreach net [dict get $lamhold::topology::cells sha ports] {
        incr index
        lassign [dict get $tracks $net] y size a b
        foreach side [dict get $ports $net] {
            switch -- $side {
                left {
                    box values $left [expr {$y - $size / 2}] [expr {$left + 100}] [expr {$y + $size / 2}]
                    label $net c metal2
                }
                right {
                    box values [expr {$right - 100}] [expr {$y - $size / 2}] $right [expr {$y + $size / 2}]
                    label $net c metal2
                }
                top - bottom {
                    set row [expr {$side eq "top" ? "upper" : "lower"}]
                    set found {}
                    dict for {name device} $devices {
                        if {[dict get $device row] eq $row && [dict exists $device starts $net]} {
                            set found $name
                            break
                        }
                    }
                    if {$found eq ""} {
                        error "the port $net has no device in the $row row"
                    }
                    set x [dict get $devices $found slots $net]
                    set start [dict get $devices $found starts $net]
                    set edge [expr {$side eq "top" ? $top : $bottom}]
                    rect metal3 [expr {$x - $riser / 2}] $start [expr {$x + $riser / 2}] $edge
                    set inner [expr {$side eq "top" ? $top - 100 : $bottom + 100}]
                    box values [expr {$x - $riser / 2}] [expr {min($edge, $inner)}] [expr {$x + $riser / 2}] [expr {max($edge, $inner)}]
                    label $net c metal3
                }
            }
            port make $index
        }
    }
}

# A strip of substrate tap along a rectangle, with its contacts to m1. The
# contacts stop `trim` short of each end, and li and m1 stop `reach` short.
proc draw::tap {x1 y1 x2 y2 trim reach} {
    rect mvpsubdiff $x1 $y1 $x2 $y2
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    foreach {layer side end} [list mvpsubdiffcont 12 $trim viali 12 $trim locali 12 $reach metal1 6 $reach] {
        if {$horizontal} {
            rect $layer [expr {$x1 + $end}] [expr {$y1 + $side}] [expr {$x2 - $end}] [expr {$y2 - $side}]
        } else {
            rect $layer [expr {$x1 + $side}] [expr {$y1 + $end}] [expr {$x2 - $side}] [expr {$y2 - $end}]
        }
    }
}

# The guard ring: a frame of substrate tap around the block with a wall
# between each channel and the shared devices, tied to VSS where each wall
# crosses the VSS track.
proc draw::frame {walls bottom top} {
    variable ring
    variable tracks
    variable via1
    set left [lindex $walls 0]
    set right [expr {[lindex $walls end] + $ring}]
    tap $left $bottom $right [expr {$bottom + $ring}] 40 12
    tap $left [expr {$top - $ring}] $right $top 40 12
    lassign [dict get $tracks VSS] y size
    foreach x $walls {
        tap $x $bottom [expr {$x + $ring}] $top [expr {$ring + 40}] 0
        set middle [expr {$x + $ring / 2}]
        foreach dy {-100 100} {
            square metal1 $middle [expr {$y + $dy}] 80
            square via1 $middle [expr {$y + $dy}] $via1
        }
    }
}

# Generates one device of an instance and records its nets.
proc draw::make {sizes instance name row turned} {
    variable devices
    lassign [entry $instance $name] cell key pins section
    set size [dict get $sizes $section $key]
    set full ${instance}_$name
    set device [generate $full [dict get $size type] $size [expr {[list $instance $name] in $turned}]]
    set nets {}
    foreach pin $pins {
        lappend nets [net $instance $cell $pin]
    }
    dict set device nets $nets
    dict set device row $row
    dict set device bottom right
    dict set devices $full $device
}

# Fails unless the rows of a floorplan place every device of the topology
# exactly once, and every turned device is one of them.
proc draw::covers {lower upper {turned {}}} {
    set cells {}
    foreach {instance cell pins} [dict get $lamhold::topology::cells sha cells] {
        dict set cells $instance $cell
    }
    set placed {}
    foreach row [list $lower $upper] {
        foreach name [dict get $row channel] {
            lappend placed [list sha_channel $name]
        }
        foreach item [dict get $row centre] {
            lassign $item instance name
            if {![dict exists $cells $instance] || [dict get $cells $instance] eq "sha_channel"} {
                error "the floorplan places $name of $instance, which is not a shared cell of sha"
            }
            lappend placed [list [dict get $cells $instance] $name]
        }
    }
    set wanted {}
    foreach cell [lsort -unique [dict values $cells]] {
        foreach {name key pins} [dict get $lamhold::topology::cells $cell devices] {
            lappend wanted [list $cell $name]
        }
    }
    set missing {}
    foreach item $wanted {
        if {$item ni $placed} {lappend missing [join $item " "]}
    }
    set unknown {}
    set twice {}
    foreach item [lsort -unique $placed] {
        if {$item ni $wanted} {lappend unknown [join $item " "]}
        if {[llength [lsearch -all -exact $placed $item]] > 1} {lappend twice [join $item " "]}
    }
    set strays {}
    foreach item $turned {
        set found 0
        foreach row [list $lower $upper] {
            if {$item in [dict get $row centre]} {set found 1}
        }
        if {!$found} {lappend strays [join $item " "]}
    }
    set faults {}
    if {[llength $missing]} {lappend faults "misses [join $missing ", "]"}
    if {[llength $strays]} {lappend faults "turns [join $strays ", "], which it does not place among the shared devices"}
    if {[llength $unknown]} {lappend faults "places [join $unknown ", "], not in the topology"}
    if {[llength $twice]} {lappend faults "places [join $twice ", "] twice"}
    if {[llength $faults]} {
        error "the floorplan [join $faults "; "]"
    }
}

proc draw::row_width {names} {
    variable devices
    set total 0
    foreach name $names {
        set total [expr {$total + [footprint [dict get $devices $name]]}]
    }
    return $total
}

# Generates, places and routes the whole block. Each row is a dict of
# `channel`, the devices of channel P from the outer edge inwards, and
# `centre`, the shared devices from left to right as {instance name}. The
# devices in `turned` lie on their side.
proc draw::block {sizes lower upper {turned {}}} {
    variable devices
    variable ports
    variable margin
    variable ring
    variable ring_space

    set ports {
        VDD {left right} VSS {left right} INP left INN right
        OUTP bottom OUTN bottom CLK top IBIAS bottom
    }

    set rows [dict create lower $lower upper $upper]
    dict for {row content} $rows {
        foreach name [dict get $content channel] {
            make $sizes XP $name $row $turned
            make $sizes XN $name $row $turned
        }
        foreach item [dict get $content centre] {
            make $sizes {*}$item $row $turned
        }
    }
    # the plate of M faces the devices of M, which lie outwards of C_H
    dict set devices XP_XCH bottom left

    set channel 0
    set centre 0
    dict for {row content} $rows {
        set own [row_width [lmap name [dict get $content channel] {string cat XP_ $name}]]
        set shared [row_width [lmap item [dict get $content centre] {join $item _}]]
        set channel [expr {max($channel, $own)}]
        set centre [expr {max($centre, $shared)}]
        puts [format "draw: %s row, %.1f um for each channel and %.1f um shared" $row \
            [expr {$own / 200.0}] [expr {$shared / 200.0}]]
    }
    set centre [expr {$centre + $centre % 2}]
    set gap [expr {2 * $ring_space + $ring}]
    set start [expr {$margin + $ring + $ring_space}]
    set middle_start [expr {$start + $channel + $gap}]
    set total [expr {2 * $middle_start + $centre}]
    set middle [expr {$total / 2}]
    set walls [list $margin [expr {$middle_start - $ring_space - $ring}] \
        [expr {$middle_start + $centre + $ring_space}] [expr {$total - $margin - $ring}]]

    # x of every device: channel P from its outer edge inwards and N as its
    # mirror, the shared devices centred between them
    dict for {row content} $rows {
        set x $start
        foreach name [dict get $content channel] {
            set foot [footprint [dict get $devices XP_$name]]
            seat XP_$name $x 0
            seat XN_$name [expr {2 * $middle - $x - $foot}] 1
            set x [expr {$x + $foot}]
        }
        set names [lmap item [dict get $content centre] {join $item _}]
        set x [expr {$middle - [row_width $names] / 2}]
        foreach name $names {
            set x [seat $name $x 0]
        }
    }

    # riser slots: the upper row first, whose small devices have little
    # room, then the lower row in the positions left free. The channels
    # take mirrored slots.
    set taken {}
    foreach row {upper lower} {
        set content [dict get $rows $row]
        foreach name [dict get $content channel] {
            set taken [concat $taken [choose XP_$name $taken XN_$name $middle]]
        }
        foreach item [dict get $content centre] {
            set taken [concat $taken [choose [join $item _] $taken]]
        }
    }

    # the lower row, the channel above it, then the upper row
    set y [expr {$margin + $ring + $ring_space}]
    set lower_top $y
    dict for {name device} $devices {
        if {[dict get $device row] ne "lower"} continue
        place $name [lindex [dict get $device origin] 0] $y [dict get $device flip]
        set lower_top [expr {max($lower_top, $y + [height $device])}]
    }
    set channel_bottom [expr {$lower_top + $margin}]
    set channel_top [assign $channel_bottom 0 $total]
    set y [expr {$channel_top + $margin}]
    set upper_top $y
    dict for {name device} $devices {
        if {[dict get $device row] ne "upper"} continue
        place $name [lindex [dict get $device origin] 0] $y [dict get $device flip]
        set upper_top [expr {max($upper_top, $y + [height $device])}]
    }
    set ring_top [expr {$upper_top + $ring_space + $ring}]
    set height [expr {$ring_top + $margin}]

    dict for {name device} $devices {
        wire $name [expr {[dict get $device row] eq "lower"}]
    }
    route
    frame $walls $margin $ring_top
    pins 0 $total 0 $height
}

# The width that a device takes in its row: its own with the gap, and
# room for two more risers than it has nets.
proc draw::footprint {device} {
    variable gap
    variable wide_gap
    variable slot
    set space [expr {[dict get $device type] eq "pfet" ? $wide_gap : $gap}]
    # other metal3 keeps 1.34 um from a MIM capacitor
    if {[dict get $device type] eq "mim"} {set space [expr {3 * $wide_gap}]}
    set nets [llength [lsort -unique [dict get $device nets]]]
    expr {max([width $device] + $space, ($nets + 2) * $slot)}
}

# Seats a device in the middle of its footprint from x along the row. It
# is moved in Magic once its row's height is known.
proc draw::seat {name x flip} {
    variable devices
    set device [dict get $devices $name]
    set foot [footprint $device]
    dict set devices $name origin [list [expr {$x + ($foot - [width $device]) / 2}] 0]
    dict set devices $name flip $flip
    dict set devices $name span [list $x [expr {$x + $foot}]]
    return [expr {$x + $foot}]
}
