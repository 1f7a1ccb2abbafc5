source [file join [file dirname [file normalize [info script]]] common.tcl]

# Second review, case 1: with M driven through B_in's 1/gm, the noise of
# v_N is not what S2 freezes. The sampled charge over the capacitance at N
# is, so that is what the noise bench must integrate for kt_ratio.
proc sampled_noise {} {
    set channel [open tests/cases/sampled_noise.sp]
    set text [read $channel]
    close $channel
    lamhold::spice::run $text [run_folder noise]
}

test noise-1 {the sampled charge gives kT over the capacitance at N within 10 %} -body {
    set figures [sampled_noise]
    set ratio [expr {[dict get $figures vq_uv] / [dict get $figures kt_uv]}]
    expr {abs($ratio - 1) < 0.1}
} -result 1

test noise-2 {the noise of v_N itself misses kT/C_total by half as much again} -body {
    set figures [sampled_noise]
    set ratio [expr {[dict get $figures vn_uv] / [dict get $figures kt_uv]}]
    expr {$ratio > 1.4 && $ratio < 1.6}
} -result 1

cleanupTests
