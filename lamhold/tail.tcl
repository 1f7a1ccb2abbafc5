# Output tail of sha after the hold edge, from benches/tail.sp

namespace eval lamhold::tail {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench benches/tail.sp
    variable corners {tt ss_hot ff_cold}

    # movement from 10 to 40 ns after the hold edge, in mV; the 5 ns band is
    # 0.1 % of the full-scale output step, read from the run
    variable late_limit 0.2

    # bias lines from start-up: 60 holds at 50 MS/s, each read 0.5 ns
    # before its end, settled within 0.1 mV; a thd record may start after
    # 20 periods, so the lines must settle in half of that
    variable recovery {
        bench benches/recovery.sp periods 60 clock 20e-9 before 0.5e-9 tolerance 1e-4 limit 10
    }
}

# Rows {check figure limit margin} of one run, in mV. A missing or garbled
# figure fails with the corner and its name.
proc lamhold::tail::judge {corner figures} {
    variable late_limit
    set late [lamhold::levels::value $figures $corner late_mv]
    set early [lamhold::levels::value $figures $corner tail5_mv]
    set band [lamhold::levels::value $figures $corner band_mv]
    set step [lamhold::levels::value $figures $corner step_mv]
    if {$band <= 0 || abs(abs($step) - 1000 * $band) > 1e-3 * abs($step)} {
        error "$corner: figures band_mv ([dict get $figures band_mv]) and step_mv ([dict get $figures step_mv]) disagree"
    }
    return [list \
        [list late $late $late_limit [expr {$late_limit - $late}]] \
        [list five $early $band [expr {$band - $early}]]]
}

proc lamhold::tail::met {rows} {
    foreach row $rows {
        if {[lindex $row 3] < 0} {
            return 0
        }
    }
    return 1
}

# A deck with its .param line of levels replaced by that of the sizes, so
# that a plain deck drives the sizer's common mode.
proc lamhold::tail::levelled {text source sizesfile} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^\.param\s+vcm=}]
    if {$index < 0} {
        error "$source: no .param line of vcm, amp and ibias"
    }
    lset lines $index [lamhold::bench::parameter_line $sizesfile]
    return [join $lines \n]
}

proc lamhold::tail::run {corner netlist {sizesfile {}}} {
    variable root
    variable bench
    if {$sizesfile eq ""} {
        set sizesfile [file join $root build sha sizes.tcl]
    }
    set folder [file join $root build tail $corner]
    set deck [levelled [lamhold::spice::deck [file join $root $bench] $netlist $corner] $bench $sizesfile]
    return [lamhold::spice::run $deck $folder]
}

# The first period from which every later value stays within tolerance of
# the last one, or the count of values if only the last does.
proc lamhold::tail::settled {values tolerance} {
    set count [llength $values]
    if {$count < 2} {
        error "expected at least two values, got $count"
    }
    set last [lindex $values end]
    for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $last) > $tolerance} {
            return [expr {$index + 1}]
        }
    }
    return 0
}

# Bias lines from start-up under clocking (benches/recovery.sp): each line
# read 0.5 ns before the end of every hold, and the periods it takes to stay
# within the tolerance of its value in the last hold.
proc lamhold::tail::recovery {corner netlist {sizesfile {}} {folder {}}} {
    variable root
    variable recovery
    if {$sizesfile eq ""} {
        set sizesfile [file join $root build sha sizes.tcl]
    }
    if {$folder eq ""} {
        set folder [file join $root build recovery $corner]
    }
    set deck [levelled [lamhold::spice::deck [file join $root [dict get $recovery bench]] $netlist $corner] \
        [dict get $recovery bench] $sizesfile]
    lamhold::spice::run $deck $folder
    return [recovered [file join $folder recovery.txt]]
}

proc lamhold::tail::recovered {file} {
    variable recovery
    dict with recovery {}
    set wave [lamhold::bench::wave $file]
    set run [dict create file $file time [lamhold::bench::column $wave time $file]]
    set lines {nout v(xdut.nout) nsw v(xdut.nsw) ibias v(ibias)}
    foreach {name vector} $lines {
        dict set run $vector [lamhold::bench::column $wave $vector $file]
    }
    set result {}
    foreach {name vector} $lines {
        set values {}
        for {set period 0} {$period < $periods} {incr period} {
            lappend values [lamhold::settling::at $run $vector [expr {($period + 1) * $clock - $before}]]
        }
        dict set result ${name}_periods [settled $values $tolerance]
        dict set result ${name}_moved_mv [expr {1e3 * ([lindex $values end] - [lindex $values 0])}]
    }
    return $result
}
