source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::lamhold::equations::*

# value within a relative band of a hand figure, or both figures
proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$value against $expected"
}

# gain error: 0.5 pF against 50 fF loses 50/550 of the signal

test equations-1.1 {gain error of C_H against C_PY} -body {
    near [gain_error 500 50] 0.0909090909 1e-9
} -result 1

test equations-1.2 {no parasitic, no error} -body {
    gain_error 0.5e-12 0
} -result 0.0

test equations-1.3 {a parasitic just below zero fails} -body {
    gain_error 500 -1e-12
} -returnCodes error -result {gain_error: c_py: expected 0 or more, got -1e-12}

test equations-1.4 {a zero C_H fails} -body {
    gain_error 0 50
} -returnCodes error -result {gain_error: c_h: expected more than 0, got 0}

test equations-1.5 {a non-numeric C_H fails} -body {
    gain_error 0.5p 50
} -returnCodes error -result {gain_error: c_h: expected a finite number, got '0.5p'}

test equations-1.6 {an empty C_PY is missing} -body {
    gain_error 500 {}
} -returnCodes error -result {gain_error: c_py: missing}

# feedthrough: the figures of Section V-A of the bipolar paper, 80 + 50 ohm
# with 20 fF at 50 MHz, 130 * 20e-15 * 2 pi * 50e6 = 8.168e-4, about -62 dB

test equations-2.1 {feedthrough of the bipolar paper's example} -body {
    list [near [feedthrough 80 0.02 20e-15 50e6] 8.1681409e-4 1e-7] \
        [format %.2f [decibels [feedthrough 80 0.02 20e-15 50e6]]]
} -result {1 -61.76}

test equations-2.2 {feedthrough rises with frequency, 6 dB for twice the frequency} -body {
    format %.3f [expr {[decibels [feedthrough 150 0.004 30e-15 48e6]] - [decibels [feedthrough 150 0.004 30e-15 24e6]]}]
} -result 6.021

test equations-2.3 {|H| just under 0.1 is computed} -body {
    set frequency [expr {0.1 * (1 - 1e-6) / (130 * 20e-15 * 2 * acos(-1))}]
    near [feedthrough 80 0.02 20e-15 $frequency] 0.1 1e-5
} -result 1

test equations-2.4 {|H| just over 0.1 is refused} -body {
    set frequency [expr {0.1 * (1 + 1e-6) / (130 * 20e-15 * 2 * acos(-1))}]
    feedthrough 80 0.02 20e-15 $frequency
} -returnCodes error -match glob -result {feedthrough: frequency: |H| = 0.1 is not far below the pole*}

test equations-2.5 {a zero gm fails} -body {
    feedthrough 80 0 20e-15 50e6
} -returnCodes error -result {feedthrough: gm: expected more than 0, got 0}

test equations-2.6 {a negative junction capacitance fails} -body {
    feedthrough 80 0.02 -20e-15 50e6
} -returnCodes error -result {feedthrough: c_j: expected 0 or more, got -20e-15}

test equations-2.7 {a missing frequency fails with the names of the arguments} -body {
    feedthrough 80 0.02 20e-15
} -returnCodes error -result {wrong # args: should be "feedthrough r_m gm c_j frequency"}

test equations-2.8 {zero has no value in dB} -body {
    decibels 0
} -returnCodes error -result {decibels: ratio: 0 has no value in dB}

# a held node: 150 ohm from 34.5 fF at 24 MHz is 150 * 5.2025e-6 = 7.8037e-4,
# and 4e-6 S of subthreshold conduction adds in quadrature to 9.8437e-4

test equations-2.9 {feedthrough to a node held through S1} -body {
    list [near [feedthrough_node 150 34.5e-15 0 24e6] 7.80372e-4 1e-5] \
        [near [feedthrough_node 150 34.5e-15 4e-6 24e6] 9.84368e-4 1e-5]
} -result {1 1}

test equations-2.10 {a negative conductance fails} -body {
    feedthrough_node 150 34.5e-15 -1e-9 24e6
} -returnCodes error -result {feedthrough_node: g_sub: expected 0 or more, got -1e-9}

# HD3: c0 = 36.7 fF and alpha2 = +0.029 /V^2 at C_H = 0.5 pF and 0.5 V peak,
# 0.029/12 * 36.7/500 * 0.25 = 4.4346e-5, -87.06 dB, in antiphase

test equations-3.1 {HD3 of the review's figures} -body {
    set ratio [hd3 0.029 36.7 500 0.5]
    list [near $ratio -4.434583e-5 1e-6] [format %.2f [decibels $ratio]]
} -result {1 -87.06}

test equations-3.2 {a negative alpha2 puts the harmonic in phase} -body {
    near [hd3 -0.029 36.7 500 0.5] 4.434583e-5 1e-6
} -result 1

test equations-3.3 {twice alpha2 is 6 dB more and twice the amplitude 12 dB} -body {
    set base [decibels [hd3 0.029 36.7 500 0.5]]
    list [format %.3f [expr {[decibels [hd3 0.058 36.7 500 0.5]] - $base}]] \
        [format %.3f [expr {[decibels [hd3 0.029 36.7 500 1.0]] - $base}]]
} -result {6.021 12.041}

test equations-3.4 {C0 just under C_H is computed} -body {
    near [hd3 0.029 499.999 500 0.5] [expr {-0.029 / 12 * 499.999 / 500 * 0.25}] 1e-12
} -result 1

test equations-3.5 {C0 equal to C_H is refused} -body {
    hd3 0.029 500 500 0.5
} -returnCodes error -result {hd3: c0: eq. 7 needs C0 well below C_H, got C0 = 500 and C_H = 500}

test equations-3.6 {a negative amplitude fails} -body {
    hd3 0.029 36.7 500 -0.5
} -returnCodes error -result {hd3: amplitude: expected 0 or more, got -0.5}

test equations-3.7 {a garbled alpha2 fails} -body {
    hd3 0.029/V2 36.7 500 0.5
} -returnCodes error -result {hd3: alpha2: expected a finite number, got '0.029/V2'}

# with C_H + C0 kept: 36.7 * 500^2/536.7^3 = 0.059349, against 36.7/500 =
# 0.0734, so -1.85 dB from eq. 7

test equations-3.8 {HD3 with C_H + C0 kept is (C_H/(C_H + C0))^3 of eq. 7} -body {
    set ratio [hd3_divided 0.029 36.7 500 0.5]
    list [near $ratio [expr {-0.029 / 12 * 0.0593487 * 0.25}] 1e-5] \
        [format %.2f [expr {[decibels $ratio] - [decibels [hd3 0.029 36.7 500 0.5]]}]]
} -result {1 -1.85}

test equations-3.9 {a negative C0 fails} -body {
    hd3_divided 0.029 -1 500 0.5
} -returnCodes error -result {hd3_divided: c0: expected 0 or more, got -1}

# kT/C: 1.380649e-23 * 300.15 / 0.5e-12 = 8.2880e-9 V^2, 91.04 uV, and
# 128.75 uV for two channels

test equations-4.1 {kT/C of 0.5 pF at 27 C} -body {
    list [near [kt_noise 0.5e-12 300.15] 91.038651e-6 1e-7] \
        [near [kt_noise_differential 0.5e-12 300.15] 128.748095e-6 1e-7]
} -result {1 1}

test equations-4.2 {four times the capacitance halves the noise} -body {
    format %.6f [expr {[kt_noise 2e-12 300.15] / [kt_noise 0.5e-12 300.15]}]
} -result 0.500000

test equations-4.3 {a zero capacitance fails} -body {
    kt_noise 0 300.15
} -returnCodes error -result {kt_noise: capacitance: expected more than 0, got 0}

test equations-4.4 {a temperature in C below zero fails} -body {
    kt_noise_differential 0.5e-12 -40
} -returnCodes error -result {kt_noise_differential: temperature: expected more than 0, got -40}

test equations-4.5 {NaN is not a temperature} -body {
    kt_noise 0.5e-12 nan
} -returnCodes error -result {kt_noise: temperature: expected a finite number, got 'nan'}

# N-bit settling: 10 bits need tau2/tau1 > 11 ln 2 = 7.6246

test equations-5.1 {ratio for 10 bits} -body {
    near [settling_ratio 10] 7.624618986 1e-9
} -result 1

test equations-5.2 {just over the ratio settles} -body {
    settles [expr {11 * log(2) * (1 + 1e-9)}] 10
} -result 1

test equations-5.3 {just under the ratio does not} -body {
    settles [expr {11 * log(2) * (1 - 1e-9)}] 10
} -result 0

test equations-5.4 {exactly the ratio does not, the inequality being strict} -body {
    settles [expr {11 * log(2)}] 10
} -result 0

test equations-5.5 {a fractional bit count fails} -body {
    settling_ratio 9.5
} -returnCodes error -result {settling_ratio: bits: expected a whole number of 1 or more, got 9.5}

test equations-5.6 {zero bits fail} -body {
    settles 8 0
} -returnCodes error -result {settles: bits: expected a whole number of 1 or more, got 0}

# bandwidth: a first-order step rises from 10 to 90 % in tau ln 9, so
# t_r = 2.1972 ns has w = 1e9 rad/s, 159.15 MHz

test equations-6.1 {bandwidth of an RC of 1 ns from its rise time} -body {
    set rise [expr {1e-9 * log(9)}]
    list [near [bandwidth $rise] 1e9 1e-12] [near [bandwidth_hz $rise] 159.154943e6 1e-8]
} -result {1 1}

test equations-6.2 {ln 9 agrees with the paper's 2.20 and 0.35 within 0.2 %} -body {
    list [near [bandwidth 1e-9] 2.20e9 0.002] [near [bandwidth_hz 1e-9] 0.35e9 0.002]
} -result {1 1}

test equations-6.3 {a zero rise time fails} -body {
    bandwidth_hz 0
} -returnCodes error -result {bandwidth_hz: rise: expected more than 0, got 0}

test equations-6.4 {a rise time with its unit fails} -body {
    bandwidth 1ns
} -returnCodes error -result {bandwidth: rise: expected a finite number, got '1ns'}

# rise time of a sampled RC (eq. 10): at tau2 = 1.5 tau1 the held signal is
# S = 1 - e^-1.5 = 0.776870, and t_r = tau1 ln((1 - 0.1 S)/(1 - 0.9 S))
# = tau1 ln(0.922313/0.300817) = 1.120382 tau1

test equations-7.1 {rise time at tau2 = 1.5 tau1} -body {
    near [rise_time 1e-9 1.5e-9] 1.120382e-9 1e-6
} -result 1

test equations-7.2 {a long aperture gives the RC's own rise time} -body {
    near [rise_time 1e-9 1e-7] [expr {1e-9 * log(9)}] 1e-12
} -result 1

test equations-7.3 {the aperture inverts the rise time} -body {
    near [aperture 1e-9 [rise_time 1e-9 1.5e-9]] 1.5e-9 1e-9
} -result 1

test equations-7.4 {a rise time just under tau1 ln 9 needs a long aperture} -body {
    expr {[aperture 1e-9 [expr {1e-9 * log(9) * (1 - 1e-6)}]] > 10e-9}
} -result 1

test equations-7.5 {a rise time of tau1 ln 9 has no aperture} -body {
    aperture 1e-9 [expr {1e-9 * log(9)}]
} -returnCodes error -match glob -result {aperture: rise: t_r = * s is not below tau1 ln 9 = * s, which no aperture reaches}

test equations-7.6 {a negative aperture fails} -body {
    rise_time 1e-9 -1e-9
} -returnCodes error -result {rise_time: tau2: expected more than 0, got -1e-9}

test equations-7.7 {a missing tau1 fails} -body {
    aperture {} 1e-9
} -returnCodes error -result {aperture: tau1: missing}

# the two optima of the time-constant paper

test equations-8.1 {non-zero root of 2x + 1 = e^x} -body {
    set x [strobe_root]
    list [format %.2f $x] [expr {abs(2 * $x + 1 - exp($x)) < 1e-13}]
} -result {1.26 1}

test equations-8.2 {a start below ln 2 finds the zero root and fails} -body {
    strobe_root 0.5
} -returnCodes error -match glob -result {strobe_root: start: the iteration from 0.5 found the root *, not the non-zero one}

test equations-8.3 {tau2/tau1 of the constant-bandwidth optimum is 1.50} -body {
    format %.2f [strobe_optimum]
} -result 1.50

test equations-8.4 {the optimum lies where the SNR at a fixed rise time is greatest} -body {
    # SNR goes as sqrt(tau1) (1 - e^(-tau2/tau1)) at t_r = 1
    set snr {apply {{ratio} {
        set tau1 [expr {1.0 / [lamhold::equations::rise_time 1.0 $ratio]}]
        expr {sqrt($tau1) * (1 - exp(-$ratio))}
    }}}
    set best [{*}$snr [strobe_optimum]]
    list [expr {[{*}$snr 1.45] < $best}] [expr {[{*}$snr 1.55] < $best}]
} -result {1 1}

test equations-8.5 {a start far from the optimum does not converge and fails} -body {
    strobe_optimum 3
} -returnCodes error -match glob -result {strobe_optimum: start: no convergence from 3 in 50 steps*}

test equations-8.6 {an equation without a real root fails} -body {
    newton square {apply {{x} {expr {$x * $x + 1}}}} {apply {{x} {expr {2 * $x}}}} 0.5
} -returnCodes error -match glob -result {square: start: no convergence from 0.5 in 50 steps*}

test equations-8.7 {a zero slope fails} -body {
    newton square {apply {{x} {expr {$x * $x + 1}}}} {apply {{x} {expr {2 * $x}}}} 0
} -returnCodes error -result {square: start: the iteration from 0 left the range of the equation at step 1}

test equations-8.8 {a non-numeric start fails} -body {
    strobe_root two
} -returnCodes error -result {strobe_root: start: expected a finite number, got 'two'}

test equations-8.9 {a start with a unit fails} -body {
    strobe_optimum 1ns
} -returnCodes error -result {strobe_optimum: start: expected a finite number, got '1ns'}

# acquisition: 1.2 V at 300 uA into 0.8 pF with gm = 3 mS. The follower
# takes over 0.1 V from the end, so the slew is 0.8p * 1.1/300u = 2.9333 ns,
# then 0.8p/3m * ln(0.1/0.001) = 1.2280 ns to 0.1 % of 1 V

test equations-9.1 {acquisition of the largest step} -body {
    set time [acquisition 1.2 1.0 0.8e-12 300e-6 3e-3]
    list [near [dict get $time slew] 2.933333e-9 1e-6] [near [dict get $time settle] 1.228045e-9 1e-6] \
        [near [dict get $time total] 4.161379e-9 1e-6]
} -result {1 1 1}

test equations-9.2 {a step inside the linear range does not slew} -body {
    set time [acquisition 0.05 1.0 0.8e-12 300e-6 3e-3]
    list [dict get $time slew] [near [dict get $time settle] [expr {0.8e-12 / 3e-3 * log(50)}] 1e-12]
} -result {0.0 1}

test equations-9.3 {a step just inside the band needs no time} -body {
    dict get [acquisition 0.000999 1.0 0.8e-12 300e-6 3e-3] total
} -result 0.0

test equations-9.4 {a step just outside the band settles} -body {
    expr {[dict get [acquisition 0.001001 1.0 0.8e-12 300e-6 3e-3] total] > 0}
} -result 1

# a tenth of the current also narrows the linear range to 0.01 V, so the
# slew grows by 10 * 1.19/1.1

test equations-9.5 {a tenth of the sink current slews 10.818 times as long} -body {
    set full [acquisition 1.2 1.0 0.8e-12 300e-6 3e-3]
    set cut [acquisition 1.2 1.0 0.8e-12 30e-6 3e-3]
    format %.4f [expr {[dict get $cut slew] / [dict get $full slew]}]
} -result 10.8182

test equations-9.6 {a cut sink fails} -body {
    acquisition 1.2 1.0 0.8e-12 0 3e-3
} -returnCodes error -result {acquisition: current: expected more than 0, got 0}

cleanupTests
