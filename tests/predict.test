source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$value against $expected"
}

# feedthrough: 150 ohm from 34.5 fF at 24 MHz is 7.8037e-4 at M, and 0.8
# of it at the output, 6.2430e-4 or -64.09 dB

test predict-1.1 {feedthrough through S1 and the hold gain} -body {
    set ratio [lamhold::predict::feedthrough {r_s1 150 c_j 34.5e-15 g_sub 0 gain 0.8} hand]
    list [near $ratio 6.24297e-4 1e-5] [format %.2f [lamhold::equations::decibels $ratio]]
} -result {1 -64.09}

test predict-1.2 {B_in conducting at the input peak raises the feedthrough} -body {
    set cut [lamhold::predict::feedthrough {r_s1 150 c_j 34.5e-15 g_sub 0 gain 0.8} hand]
    set leaking [lamhold::predict::feedthrough {r_s1 150 c_j 34.5e-15 g_sub 4e-6 gain 0.8} hand]
    format %.3f [expr {[lamhold::equations::decibels $leaking] - [lamhold::equations::decibels $cut]}]
} -result 2.017

test predict-1.3 {a missing S1 conductance fails with the key} -body {
    lamhold::predict::feedthrough {c_j 34.5e-15 g_sub 0 gain 0.8} {tt level run}
} -returnCodes error -result {tt level run: r_s1: missing}

# hold settling: 0.52 pF over 4.0 + 0.6 mS is 113.04 ps, and a full-scale
# step takes ln 1000 = 6.9078 of those to 0.1 %, 0.78088 ns

test predict-2.1 {hold settling of a full-scale step} -body {
    near [lamhold::predict::settling {gm 4e-3 gmbs 6e-4 load 0.52e-12 step 1.32 fullscale 1.32} hand] 0.780877e-9 1e-5
} -result 1

test predict-2.2 {a step inside the band settles at once} -body {
    lamhold::predict::settling {gm 4e-3 gmbs 6e-4 load 0.52e-12 step 0.0013 fullscale 1.32} hand
} -result 0.0

test predict-2.3 {a garbled gm fails with the key} -body {
    lamhold::predict::settling {gm 4mS gmbs 6e-4 load 0.52e-12 step 1.32 fullscale 1.32} hand
} -returnCodes error -result {hand: gm: expected a number, got '4mS'}

# acquisition: 1.25 V at 300 uA into 0.55 pF with gm = 4.6 mS; the follower
# takes over 65.2 mV from the end, so the slew is 0.55p * 1.1848/300u =
# 2.1721 ns, then 0.55p/4.6m * ln(65.217m/0.84m) = 0.5204 ns, 2.6925 ns in
# all inside 10 ns

# the common-mode tail of V_B1: 0.5 pC from 2 pF sags 0.25 V, 2 % of it is
# 5 mV at the output, and 2 pF over 1 mS is 2 ns, so the tail into a 1.3 mV
# band takes 2 ns x ln(5/1.3) = 2.69415 ns

test predict-2.4 {the common-mode tail of V_B1 into the band} -body {
    near [lamhold::predict::common {charge 5e-13 capacitance 2e-12 conductance 1e-3 conversion 0.02 band 1.3e-3} hand] \
        2.694148e-9 1e-5
} -result 1

test predict-2.5 {a sag whose differential error is the band takes no tail, and just past it a little} -body {
    set at [lamhold::predict::common {charge 5e-13 capacitance 2e-12 conductance 1e-3 conversion 0.02 band 5e-3} hand]
    set past [lamhold::predict::common {charge 5e-13 capacitance 2e-12 conductance 1e-3 conversion 0.02 band 4.99e-3} hand]
    list $at [near $past 4.00401e-12 1e-4]
} -result {0.0 1}

test predict-2.6 {the sense of the conversion does not change the tail} -body {
    expr {[lamhold::predict::common {charge 5e-13 capacitance 2e-12 conductance 1e-3 conversion -0.02 band 1.3e-3} hand]
        == [lamhold::predict::common {charge 5e-13 capacitance 2e-12 conductance 1e-3 conversion 0.02 band 1.3e-3} hand]}
} -result 1

test predict-2.7 {a garbled or missing conductance fails with the key} -body {
    list [catch {lamhold::predict::common {charge 5e-13 capacitance 2e-12 conductance 1mS conversion 0.02 band 1.3e-3} \
        {ss_hot level run}} message] $message \
        [catch {lamhold::predict::common {charge 5e-13 capacitance 2e-12 conductance 0 conversion 0.02 band 1.3e-3} \
        {ss_hot level run}} message] $message
} -result {1 {ss_hot level run: conductance: expected a number, got '1mS'} 1 {ss_hot level run: conductance: expected a positive number, got '0'}}

# the conversion: B_out of XP has a gain of 3/(3 + 0.6 + 0.1 + 0.05) = 0.8
# and that of XN 3/(3 + 0.9 + 0.1 + 0.05) = 0.740741 from N to OUT; 1 pF
# of C_H over C_H and 50 fF at N with the 50 fF allowance is 0.909091, so
# the conversion is 0.059259 x 0.909091 = 0.053872

proc sag_op {gmbs_xp gmbs_xn} {
    return [dict create hold_pos_vb1 2.0 acq_pos_xp_m 1.3 acq_pos_xn_m 0.5 hold_pos_b1_gm 1e-3 hold_pos_b1_gmbs 2e-4 \
        hold_pos_xp_bout_gm 3e-3 hold_pos_xp_bout_gmbs $gmbs_xp hold_pos_xp_bout_gds 1e-4 hold_pos_xp_osink_gds 5e-5 \
        hold_pos_xn_bout_gm 3e-3 hold_pos_xn_bout_gmbs $gmbs_xn hold_pos_xn_bout_gds 1e-4 hold_pos_xn_osink_gds 5e-5]
}

test predict-2.8 {the conversion is the difference of the channels' gains, in either order} -body {
    set sizes [lamhold::sizes::read tests/cases/sha.sizes.tcl]
    set one [lamhold::predict::sag $sizes [sag_op 6e-4 9e-4] 50e-15 1e-12 1.32]
    set other [lamhold::predict::sag $sizes [sag_op 9e-4 6e-4] 50e-15 1e-12 1.32]
    list [near [dict get $one conversion] 0.0538721 1e-5] [expr {[dict get $one conversion] == [dict get $other conversion]}] \
        [near [dict get $one conductance] 1.2e-3 1e-9] [near [dict get $one band] 1.32e-3 1e-9]
} -result {1 1 1 1}

test predict-2.9 {equal channels leave no tail, and the charge follows both moves of M to V_B1} -body {
    set sizes [lamhold::sizes::read tests/cases/sha.sizes.tcl]
    set figures [lamhold::predict::sag $sizes [sag_op 6e-4 6e-4] 50e-15 1e-12 1.32]
    # each M takes its junctions, the 100 fF allowance and 1 pF in series
    # with 100 fF, so the charge is that capacitance times 0.7 + 1.5 V
    set m [expr {([dict get $figures capacitance] - 1e-15 * [lamhold::gain::mim_capacitance 25 25]) / 2}]
    list [lamhold::predict::common $figures hand] [near [dict get $figures charge] [expr {2.2 * $m}] 1e-9] \
        [expr {$m > 100e-15 + 1e-12 * 100e-15 / 1.1e-12}]
} -result {0.0 1 1}

test predict-3.1 {acquisition of the largest step} -body {
    lassign [lamhold::predict::acquisition {step 1.25 span 0.84 capacitance 0.55e-12 current 300e-6 gm 4.6e-3 window 10e-9} hand] time finished
    list [near $time 2.69246e-9 1e-4] $finished
} -result {1 1}

test predict-3.2 {a sink cut to 30 uA does not finish in 10 ns} -body {
    lassign [lamhold::predict::acquisition {step 1.25 span 0.84 capacitance 0.55e-12 current 30e-6 gm 4.6e-3 window 10e-9} hand] time finished
    list [expr {$time > 20e-9}] $finished
} -result {1 0}

# the pedestal is row 5c of condition 5, whose hand case is levels-5.4 of
# tests/levels.test

# the cut of review BU5: the sized block's sink cut to one finger at ss_hot

test predict-5.1 {a sink cut to one finger leaves the acquisition unfinished at ss_hot} -body {
    set sizes [lamhold::sizes::read $block]
    dict set sizes channel sink nf 1
    set folder [run_folder predict]
    file mkdir $folder
    set channel [open $folder/cut.tcl w]
    puts $channel $sizes
    close $channel
    set netlist [lamhold::netlist::write $folder/cut.tcl $folder/cut.spice]
    set result [lamhold::predict::corner $folder/cut.tcl $netlist ss_hot $folder]
    list [dict get $result acquisition_finished] [expr {[dict get $result acquisition_ns] > 10}]
} -result {0 1}

# every figure at the three corners, as JSON

proc predicted {} {
    global predicted
    if {![info exists predicted]} {
        package require json
        set predicted [json::json2dict [exec tclsh bin/lamhold predict --json]]
    }
    return $predicted
}

test predict-6.1 {predict --json gives every figure at every corner} -body {
    set data [predicted]
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        foreach key $lamhold::predict::keys {
            if {![string is double -strict [dict get $data corners $corner $key]]} {
                lappend found $corner.$key
            }
        }
    }
    set found
} -result {}

test predict-6.2 {the THD prediction carries its 3 dB band} -body {
    dict get [predicted] bands thd_dbc
} -result 3.0

# the predictions of figures that the project measures today, against the
# supply and hold benches on the same sizes at tt

test predict-7.1 {the supply and held gain predictions at tt lie within their bands of the benches} -body {
    set result [dict get [predicted] corners tt]
    set folder [run_folder predict-benches]
    set netlist [lamhold::netlist::write $block [file join $folder sha.spice]]
    set figures [lamhold::spice::run [lamhold::spice::deck build/benches/supply.spice $netlist tt] $folder/supply]
    set supply [lamhold::spice::figure $figures idd_ma $folder/supply/run.log]

    set levels [dict get [lamhold::sizes::read $block] levels]
    set vin [expr {[dict get $levels fs_diff_vpp] / 2.0}]
    set text [lamhold::spice::deck benches/hold.sp $netlist tt]
    set line ".param vin=$vin vcm=[dict get $levels vcm_v] ibias=[dict get $levels ibias_ua]u"
    if {[regsub -line {^\.param vin=.*$} $text $line text] != 1} {
        error "benches/hold.sp: no .param vin line"
    }
    set figures [lamhold::spice::run $text $folder/hold]
    set gain [expr {[lamhold::spice::figure $figures held_v $folder/hold/run.log] / $vin}]
    puts [format "predict-7.1: supply %.3f mA against %.3f mA, held gain %.4f against %.4f" \
        [dict get $result supply_ma] $supply [dict get $result held_gain] $gain]
    list [near [dict get $result supply_ma] $supply 0.10] [near [dict get $result held_gain] $gain 0.10]
} -result {1 1}

# the pfet channel at tt

test predict-8.1 {the pfet channel gives every figure at tt, its gain and supply within their bands} -body {
    set folder [run_folder predict]
    file mkdir $folder
    set netlist [lamhold::netlist::write tests/cases/sha_pfet.sizes.tcl $folder/pfet.spice]
    set result [lamhold::predict::corner tests/cases/sha_pfet.sizes.tcl $netlist tt $folder/pfet]
    set found {}
    foreach key $lamhold::predict::keys {
        if {![string is double -strict [dict get $result $key]]} {
            lappend found $key
        }
    }
    # hold.sp -0.8519 at +1 V (function-16) and the supply bench 2.024 mA (supply-18), tt, schematic
    list $found [dict get $result acquisition_finished] [near [dict get $result held_gain] -0.8519 0.10] \
        [near [dict get $result supply_ma] 2.024 0.10] [expr {[dict get $result hd3] < 0}] \
        [expr {[dict get $result thd_dbc] > [dict get $result hd3_dbc]}]
} -result {{} 1 1 1 1 1}

cleanupTests
