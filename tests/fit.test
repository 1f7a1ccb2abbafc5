source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes $block
set levels [dict get [lamhold::sizes::read $sizes] levels]

# bands given in the design notes
set hand_band 0.10
set total_band 0.05
set extracted_band 0.15

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$value against $expected"
}

# a file of the given text under the run folder
proc case_file {name text} {
    set folder [run_folder fit]
    file mkdir $folder
    set file [file join $folder $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# the fit of a netlist at tt, run once for every case
proc fitted {netlist} {
    global levels fits
    if {![info exists fits($netlist)]} {
        set fits($netlist) [lamhold::fit::fit $netlist tt $levels [run_folder fit/[file rootname [file tail [file dirname $netlist]]]]]
    }
    return $fits($netlist)
}

# regression: points of -1 + 2x - 0.5x^2 + 0.25x^3 give those coefficients

test fit-1.1 {a cubic through exact points} -body {
    set xs [lamhold::fit::spread -1 1 9]
    set ys [lmap x $xs {expr {-1 + 2 * $x - 0.5 * $x * $x + 0.25 * $x * $x * $x}}]
    set result [lamhold::fit::regress $xs $ys 3]
    list {*}[lmap value [dict get $result coefficients] {format %.9f $value}] \
        [expr {[dict get $result rms] < 1e-12}]
} -result {-1.000000000 2.000000000 -0.500000000 0.250000000 1}

test fit-1.2 {a residual of +-1e-3 on alternate points of a line} -body {
    # the alternation tilts the line by -3e-3/17.5 = -1.714e-4 and leaves
    # sqrt((6e-6 - 9e-6/17.5)/6) = 9.56e-4 rms
    set xs {0 1 2 3 4 5}
    set ys {0.001 0.999 2.001 2.999 4.001 4.999}
    set result [lamhold::fit::regress $xs $ys 1]
    lassign [dict get $result coefficients] intercept slope
    list [format %.6f $slope] [format %.3e [dict get $result rms]]
} -result {0.999829 9.562e-04}

test fit-1.3 {four points cannot give a cubic a residual} -body {
    lamhold::fit::regress {0 1 2 3} {0 1 8 27} 3
} -returnCodes error -result {regress: 4 points cannot give a residual for degree 3}

test fit-1.4 {unequal lists fail} -body {
    lamhold::fit::regress {0 1 2 3 4} {0 1 2 3} 1
} -returnCodes error -result {regress: 5 abscissas for 4 values}

test fit-1.5 {repeated abscissas fix no slope} -body {
    lamhold::fit::regress {1 1 1 1} {0 1 2 3} 1
} -returnCodes error -result {regress: the points do not fix every coefficient}

# HD3 from held values: held = -2u + e3 u^3 gives e3/(4 * -2)

test fit-2.1 {a positive cubic against an inverted fundamental is in antiphase} -body {
    set us [lamhold::fit::spread -1 1 21]
    set held [lmap u $us {expr {-2 * $u + 1e-3 * $u * $u * $u}}]
    format %.6e [lindex [lamhold::fit::harmonic $us $held test] 0]
} -result -1.250000e-04

test fit-2.2 {a negative cubic against an inverted fundamental is in phase} -body {
    set us [lamhold::fit::spread -1 1 21]
    set held [lmap u $us {expr {-2 * $u - 1e-3 * $u * $u * $u}}]
    format %.6e [lindex [lamhold::fit::harmonic $us $held test] 0]
} -result 1.250000e-04

test fit-2.3 {held values that do not follow the input fail} -body {
    lamhold::fit::harmonic {-1 -0.5 0 0.5 1} {0.7 0.7 0.7 0.7 0.7} run.log
} -returnCodes error -result {run.log: held: the regression found no first-order term}

test fit-2.4 {held values without a cubic give no third harmonic} -body {
    set us {-1 -0.5 0 0.5 1}
    expr {abs([lindex [lamhold::fit::harmonic $us [lmap u $us {expr {-2.0 * $u}}] run.log] 0]) < 1e-15}
} -result 1

# netlists the fit cannot read

test fit-3.1 {a missing netlist fails with its name} -body {
    lamhold::fit::probe build/tests/fit/none.spice
} -returnCodes error -result {build/tests/fit/none.spice: netlist: cannot be read}

test fit-3.2 {a netlist without sha fails} -body {
    set file [case_file other.spice ".subckt other a b\nR1 a b 1k\n.ends other\n"]
    lamhold::fit::probe $file
} -returnCodes error -match glob -result {*other.spice: sha: no .subckt sha}

test fit-3.3 {a sha without its hold nodes fails naming the net} -body {
    set file [case_file bare.spice ".subckt sha VDD VSS INP INN OUTP OUTN CLK IBIAS\nR1 INP INN 1k\n.ends sha\n"]
    lamhold::fit::probe $file
} -returnCodes error -match glob -result {*bare.spice: xp_n: no such net in sha}

test fit-3.4 {a continuation line first fails} -body {
    set file [case_file garbled.spice "+ R1 a b 1k\n.subckt sha a b\n.ends sha\n"]
    lamhold::fit::probe $file
} -returnCodes error -match glob -result {*garbled.spice: line: a continuation line opens the file}

test fit-3.5 {a .subckt without .ends fails} -body {
    set file [case_file open.spice ".subckt sha a b\nR1 a b 1k\n"]
    lamhold::fit::probe $file
} -returnCodes error -match glob -result {*open.spice: sha: no .ends}

test fit-3.6 {an instance with the wrong net count fails} -body {
    set file [case_file count.spice ".subckt inner a b\nR1 a b 1k\n.ends inner\n.subckt sha a b c\nX1 a b c inner\n.ends sha\n"]
    lamhold::fit::probe $file
} -returnCodes error -match glob -result {*count.spice: X1: 3 nets for the 2 ports of inner}

test fit-3.7 {the schematic is written out flat with the hold nodes as ports} -body {
    set probe [lamhold::fit::probe build/netlist/sha.spice]
    list [lindex [split $probe \n] 0] [regexp -line {^XBIN_xp VDD IN?P? xp_m } $probe] \
        [regexp -nocase {sha_channel|sha_bias|sha_phases} $probe]
} -result {{.subckt sha_probe VDD VSS INP INN OUTP OUTN CLK IBIAS xp_n xn_n xp_m xn_m} 1 0}

# the stand-in with known capacitors, at the hold level it was built about

test fit-4.1 {the fit returns the alphas of the stand-in} -body {
    set sweep [dict create p [lamhold::fit::spread 2.3 3.1 9] n [lamhold::fit::spread 2.3 3.1 9]]
    set result [lamhold::fit::capacitance tests/cases/fit_stub.spice tt $levels {p 2.7 n 2.7} $sweep \
        [run_folder fit/stub]]
    list {*}[lmap key {c0 alpha1 alpha2} {format %.6g [dict get $result p $key]}] \
        {*}[lmap key {c0 alpha1} {format %.6g [dict get $result n $key]}] \
        [expr {abs([dict get $result n alpha2]) < 1e-9}] [format %.6g [dict get $result c_h]]
} -result {4e-14 0.2 0.08 3e-14 -0.1 1 5e-13}

test fit-4.2 {four levels of N are too few} -body {
    set sweep [dict create p {2.4 2.6 2.8 3.0} n [lamhold::fit::spread 2.3 3.1 9]]
    lamhold::fit::capacitance tests/cases/fit_stub.spice tt $levels {p 2.7 n 2.7} $sweep [run_folder fit/few]
} -returnCodes error -match glob -result {*capacitance/run.log: sweep: 4 levels of N in channel p, fewer than 5}

test fit-4.3 {a failed ngspice run fails} -body {
    set file [case_file broken.spice [string map {"CHP xp_n xp_m 0.5p" "XHP xp_n xp_m nokit_cap"} \
        [read [open tests/cases/fit_stub.spice]]]]
    set sweep [dict create p [lamhold::fit::spread 2.3 3.1 9] n [lamhold::fit::spread 2.3 3.1 9]]
    lamhold::fit::capacitance $file tt $levels {p 2.7 n 2.7} $sweep [run_folder fit/broken]
} -returnCodes error -match glob -result {*deck.sp*}

# the block at tt, schematic and extracted

# hand sum of the N node from the hold bench at zero input
proc hand_sum {} {
    global sizes levels
    set folder [run_folder fit/hold]
    set text [lamhold::spice::deck benches/hold.sp build/netlist/sha.spice tt]
    regsub -line {^\.param vin=.*$} $text ".param vin=0 vcm=[dict get $levels vcm_v] ibias=[dict get $levels ibias_ua]u" text
    set figures [lamhold::spice::run $text $folder]
    return [lamhold::gain::predict $sizes $figures $folder/run.log]
}

test fit-5.1 {C0 of the schematic against the hand sum of the N node} -body {
    near [expr {1e15 * [dict get [fitted build/netlist/sha.spice] c0]}] [dict get [hand_sum] c_n] $hand_band
} -result 1

test fit-5.2 {C_N of the schematic against C_H and the hand sum} -body {
    set hand [hand_sum]
    near [expr {1e15 * [dict get [fitted build/netlist/sha.spice] total]}] \
        [expr {[dict get $hand c_h] + [dict get $hand c_n]}] $total_band
} -result 1

test fit-5.3 {both channels of the schematic fit alike} -body {
    set result [fitted build/netlist/sha.spice]
    near [dict get $result p alpha2] [dict get $result n alpha2] 1e-6
} -result 1

test fit-5.4 {the quadratic leaves under 0.1 % of C0} -body {
    set result [fitted build/netlist/sha.spice]
    expr {[dict get $result p residual] < 1e-3 && [dict get $result n residual] < 1e-3}
} -result 1

# The extracted wiring adds linear capacitance, which raises c0 and lowers
# alpha2 in proportion, so the two netlists are compared on c2 = alpha2 c0.
test fit-5.5 {c2 of the extracted netlist against the schematic} -body {
    set schematic [fitted build/netlist/sha.spice]
    set extracted [fitted build/pex/sha.spice]
    near [expr {[dict get $extracted alpha2] * [dict get $extracted c0]}] \
        [expr {[dict get $schematic alpha2] * [dict get $schematic c0]}] $extracted_band
} -result 1

test fit-5.6 {the extracted netlist has more capacitance at N} -body {
    expr {[dict get [fitted build/pex/sha.spice] c0] > [dict get [fitted build/netlist/sha.spice] c0]}
} -result 1

# the sampling core of the schematic, driven at M

proc core {} {
    global levels core
    if {![info exists core]} {
        set core [lamhold::fit::hd3 build/netlist/sha.spice tt $levels [run_folder fit/core]]
    }
    return $core
}

test fit-6.1 {HD3 of the schematic core against eq. 7 within 3 dB, same sign, resolved} -body {
    set result [core]
    set error [dict get $result hd3_error_db]
    list [expr {abs($error) <= 3 ? 1 : $error}] [dict get $result hd3_sign_agree] \
        [expr {[dict get $result hd3_stderr_db] < [dict get $result hd3_predicted_db] - 10}]
} -result {1 1 1}

# The same core on our own extraction. signoff's extraction of the sized
# block runs it, while ngspice stops at the hold edge on this one.

test fit-6.5 {the sampling core of the make extract netlist runs through every level} -body {
    set result [lamhold::fit::hd3 build/pex/sha.spice tt $levels [run_folder fit/core_extracted]]
    dict get $result hd3_sign_agree
} -result 1

# the regression against a held-sample DFT of a coherent cosine, 5 cycles
# in 51 samples

test fit-6.2 {the held-sample DFT gives the HD3 of the regression within 0.2 dB and with its sign} -body {
    set dft [lamhold::fit::dft_hd3 build/netlist/sha.spice tt $levels [run_folder fit/dft] 51 5]
    set measured [dict get [core] measured]
    set apart [expr {[lamhold::equations::decibels [dict get $dft hd3]] - [lamhold::equations::decibels $measured]}]
    list [expr {abs($apart) <= 0.2 ? 1 : $apart}] [expr {[dict get $dft hd3] * $measured > 0}]
} -result {1 1}

test fit-6.3 {a DFT bin of a cosine of 5 cycles in 51 samples is 51/2 and real} -body {
    set values [lmap index [lamhold::fit::spread 0 50 51] {expr {cos(2 * acos(-1) * 5 * $index / 51)}}]
    lassign [lamhold::fit::bin $values 5] real imaginary
    list [format %.9f $real] [expr {abs($imaginary) < 1e-9}] [expr {abs([lindex [lamhold::fit::bin $values 15] 0]) < 1e-9}]
} -result {25.500000000 1 1}

test fit-6.4 {6 cycles in 51 samples are not coherent} -body {
    lamhold::fit::dft_hd3 build/netlist/sha.spice tt $levels [run_folder fit/dft] 51 6
} -returnCodes error -result {lamhold::fit: cycles: 6 cycles in 51 samples are not coherent below the third harmonic}

cleanupTests
