source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root layout draw.tcl]
source [file join $root layout floorplan.tcl]

set folder [run_folder layout]
file mkdir $folder

# the floorplan against the topology

proc edited {row key from to} {
    set plan $draw::floorplan
    set items [dict get $plan $row $key]
    set index [lsearch -exact $items $from]
    if {$index < 0} {
        error "no $from in the $key of the $row row"
    }
    if {$to eq ""} {
        dict set plan $row $key [lreplace $items $index $index]
    } else {
        dict set plan $row $key [lreplace $items $index $index {*}$to]
    }
    return $plan
}

proc covers {plan} {
    failure {draw::covers [dict get $plan lower] [dict get $plan upper] [dict get $plan turned]}
}

test layout-1.1 {the floorplan places every device of the topology once} -body {
    covers $draw::floorplan
} -result {no error}

test layout-1.2 {a floorplan that leaves out a device names it} -body {
    list [covers [edited lower centre {XBIAS XDCB2B} {}]] [covers [edited upper channel XBOUT {}]]
} -result {{the floorplan misses sha_bias XDCB2B} {the floorplan misses sha_channel XBOUT}}

test layout-1.3 {a device placed twice, or one the topology lacks, is named} -body {
    list [covers [edited lower channel XST {XST XST}]] \
        [covers [edited upper centre {XPH XAN} {{XPH XAN} {XPH XQ}}]] \
        [covers [edited upper centre {XPH XAN} {{XQ XAN}}]] \
        [covers [edited upper centre {XPH XAN} {{XP XBIN}}]]
} -result {{the floorplan places sha_channel XST twice} {the floorplan places sha_phases XQ, not in the topology} {the floorplan places XAN of XQ, which is not a shared cell of sha} {the floorplan places XBIN of XP, which is not a shared cell of sha}}

test layout-1.4 {a turned device must be a shared device of the floorplan} -body {
    set plan $draw::floorplan
    dict set plan turned {{XBIAS XRTOP} {XBIAS XQ} {XP XBIN}}
    covers $plan
} -result {the floorplan turns XBIAS XQ, XP XBIN, which it does not place among the shared devices}

# the drawn block

# Placed boxes of the instances of a .mag file, and whether each is flipped
proc instances {file} {
    if {![file exists $file]} {
        error "$file: cannot be read"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set name {}
    set transform {}
    foreach line $lines {
        if {[regexp {^use \S+\s+(\S+)$} $line -> name]} {
            set transform {}
            continue
        }
        if {$name ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> a b c d e f]} {
            set transform [list $a $b $c $d $e $f]
        } elseif {$name ne "" && [regexp {^box (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            if {$transform eq ""} {
                error "$file: $name: no transform before its box"
            }
            lassign $transform a b c d e f
            set xs {}
            set ys {}
            foreach {x y} [list $x1 $y1 $x2 $y2] {
                lappend xs [expr {$a * $x + $b * $y + $c}]
                lappend ys [expr {$d * $x + $e * $y + $f}]
            }
            # flipped left to right: x turns into -x with y kept
            set flip [expr {$a < 0 && $e > 0}]
            dict set found $name [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys] $flip]
            set name {}
        }
    }
    if {![dict size $found]} {
        error "$file: no placed instance"
    }
    return $found
}

# Every way in which channel N is not the mirror image of channel P about
# one vertical line
proc mirror_faults {file} {
    set found [instances $file]
    set faults {}
    set twice {}
    dict for {name box} $found {
        if {![string match XP_* $name]} continue
        set twin XN_[string range $name 3 end]
        if {![dict exists $found $twin]} {
            lappend faults "$twin is missing"
            continue
        }
        lassign $box x1 y1 x2 y2 flip
        lassign [dict get $found $twin] u1 v1 u2 v2 twin_flip
        lappend twice [expr {$x1 + $u2}] [expr {$x2 + $u1}]
        if {$y1 != $v1 || $y2 != $v2} {
            lappend faults "$twin is at y $v1..$v2, $name at $y1..$y2"
        }
        if {$flip || !$twin_flip} {
            lappend faults "$twin is not the flipped copy of $name"
        }
    }
    set lines [lsort -unique -integer $twice]
    if {[llength $lines] > 1} {
        lappend faults "the pairs mirror about [join [lmap x $lines {expr {$x / 2.0}}] {, }]"
    }
    return $faults
}

test layout-2.1 {channel N is channel P flipped about one vertical line} -body {
    mirror_faults build/mag/sha.mag
} -result {}

test layout-2.2 {a twin moved by one unit, or not flipped, is found} -body {
    set channel [open build/mag/sha.mag]
    set text [read $channel]
    close $channel
    regexp {use \S+\s+XN_XBIN\ntimestamp \S+\ntransform -1 0 (\d+) 0 1 (\d+)} $text -> c f
    set moved [string map [list "transform -1 0 $c 0 1 $f" "transform -1 0 [expr {$c + 1}] 0 1 $f"] $text]
    set unflipped [string map [list "transform -1 0 $c 0 1 $f" "transform 1 0 [expr {$c - 2136}] 0 1 $f"] $text]
    list [llength [mirror_faults [write_file $folder/moved.mag $moved]]] \
        [lsearch -inline -all [mirror_faults [write_file $folder/unflipped.mag $unflipped]] *flipped*]
} -result {1 {{XN_XBIN is not the flipped copy of XP_XBIN}}}

test layout-2.3 {a missing, empty or garbled layout fails naming the file} -body {
    set garbled [write_file $folder/garbled.mag "magic\nuse cell XP_XBIN\nbox -1 -1 1 1\n"]
    list [failure {mirror_faults $folder/nosuch.mag}] \
        [failure {mirror_faults [write_file $folder/empty.mag "magic\n"]}] \
        [failure {mirror_faults $garbled}]
} -result {{nosuch.mag: cannot be read} {empty.mag: no placed instance} {garbled.mag: XP_XBIN: no transform before its box}}

cleanupTests
