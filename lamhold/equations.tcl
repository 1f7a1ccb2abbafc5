# Design equations of the sampler, each with its units. A value outside an
# equation's range is an error that names the argument, never a number.

namespace eval lamhold::equations {
    namespace export gain_error feedthrough feedthrough_node decibels hd3 hd3_divided kt_noise kt_noise_differential \
        settling_ratio settles bandwidth bandwidth_hz rise_time aperture newton \
        strobe_root strobe_optimum acquisition

    variable boltzmann 1.380649e-23

    # Newton iteration: a fixed count, and the step that ends it relative
    # to the root
    variable iterations 50
    variable tolerance 1e-14

    # settling band of acquisition, relative to the full-scale step
    variable accuracy 1e-3
}

proc lamhold::equations::fail {function name message} {
    return -code error -errorcode [list LAMHOLD EQUATIONS $name] "$function: $name: $message"
}

# Checks the caller's arguments, given as pairs of name and range (any,
# positive, nonnegative or count).
proc lamhold::equations::require {function args} {
    foreach {name range} $args {
        upvar 1 $name value
        if {$value eq ""} {
            fail $function $name missing
        }
        if {![string is double -strict $value] || [catch {expr {abs(double($value))}} magnitude]
                || $magnitude > 1.7976931348623157e308} {
            fail $function $name "expected a finite number, got '$value'"
        }
        switch -- $range {
            positive {
                if {$value <= 0} {
                    fail $function $name "expected more than 0, got $value"
                }
            }
            nonnegative {
                if {$value < 0} {
                    fail $function $name "expected 0 or more, got $value"
                }
            }
            count {
                if {![string is entier -strict $value] || $value < 1} {
                    fail $function $name "expected a whole number of 1 or more, got $value"
                }
            }
        }
    }
}

# Gain error of the hold, dimensionless: the held gain is -C_H/(C_H + C_PY)
# (bipolar SHA paper, Appendix, eq. 4), so C_PY/(C_H + C_PY) of the signal
# is lost. Both capacitances in one unit.
proc lamhold::equations::gain_error {c_h c_py} {
    require gain_error c_h positive c_py nonnegative
    return [expr {double($c_py) / ($c_h + $c_py)}]
}

# Hold-mode feedthrough |H(jw)| = (R_M + 1/gm) C_j w, V/V (bipolar SHA
# paper, Section V-A, eq. 1), with R_M in ohm, gm in S, C_j in F and the
# frequency in Hz.
proc lamhold::equations::feedthrough {r_m gm c_j frequency} {
    require feedthrough r_m nonnegative gm positive c_j nonnegative frequency nonnegative
    set magnitude [expr {($r_m + 1.0 / $gm) * $c_j * 2 * acos(-1) * $frequency}]

    # eq. 1 is the high-pass well below its pole only
    if {$magnitude > 0.1} {
        fail feedthrough frequency "|H| = [format %.4g $magnitude] is not far below the pole of the high-pass, so eq. 1 does not hold"
    }
    return $magnitude
}

# Feedthrough to a node held through r_m (ohm) from a source coupled by C_j
# (F) and a conductance g_sub (S) in parallel, r_m |g_sub + jwC_j|, V/V,
# at the frequency in Hz. It is eq. 1 with the shunt's 1/gm left out and
# a conducting input device added.
proc lamhold::equations::feedthrough_node {r_m c_j g_sub frequency} {
    require feedthrough_node r_m nonnegative c_j nonnegative g_sub nonnegative frequency nonnegative
    set magnitude [expr {$r_m * hypot($g_sub, $c_j * 2 * acos(-1) * $frequency)}]
    if {$magnitude > 0.1} {
        fail feedthrough_node r_m "|H| = [format %.4g $magnitude] is not far below one, so the node is not held"
    }
    return $magnitude
}

# A ratio in dB.
proc lamhold::equations::decibels {ratio} {
    require decibels ratio any
    if {$ratio == 0} {
        fail decibels ratio "0 has no value in dB"
    }
    return [expr {20 * log10(abs($ratio))}]
}

# Signed HD3, the third harmonic over the fundamental of the differential
# held output, dimensionless, for alpha2 in 1/V^2 about the hold operating
# point, C0 and C_H in one unit and the amplitude A in V peak on each side
# (bipolar SHA paper, Appendix, eq. 7). Eq. 6 gives -2A cos(wt) plus
# (2/3) alpha2 (C0/C_H) A^3 cos^3(wt), so the harmonic is in antiphase with
# the fundamental for a positive alpha2 and the sign is minus that of alpha2.
proc lamhold::equations::hd3 {alpha2 c0 c_h amplitude} {
    require hd3 alpha2 any c0 nonnegative c_h positive amplitude nonnegative
    if {$c0 >= $c_h} {
        fail hd3 c0 "eq. 7 needs C0 well below C_H, got C0 = $c0 and C_H = $c_h"
    }
    return [expr {-$alpha2 / 12.0 * $c0 / $c_h * $amplitude * $amplitude}]
}

# The same harmonic with C_H + C0 carried through eq. 5 in place of C_H,
# -(alpha2/12) C0 C_H^2/(C_H + C0)^3 A^2, for a C0 that is not small.
proc lamhold::equations::hd3_divided {alpha2 c0 c_h amplitude} {
    require hd3_divided alpha2 any c0 nonnegative c_h positive amplitude nonnegative
    return [expr {-$alpha2 / 12.0 * $c0 * $c_h * $c_h / pow($c_h + $c0, 3) * $amplitude * $amplitude}]
}

# Sampled thermal noise kT/C, V rms, for C in F and T in K (the time-constant
# paper, Section 2.2), once per sampling event.
proc lamhold::equations::kt_noise {capacitance temperature} {
    variable boltzmann
    require kt_noise capacitance positive temperature positive
    return [expr {sqrt($boltzmann * $temperature / $capacitance)}]
}

# The same for the differential output of two channels, each sampling on C,
# V rms.
proc lamhold::equations::kt_noise_differential {capacitance temperature} {
    require kt_noise_differential capacitance positive temperature positive
    return [expr {sqrt(2.0) * [kt_noise $capacitance $temperature]}]
}

# Least tau2/tau1 for N-bit settling, (N + 1) ln 2 (the time-constant paper,
# Section 3.1).
proc lamhold::equations::settling_ratio {bits} {
    require settling_ratio bits count
    return [expr {($bits + 1) * log(2)}]
}

# 1 when an aperture of tau2/tau1 settles to N bits, 0 otherwise.
proc lamhold::equations::settles {ratio bits} {
    require settles ratio positive bits count
    return [expr {$ratio > [settling_ratio $bits]}]
}

# Bandwidth of a first-order system from its 10 to 90 % rise time t_r in s,
# as an angular frequency in rad/s. The time-constant paper (Section V,
# eq. 9) rounds ln 9 to 2.20.
proc lamhold::equations::bandwidth {rise} {
    require bandwidth rise positive
    return [expr {log(9) / $rise}]
}

# The same in Hz, 0.35/t_r.
proc lamhold::equations::bandwidth_hz {rise} {
    require bandwidth_hz rise positive
    return [expr {[bandwidth $rise] / (2 * acos(-1))}]
}

# 10 to 90 % rise time in s of an RC of tau1 sampled for an aperture tau2,
# both in s (the time-constant paper, Section V, eq. 10).
proc lamhold::equations::rise_time {tau1 tau2} {
    require rise_time tau1 positive tau2 positive
    set signal [expr {1 - exp(-double($tau2) / $tau1)}]
    return [expr {$tau1 * log((1 - 0.1 * $signal) / (1 - 0.9 * $signal))}]
}

# Aperture tau2 in s that gives the rise time t_r at tau1, both in s (the
# time-constant paper, Section V, eq. 11, whose exponent reads +t_r/tau1).
# No aperture is slower than tau1 ln 9, the rise time of the bare RC.
proc lamhold::equations::aperture {tau1 rise} {
    require aperture tau1 positive rise positive
    if {$rise >= $tau1 * log(9)} {
        fail aperture rise "t_r = $rise s is not below tau1 ln 9 = [expr {$tau1 * log(9)}] s, which no aperture reaches"
    }
    set growth [expr {exp(double($rise) / $tau1)}]
    return [expr {-$tau1 * log(1 - 10 * (1 - $growth) / (1 - 9 * $growth))}]
}

# Newton iteration from start on the commands function and derivative, each
# called with x, for the equation named. It ends when a step falls below the
# tolerance relative to x and fails after the fixed count.
proc lamhold::equations::newton {name function derivative start} {
    variable iterations
    variable tolerance
    require $name start any
    set x [expr {double($start)}]
    for {set count 1} {$count <= $iterations} {incr count} {
        if {[catch {
            set step [expr {[{*}$function $x] / double([{*}$derivative $x])}]
            set x [expr {$x - $step}]
            expr {abs($x) > 1e300}
        } outside] || $outside} {
            fail $name start "the iteration from $start left the range of the equation at step $count"
        }
        if {abs($step) <= $tolerance * max(1.0, abs($x))} {
            return $x
        }
    }
    fail $name start "no convergence from $start in $iterations steps, last step [format %.3g $step]"
}

# The non-zero root of 2x + 1 = e^x, x = tau2/tau1 of the greatest SNR at a
# fixed tau2 (the time-constant paper, Section IV, eq. 8).
proc lamhold::equations::strobe_root {{start 2.0}} {
    set root [newton strobe_root {apply {{x} {expr {exp($x) - 2 * $x - 1}}}} \
        {apply {{x} {expr {exp($x) - 2}}}} $start]
    if {$root <= log(2)} {
        fail strobe_root start "the iteration from $start found the root $root, not the non-zero one"
    }
    return $root
}

# tau2/tau1 of the greatest SNR at a fixed bandwidth (the time-constant
# paper, Section V, eqs. 10 to 13). With y = t_r/tau1 and E = e^-y, eq. 11
# gives the held signal S = 10 (1 - E)/(9 - E), and the SNR of eq. 5 goes as
# S/sqrt(y). Its derivative in log form is zero at the optimum.
proc lamhold::equations::strobe_optimum {{start 1.0}} {
    set slope {apply {{y} {
        set e [expr {exp(-$y)}]
        expr {-0.5 / $y + $e / (1 - $e) - $e / (9 - $e)}
    }}}
    set curvature {apply {{y} {
        set e [expr {exp(-$y)}]
        expr {0.5 / ($y * $y) - $e / ((1 - $e) * (1 - $e)) + 9 * $e / ((9 - $e) * (9 - $e))}
    }}}
    set y [newton strobe_optimum $slope $curvature $start]
    if {$y <= 0 || $y >= log(9)} {
        fail strobe_optimum start "the iteration from $start left 0 < t_r/tau1 < ln 9 at $y"
    }
    if {[{*}$curvature $y] >= 0} {
        fail strobe_optimum start "the iteration from $start found a minimum of the SNR at t_r/tau1 = $y"
    }
    set e [expr {exp(-$y)}]
    set signal [expr {10 * (1 - $e) / (9 - $e)}]
    return [expr {-log(1 - $signal)}]
}

# Acquisition time in s: the sink current slews the capacitance at M until
# the follower takes over, about current/gm from the final value, which then
# settles with C/gm to 0.1 % of the full-scale step. Step and full scale in
# V, capacitance in F, current in A, gm in S. Returns a dict of slew, settle
# and total.
proc lamhold::equations::acquisition {step fullscale capacitance current gm} {
    variable accuracy
    require acquisition step nonnegative fullscale positive capacitance positive \
        current positive gm positive
    set linear [expr {double($current) / $gm}]
    set band [expr {$accuracy * $fullscale}]
    if {$step > $linear} {
        set slew [expr {$capacitance * ($step - $linear) / $current}]
        set error $linear
    } else {
        set slew 0.0
        set error $step
    }
    if {$error > $band} {
        set settle [expr {$capacitance / $gm * log($error / $band)}]
    } else {
        set settle 0.0
    }
    return [dict create slew $slew settle $settle total [expr {$slew + $settle}]]
}
