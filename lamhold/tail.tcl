# Output tail of sha after the hold edge, from benches/tail.sp

namespace eval lamhold::tail {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench benches/tail.sp
    variable corners {tt ss_hot ff_cold}

    # movement from 10 to 40 ns after the hold edge, in mV; the 5 ns band is
    # 0.1 % of the full-scale output step, read from the run
    variable late_limit 0.2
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

proc lamhold::tail::run {corner netlist} {
    variable root
    variable bench
    set folder [file join $root build tail $corner]
    return [lamhold::spice::run [lamhold::spice::deck [file join $root $bench] $netlist $corner] $folder]
}
