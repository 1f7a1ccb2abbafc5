# Reading and checking the sizes file

namespace eval lamhold::sizes {
    namespace export read
    variable grid 0.005
    variable levels {ibias_ua vcm_v fs_diff_vpp}
    variable polarities {nfet pfet}
}

# Size entries that the cells of a polarity use, by section of the sizes file.
proc lamhold::sizes::needed {{polarity nfet}} {
    set sections {}
    dict for {cell body} [lamhold::topology::cells_of $polarity] {
        if {![dict exists $body sizes]} continue
        set section [dict get $body sizes]
        foreach {instance key pins} [dict get $body devices] {
            if {![dict exists $sections $section]
                    || $key ni [dict get $sections $section]} {
                dict lappend sections $section $key
            }
        }
    }
    return $sections
}

proc lamhold::sizes::fail {file key message} {
    return -code error -errorcode {LAMHOLD SIZES} "$file: $key: $message"
}

# A positive number on the layout grid, in um.
proc lamhold::sizes::length {file key value minimum {maximum {}}} {
    variable grid
    if {![string is double -strict $value] || $value <= 0} {
        fail $file $key "expected a positive number, got '$value'"
    }
    if {$value < $minimum - 1e-9} {
        fail $file $key "$value is below the kit minimum of $minimum"
    }
    if {$maximum ne {} && $value > $maximum + 1e-9} {
        fail $file $key "$value is above the kit maximum of $maximum"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail $file $key "$value is off the $grid um grid"
    }
    return $value
}

proc lamhold::sizes::device {file key entry} {
    if {[catch {dict size $entry}] || [llength $entry] % 2} {
        fail $file $key "expected a dict of type and sizes, got '$entry'"
    }
    if {![dict exists $entry type]} {
        fail $file $key.type "missing"
    }
    set type [dict get $entry type]
    switch -- $type {
        nfet - pfet {set needed {w l nf}}
        mim - res   {set needed {w l}}
        default {fail $file $key.type "expected nfet, pfet, mim or res, got '$type'"}
    }
    foreach name [dict keys $entry] {
        if {$name ne "type" && $name ni $needed} {
            fail $file $key.$name "not a size of a $type"
        }
    }
    foreach name $needed {
        if {![dict exists $entry $name]} {
            fail $file $key.$name "missing"
        }
    }
    set w [dict get $entry w]
    set l [dict get $entry l]
    switch -- $type {
        nfet - pfet {
            length $file $key.w $w 0.42 100
            length $file $key.l $l 0.5 20
            set nf [dict get $entry nf]
            if {![string is integer -strict $nf] || $nf < 1 || $nf > 40} {
                fail $file $key.nf "expected a whole number of fingers from 1 to 40, got '$nf'"
            }
        }
        mim {
            length $file $key.w $w 2 30
            length $file $key.l $l 2 30
        }
        res {
            length $file $key.w $w 0.35 0.35
            length $file $key.l $l 0.5 200
        }
    }
    return $entry
}

# The sizes file as a dict, or an error naming the file and the key.
# The dict of a file written as a Tcl dict, whose full-line comments are
# allowed. The sizes file and the specification are both read this way.
proc lamhold::sizes::load {file} {
    if {![file readable $file]} {
        fail $file file "cannot be read"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {![string match "#*" [string trimleft $line]]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}] || [llength $body] % 2} {
        fail $file file "is not a Tcl dict"
    }
    return $body
}

# The polarity of the channel of a sizes dict, nfet when it names none.
proc lamhold::sizes::polarity {sizes} {
    if {[dict exists $sizes polarity]} {
        return [dict get $sizes polarity]
    }
    return nfet
}

# An error naming the file unless the sizes are of the given polarity.
proc lamhold::sizes::require {file sizes wanted reason} {
    set polarity [polarity $sizes]
    if {$polarity ne $wanted} {
        fail $file polarity "$reason, got $polarity"
    }
    return $sizes
}

proc lamhold::sizes::read {file} {
    variable levels
    variable polarities
    set body [load $file]
    set polarity [polarity $body]
    if {$polarity ni $polarities} {
        fail $file polarity "expected nfet or pfet, got '$polarity'"
    }
    set devices [needed $polarity]

    foreach name [dict keys $body] {
        if {$name ni {levels polarity} && ![dict exists $devices $name]} {
            fail $file $name "unknown section"
        }
    }
    if {![dict exists $body levels]} {
        fail $file levels "missing"
    }
    set given [dict get $body levels]
    if {[catch {dict size $given}] || [llength $given] % 2} {
        fail $file levels "expected a dict, got '$given'"
    }
    foreach name [dict keys $given] {
        if {$name ni $levels} {
            fail $file levels.$name "unknown level"
        }
    }
    foreach name $levels {
        if {![dict exists $given $name]} {
            fail $file levels.$name "missing"
        }
        set value [dict get $given $name]
        if {![string is double -strict $value] || $value <= 0} {
            fail $file levels.$name "expected a positive number, got '$value'"
        }
    }

    dict for {cell names} $devices {
        if {![dict exists $body $cell]} {
            fail $file $cell "missing"
        }
        set entries [dict get $body $cell]
        if {[catch {dict size $entries}] || [llength $entries] % 2} {
            fail $file $cell "expected a dict of devices"
        }
        foreach name [dict keys $entries] {
            if {$name ni $names} {
                fail $file $cell.$name "unknown device"
            }
        }
        foreach name $names {
            if {![dict exists $entries $name]} {
                fail $file $cell.$name "missing"
            }
            device $file $cell.$name [dict get $entries $name]
        }
    }

    # the pins of the channel and the bias suit one device type only
    dict for {section kinds} [dict get $lamhold::topology::types $polarity] {
        dict for {name type} $kinds {
            set given [dict get $body $section $name type]
            if {$given ne $type} {
                fail $file $section.$name.type "the $polarity channel needs a $type here, got $given"
            }
        }
    }
    return $body
}
