# SPICE netlist of sha from the sizes

namespace eval lamhold::netlist {
    # length of each source and drain column that the kit's Magic
    # generator draws for a g5v0d10v5 device, in um
    variable column 0.29
}

# Drain and source area (um2) and perimeter (um) of a fingered device,
# with the drain on the outer columns as the generator draws it.
proc lamhold::netlist::junctions {w nf} {
    variable column
    set drains [expr {$nf / 2 + 1}]
    set sources [expr {($nf + 1) / 2}]
    set area [expr {$column * $w}]
    set perimeter [expr {2 * ($w + $column)}]
    return [list [expr {$drains * $area}] [expr {$drains * $perimeter}] \
        [expr {$sources * $area}] [expr {$sources * $perimeter}]]
}

proc lamhold::netlist::card {instance type size pins} {
    set model [dict get $lamhold::topology::models $type]
    set w [dict get $size w]
    set l [dict get $size l]
    switch -- $type {
        nfet - pfet {
            set nf [dict get $size nf]
            set total [expr {$w * $nf}]
            lassign [junctions $w $nf] ad pd as ps
            return [format "%s %s %s W=%g L=%s nf=%d ad=%.4g pd=%.4g as=%.4g ps=%.4g" \
                $instance [join $pins] $model $total $l $nf $ad $pd $as $ps]
        }
        mim {
            return "$instance [join $pins] $model W=$w L=$l MF=1"
        }
        res {
            return "$instance [join $pins] $model L=$l mult=1"
        }
    }
}

# The netlist text of every cell, subcells first.
proc lamhold::netlist::text {sizes source} {
    set polarity [lamhold::sizes::polarity $sizes]
    set name [expr {$polarity eq "nfet" ? "sha" : "sha, $polarity channel"}]
    set lines [list "* $name, written by lamhold netlist from $source; do not edit" ""]
    dict for {cell body} [lamhold::topology::cells_of $polarity] {
        lappend lines ".subckt $cell [join [dict get $body ports]]"
        if {[dict exists $body devices]} {
            set section [dict get $sizes [dict get $body sizes]]
            foreach {instance key pins} [dict get $body devices] {
                set size [dict get $section $key]
                lappend lines [card $instance [dict get $size type] $size $pins]
            }
        } else {
            foreach {instance subcell pins} [dict get $body cells] {
                lappend lines "$instance [join $pins] $subcell"
            }
        }
        lappend lines ".ends $cell" ""
    }
    return [join $lines \n]
}

# Writes the netlist, and nothing at all when the sizes are wrong.
proc lamhold::netlist::write {sizesfile output} {
    set sizes [lamhold::sizes::read $sizesfile]
    set text [text $sizes $sizesfile]
    file mkdir [file dirname $output]
    set temporary $output.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $output
    return $output
}
