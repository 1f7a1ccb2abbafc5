source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::lamhold::equations::*

# bands of the second simulations, given in the design notes
set noise_band 0.10
set bandwidth_band 0.01

# the RC deck at tt, with the switch line replaced where a map is given
proc rc_run {folder {map {}}} {
    set channel [open tests/cases/rc_pfet.sp]
    set text [read $channel]
    close $channel
    foreach {line -} $map {
        if {[string first $line $text] < 0} {
            error "tests/cases/rc_pfet.sp: no line '$line'"
        }
    }
    set lines [split [string map $map $text] \n]
    set deck [join [list [lindex $lines 0] [lamhold::spice::header tt] {*}[lrange $lines 1 end]] \n]
    return [lamhold::spice::run $deck [run_folder $folder]]
}

# S2's pfet half into the hold capacitor, run once for every case
proc rc_figures {} {
    global rc_figures
    if {![info exists rc_figures]} {
        set rc_figures [rc_run rc_pfet]
    }
    return $rc_figures
}

proc rc {name} {
    lamhold::spice::figure [rc_figures] $name [run_folder rc_pfet]/run.log
}

test proof-1 {kT/C of the capacitance at the node against .noise through the pfet switch} -body {
    set predicted [expr {1e6 * [kt_noise [rc c_f] [rc kelvin]]}]
    set ratio [expr {[rc vn_uv] / $predicted}]
    if {abs($ratio - 1) <= $noise_band} {
        return 1
    }
    format "vn_uv %.3f against kT/C %.3f uV" [rc vn_uv] $predicted
} -result 1

test proof-2 {ln 9 over the rise time against the 3 dB bandwidth of the .ac} -body {
    set predicted [bandwidth [rc rise_s]]
    set measured [expr {2 * acos(-1) * [rc f3db_hz]}]
    if {abs($measured / $predicted - 1) <= $bandwidth_band} {
        return 1
    }
    format "w_3dB %.5g against ln 9/t_r %.5g rad/s" $measured $predicted
} -result 1

test proof-3 {the 3 dB bandwidth is 1/RC of the admittance at the node} -body {
    set product [expr {2 * acos(-1) * [rc f3db_hz] * [rc r_ohm] * [rc c_f]}]
    expr {abs($product - 1) <= $bandwidth_band}
} -result 1

# the 8 % that the pfet reads low is its noise model and not the deck: a
# resistor of the switch's on-resistance in its place reads kT/C

test proof-4 {the same deck with a resistor for the switch reads kT/C within 0.5 %} -body {
    set switch "XS c g src w sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 pd=21.16 as=1.45 ps=10.58"
    set figures [rc_run rc_resistor [list $switch "RS c src [rc r_ohm]"]]
    set source [run_folder rc_resistor]/run.log
    set predicted [expr {1e6 * [kt_noise [lamhold::spice::figure $figures c_f $source] \
        [lamhold::spice::figure $figures kelvin $source]]}]
    set ratio [expr {[lamhold::spice::figure $figures vn_uv $source] / $predicted}]
    expr {abs($ratio - 1) <= 0.005 ? 1 : $ratio}
} -result 1

cleanupTests
