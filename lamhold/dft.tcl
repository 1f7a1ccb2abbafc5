# Spectra of coherent sample records: the tone, its harmonics and the spurs

namespace eval lamhold::dft {
    # harmonics 2 up to this one count in the THD
    variable harmonics 9
}

proc lamhold::dft::gcd {a b} {
    while {$b != 0} {
        set r [expr {$a % $b}]
        set a $b
        set b $r
    }
    return $a
}

# Bin of a frequency of `index` cycles in a record of `count` samples, folded
# into 0 to count/2.
proc lamhold::dft::fold {index count} {
    set bin [expr {$index % $count}]
    if {2 * $bin > $count} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

# Bins of harmonics 2 to `last` of a tone of `cycles` in `count` samples, as
# a dict of harmonic and bin. A record that is not coherent, or in which a
# harmonic folds onto DC, the tone or another harmonic, is refused, because
# its bins cannot be told apart.
proc lamhold::dft::bins {count cycles {last {}}} {
    variable harmonics
    if {$last eq ""} {
        set last $harmonics
    }
    foreach {name value} [list count $count cycles $cycles harmonics $last] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$name: expected a whole number of 1 or more, got '$value'"
        }
    }
    if {2 * $cycles >= $count} {
        error "$cycles cycles in $count samples: the tone is at or past half the sample rate"
    }
    set divisor [gcd $count $cycles]
    if {$divisor != 1} {
        error "$cycles cycles in $count samples: gcd is $divisor, so the record is not coherent"
    }
    set tone [fold $cycles $count]
    set result [dict create]
    for {set harmonic 2} {$harmonic <= $last} {incr harmonic} {
        dict set result $harmonic [fold [expr {$harmonic * $cycles}] $count]
    }
    dict for {harmonic bin} $result {
        if {$bin == 0} {
            error "$cycles cycles in $count samples: harmonic $harmonic folds onto DC"
        }
    }
    dict for {harmonic bin} $result {
        if {$bin == $tone} {
            error "$cycles cycles in $count samples: harmonic $harmonic folds onto the tone in bin $bin"
        }
    }
    set owners [dict create]
    dict for {harmonic bin} $result {
        if {[dict exists $owners $bin]} {
            error "$cycles cycles in $count samples: harmonic $harmonic folds onto harmonic [dict get $owners $bin] in bin $bin"
        }
        dict set owners $bin $harmonic
    }
    return $result
}

# Cosine and sine sums of bins 0 to count/2 of a record by a direct DFT,
# each {real imaginary}. The phases are taken by index modulo the count, so
# a long record loses no accuracy to large arguments.
proc lamhold::dft::sums {values} {
    set count [llength $values]
    if {$count < 2} {
        error "expected 2 or more samples, got $count"
    }
    set step [expr {2 * acos(-1) / $count}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend cosines [expr {cos($step * $index)}]
        lappend sines [expr {sin($step * $index)}]
    }
    set result {}
    for {set bin 0} {2 * $bin <= $count} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach value $values {
            set real [expr {$real + $value * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $phase]}]
            set phase [expr {($phase + $bin) % $count}]
        }
        lappend result [list $real $imaginary]
    }
    return $result
}

# Amplitudes of bins 0 to count/2 of a record: the mean for DC, the peak of
# each sine above it, and half that at an even count's last bin.
proc lamhold::dft::spectrum {values} {
    set count [llength $values]
    set result {}
    set bin 0
    foreach pair [sums $values] {
        lassign $pair real imaginary
        set magnitude [expr {hypot($real, $imaginary) / $count}]
        if {$bin != 0 && 2 * $bin != $count} {
            set magnitude [expr {2 * $magnitude}]
        }
        lappend result $magnitude
        incr bin
    }
    return $result
}

proc lamhold::dft::dbc {amplitude tone} {
    if {$amplitude <= 0} {
        error "a bin holds exactly nothing, which gives no dB figure"
    }
    return [expr {20 * log10($amplitude / $tone)}]
}

# Figures of a coherent record of `cycles` tone periods: the tone's
# amplitude, each harmonic's level (hd2_dbc up), THD over harmonics 2 to 9
# at their folded bins, and SFDR, the tone over the largest other bin but
# DC, with that bin.
proc lamhold::dft::analyse {values cycles {last {}}} {
    set count [llength $values]
    set harmonic_bins [bins $count $cycles $last]
    set amplitudes [spectrum $values]
    set tone [lindex $amplitudes $cycles]
    if {$tone <= 0} {
        error "no tone in bin $cycles"
    }
    set result [dict create tone $tone]
    set power 0.0
    dict for {harmonic bin} $harmonic_bins {
        set amplitude [lindex $amplitudes $bin]
        dict set result hd${harmonic}_dbc [dbc $amplitude $tone]
        set power [expr {$power + $amplitude ** 2}]
    }
    dict set result thd_dbc [expr {10 * log10($power / $tone ** 2)}]

    set spur 0
    set largest -1.0
    for {set bin 1} {$bin < [llength $amplitudes]} {incr bin} {
        if {$bin != $cycles && [lindex $amplitudes $bin] > $largest} {
            set largest [lindex $amplitudes $bin]
            set spur $bin
        }
    }
    dict set result sfdr_db [expr {-[dbc $largest $tone]}]
    dict set result spur_bin $spur
    return $result
}

# Effective number of bits of a full-scale SNDR in dB: (SNDR - 1.76)/6.02,
# an ideal quantiser's SNR of 6.02 N + 1.76 dB read backwards.
proc lamhold::dft::enob {sndr} {
    if {![string is double -strict $sndr] || !($sndr == $sndr)} {
        error "sndr: expected a number of dB, got '$sndr'"
    }
    return [expr {($sndr - 10 * log10(1.5)) / (20 * log10(2))}]
}

# Amplitude and phase in radians of one bin of a record, from the sums of
# lamhold::dft::sums.
proc lamhold::dft::phasor {values bin} {
    set all [sums $values]
    set count [llength $values]
    if {![string is integer -strict $bin] || $bin < 1 || 2 * $bin >= $count} {
        error "bin: expected a whole number from 1 to below half of $count, got '$bin'"
    }
    lassign [lindex $all $bin] real imaginary
    return [list [expr {2 * hypot($real, $imaginary) / $count}] [expr {atan2($imaginary, $real)}]]
}
