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

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$value against $expected"
}

# raw files of integrated noise

set raw tests/cases/noise_integrated.raw

proc raw_case {name text} {
    write_file [file join [run_folder noise/raw] $name] $text
}

proc raw_text {} {
    global raw
    set channel [open $raw]
    set text [read $channel]
    close $channel
    return $text
}

test noise-3.1 {a raw file of one point is read by vector} -body {
    set vectors [lamhold::noise::raw $raw]
    list [dict size $vectors] [dict get $vectors onoise_total] \
        [dict get $vectors onoise_total.m.xdut.xph.xabn.msky130_fd_pr__nfet_g5v0d10v5]
} -result {10 6.0e-09 -5.0e-12}

test noise-3.2 {a missing raw file fails naming it} -body {
    lamhold::noise::raw tests/cases/no_such.raw
} -returnCodes error -result {tests/cases/no_such.raw: raw: cannot be read}

test noise-3.3 {nan in a vector fails naming the vector} -body {
    set file [raw_case nan.raw [string map {-5.0e-12 -nan} [raw_text]]]
    lamhold::noise::raw $file
} -returnCodes error -match glob \
    -result {*nan.raw: onoise_total.m.xdut.xph.xabn.msky130_fd_pr__nfet_g5v0d10v5: '-nan' is not a number}

test noise-3.4 {a value short fails naming the section} -body {
    set file [raw_case short.raw [string map {"\t-5.0e-12\n" ""} [raw_text]]]
    lamhold::noise::raw $file
} -returnCodes error -match glob -result {*short.raw: Values: 10 words for 10 vectors and the point's index}

test noise-3.5 {a spectrum in place of the integrated noise fails} -body {
    set file [raw_case spectrum.raw [string map {"No. Points: 1" "No. Points: 121"} [raw_text]]]
    lamhold::noise::raw $file
} -returnCodes error -match glob -result {*spectrum.raw: No. Points: expected one point of integrated noise}

test noise-3.6 {a variable line without its type fails naming the section} -body {
    set file [raw_case garbled.raw [string map {"pfet_g5v0d10v5\tvoltage^2\n\t3" "pfet_g5v0d10v5\n\t3"} [raw_text]]]
    lamhold::noise::raw $file
} -returnCodes error -match glob -result {*garbled.raw: Variables: unread line *}

test noise-3.7 {an infinite value fails naming the vector} -body {
    set file [raw_case inf.raw [string map {"\t6.0e-10\n" "\tinf\n"} [raw_text]]]
    lamhold::noise::raw $file
} -returnCodes error -match glob \
    -result {*inf.raw: onoise_total.m.xdut.xbias.xb2.msky130_fd_pr__pfet_g5v0d10v5: 'inf' is not a number}

# the split by device

test noise-4.1 {each device is counted once, by channel, and generators are left out} -body {
    set parts [lamhold::noise::sources [lamhold::noise::raw $raw] $raw]
    lmap key {p n shared negative total} {format %.4g [dict get $parts $key]}
} -result {3e-09 2e-09 1e-09 -5e-12 6e-09}

# a run whose shared device gives the negative share of the total
proc negative_run {share} {
    set total 1e-8
    set negative [expr {-$share * $total}]
    return [dict create onoise_total $total \
        onoise_total.m.xdut.xp.xs2p.m [expr {0.5 * $total}] \
        onoise_total.m.xdut.xn.xs2p.m [expr {0.5 * $total - $negative}] \
        onoise_total.m.xdut.xp.xsw.m $negative]
}

test noise-4.2 {negative noise just under 1 % of the total passes, just past it fails} -body {
    set under [dict get [lamhold::noise::sources [negative_run 0.0099] run] negative]
    list [format %.3g $under] [failure {lamhold::noise::sources [negative_run 0.0101] run}]
} -result {-9.9e-11 {run: onoise_total.m.xdut.xp.xsw.m: negative noise of -1.01e-10 V^2 in all, more than 0.01 of the total 1e-08 V^2}}

test noise-4.3 {the worst of two negative devices is named, in either order} -body {
    set one [dict create onoise_total 1e-8 onoise_total.m.xdut.xp.a 1.03e-8 \
        onoise_total.m.xdut.xp.b -1e-10 onoise_total.m.xdut.xn.c -2e-10]
    set two [dict create onoise_total 1e-8 onoise_total.m.xdut.xp.a 1.03e-8 \
        onoise_total.m.xdut.xp.b -2e-10 onoise_total.m.xdut.xn.c -1e-10]
    list [lindex [split [failure {lamhold::noise::sources $one run}] :] 1] \
        [lindex [split [failure {lamhold::noise::sources $two run}] :] 1]
} -result {{ onoise_total.m.xdut.xn.c} { onoise_total.m.xdut.xp.b}}

test noise-4.4 {devices that do not add up to the total fail} -body {
    lamhold::noise::sources [dict create onoise_total 1e-8 onoise_total.m.xdut.xp.a 0.9e-8] run
} -returnCodes error -result {run: onoise_total: the devices add up to 9e-9 V^2 against 1e-8 V^2}

test noise-4.5 {a run without its total fails} -body {
    lamhold::noise::sources [dict create onoise_total.m.xdut.xp.a 0.9e-8] run
} -returnCodes error -result {run: onoise_total: missing}

# kt_ratio: 1 pF in each channel at 300 K is 64.3580 uV each, 91.0159 uV of
# differential kT/C

test noise-5.1 {kT/C of 1 pF at 300 K by hand} -body {
    list [near [lamhold::equations::kt_noise 1e-12 300] 64.3580e-6 1e-5] \
        [near [expr {hypot([lamhold::equations::kt_noise 1e-12 300], [lamhold::equations::kt_noise 1e-12 300])}] \
            91.0159e-6 1e-5]
} -result {1 1}

test noise-5.2 {kt_ratio just inside 0.9 and 1.1 passes, and just past either fails} -body {
    set reference 91.0159e-6
    set found {}
    foreach ratio {0.90001 1.09999} {
        lappend found [format %.4f [lamhold::noise::kt_ratio [expr {$ratio * $reference}] 1e-12 1e-12 300 run]]
    }
    foreach ratio {0.89999 1.10001} {
        lappend found [failure {lamhold::noise::kt_ratio [expr {$ratio * $reference}] 1e-12 1e-12 300 run}]
    }
    set found
} -result {0.9000 1.1000 {run: kt_ratio: 0.9000, more than 0.1 from kT/C_total, so this run cannot size a noise source} {run: kt_ratio: 1.1000, more than 0.1 from kT/C_total, so this run cannot size a noise source}}

test noise-5.3 {the noise row takes the channel with less capacitance at N, in either order} -body {
    set one [lamhold::noise::vn {p 1e-12 n 0.5e-12} 300]
    set two [lamhold::noise::vn {p 0.5e-12 n 1e-12} 300]
    list [format %.3f [expr {1e6 * [lamhold::equations::kt_noise 0.5e-12 300]}]] \
        [format %.3f [dict get $one vn_uv]] [format %.3f [dict get $two vn_uv]] \
        [format %.3f [dict get $one vn_p_uv]] [format %.1f [dict get $two c_n_p_ff]]
} -result {91.016 91.016 91.016 64.358 500.0}

# the stand-in of the fit with 540 fF at N of channel P and 530 fF at N of
# channel N: sqrt(kT/C_N) at 300.15 K is 87.602 and 88.425 uV

proc stub_row {text} {
    set file [write_file [run_folder noise/stub]/sha.spice $text]
    set levels {vcm_v 2.0 ibias_ua 50 fs_diff_vpp 1.0}
    set totals [lamhold::fit::totals $file tt $levels {p 2.7 n 2.7} [run_folder noise/stub]]
    return [lamhold::noise::vn $totals 300.15]
}

proc stub_text {} {
    set channel [open tests/cases/fit_stub.spice]
    set text [read $channel]
    close $channel
    return $text
}

test noise-5.4 {the noise row of the stand-in against kT/C by hand} -body {
    set row [stub_row [stub_text]]
    list [near [dict get $row c_n_p_ff] 540 1e-4] [near [dict get $row c_n_n_ff] 530 1e-4] \
        [near [dict get $row vn_uv] 88.425 1e-4]
} -result {1 1 1}

test noise-5.5 {with the channels' capacitances swapped the row follows channel P} -body {
    set row [stub_row [string map {"CPP xp_n 0 C='40f" "CPP xp_n 0 C='30f" "CPN xn_n 0 C='30f" "CPN xn_n 0 C='40f"} [stub_text]]]
    list [near [dict get $row vn_p_uv] 88.425 1e-4] [near [dict get $row vn_uv] 88.425 1e-4]
} -result {1 1}

# noise files

set figures {}
foreach key $lamhold::noise::keys {
    dict set figures $key 1.5
}

test noise-6.1 {a noise file reads back every figure} -body {
    set file [write_file [run_folder noise/files]/tt.spice [lamhold::noise::text $figures tt sha.spice]]
    set found [lamhold::noise::read $file]
    list [dict size $found] [dict get $found kt_ratio]
} -result [list [llength $lamhold::noise::keys] 1.5]

test noise-6.2 {a noise file without a figure fails naming the file and the key} -body {
    set text [lamhold::noise::text $figures tt sha.spice]
    regsub -line {^\.param hold_outn_uv=.*\n} $text {} text
    lamhold::noise::read [write_file [run_folder noise/files]/short.spice $text]
} -returnCodes error -match glob -result {*short.spice: hold_outn_uv: missing}

test noise-6.3 {a garbled figure fails naming the key} -body {
    set text [string map {sampled_inp_uv=1.5 sampled_inp_uv=1.5u} [lamhold::noise::text $figures tt sha.spice]]
    lamhold::noise::read [write_file [run_folder noise/files]/garbled.spice $text]
} -returnCodes error -match glob -result {*garbled.spice: sampled_inp_uv: expected a number, got '1.5u'}

test noise-6.4 {a line that is no parameter fails} -body {
    set text "[lamhold::noise::text $figures tt sha.spice]VX x 0 1\n"
    lamhold::noise::read [write_file [run_folder noise/files]/line.spice $text]
} -returnCodes error -match glob -result {*line.spice: line: unread line 'VX x 0 1'}

test noise-6.5 {a missing noise file fails naming it} -body {
    lamhold::noise::read [run_folder noise/files]/none.spice
} -returnCodes error -match glob -result {*none.spice: file: cannot be read}

test noise-6.6 {a corner whose sampled run left no raw file fails naming it} -body {
    set folder [run_folder noise/empty]
    file delete -force $folder
    file mkdir $folder
    lamhold::noise::figures [list {c_total_p 1e-12 c_parasitic_p 4e-14 c_total_n 1e-12 c_parasitic_n 4e-14} $folder] \
        [list {gain_p -0.8 gain_n -0.8} $folder] [list {} $folder] 300 {p 2.7 n 2.7}
} -returnCodes error -match glob -result {*empty/sampled.raw: raw: cannot be read}

# the clamp of the noise runs

test noise-7.1 {the clamp copy drops the nfet half of S2 and keeps its pfet half} -body {
    set file [lamhold::noise::clamp build/netlist/sha.spice [run_folder noise/clamp]/sha.spice]
    set channel [open $file]
    set text [read $channel]
    close $channel
    list [regexp -line {^XS2 } $text] [regexp -line {^XS2P } $text] [regexp -line {^XS1 } $text]
} -result {0 1 1}

test noise-7.2 {a netlist without S2 fails naming it} -body {
    set file [write_file [run_folder noise/clamp]/none.spice ".subckt sha_channel A B\nR1 A B 1\n.ends\n"]
    lamhold::noise::clamp $file [run_folder noise/clamp]/out.spice
} -returnCodes error -match glob -result {*none.spice: XS2: expected one nfet half of S2 in sha_channel, found 0}

# the runs of make on the schematic, at each corner

test noise-8.1 {each corner's file has kt_ratio within 10 % and channels that add up to the differential noise} -body {
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        set values [lamhold::noise::read build/noise/$corner.spice]
        dict with values {}
        puts [format "noise-8.1: %s sampled %.2f uV (kt_ratio %.4f), inputs %.2f and %.2f uV, hold %.2f uV" \
            $corner $sampled_diff_uv $kt_ratio $sampled_inp_uv $sampled_inn_uv $hold_diff_uv]
        lappend found [expr {abs($kt_ratio - 1) <= 0.1}] \
            [near [expr {hypot($sampled_p_uv, $sampled_n_uv)}] $sampled_diff_uv 1e-5] \
            [near [expr {hypot($hold_outp_uv, $hold_outn_uv)}] $hold_diff_uv 1e-5] \
            [near [expr {$sampled_inp_uv * abs($gain_p)}] $sampled_p_uv 1e-5]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# Hold noise of one output at tt against the hand figure of B_out and its
# sink: each channel noise current 4kT(2/3)gm into g_out and the load gives
# kT(2/3)gm/(g_out C) at OUT.
proc hold_operating {} {
    set sizes [lamhold::sizes::read $::block]
    set hold [lamhold::noise::read build/noise/tt.spice]
    set folder [run_folder noise/hold]
    set found [lamhold::spice::run [lamhold::fit::levels_deck [lamhold::spice::header tt] \
        [lamhold::fit::probe build/netlist/sha.spice] [dict get $sizes levels]] $folder/levels]
    set text [lamhold::noise::hold_deck [lamhold::spice::header tt] build/netlist/sha.spice [dict get $sizes levels] \
        [dict create p [dict get $found np_hold_zero] n [dict get $found nn_hold_zero]]]
    set lines {}
    foreach {name device} {bout nfet osink nfet} {
        foreach parameter {gm gmbs gds cbs cbd} {
            lappend lines "let ${name}_$parameter = @m.xdut.xp.x$name.msky130_fd_pr__${device}_g5v0d10v5\[$parameter\]" \
                "print ${name}_$parameter"
        }
    }
    set text [string map [list "\nlet hold_n_p" "\n[join $lines \n]\nlet hold_n_p"] $text]
    set figures [lamhold::spice::run $text $folder/run]
    return [list $figures [lamhold::noise::raw $folder/run/hold.raw]]
}

test noise-9 {the thermal noise of B_out and its sink at OUTP against the hand figure within 30 %} -body {
    lassign [hold_operating] op vectors
    dict with op {}
    set kt [expr {$lamhold::equations::boltzmann * 300.15}]
    set g_out [expr {$bout_gm + $bout_gmbs + $bout_gds + $osink_gds}]
    set load [expr {0.5e-12 + abs($bout_cbs) + abs($osink_cbd)}]
    set hand [expr {$kt * 2.0 / 3.0 * ($bout_gm + $osink_gm) / ($g_out * $load)}]
    set measured 0.0
    foreach name {bout osink} {
        set measured [expr {$measured + [dict get $vectors onoise_total.m.xdut.xp.x$name.msky130_fd_pr__nfet_g5v0d10v5.id]}]
    }
    puts [format "noise-9: %.2f uV from .noise against %.2f uV by hand" [expr {1e6 * sqrt($measured)}] [expr {1e6 * sqrt($hand)}]]
    near [expr {sqrt($measured)}] [expr {sqrt($hand)}] 0.3
} -result 1

# the noise row on the extraction of make extract, against lamhold predict

test noise-10 {predicted kt_uv lies within 10 % of the noise row on the extraction at every corner} -body {
    set sizes [lamhold::sizes::read $block]
    set netlist [lamhold::netlist::write $block [run_folder noise/predict]/sha.spice]
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        set predicted [dict get [lamhold::predict::corner $block $netlist $corner [run_folder noise/predict]] kt_uv]
        set row [lamhold::noise::row build/pex/sha.spice $corner [dict get $sizes levels] \
            [expr {[dict get $lamhold::spice::corners $corner temp] + 273.15}] [run_folder noise/row/$corner]]
        puts [format "noise-10: %s predicted %.2f uV, noise row %.2f uV" $corner $predicted [dict get $row vn_uv]]
        lappend found [near $predicted [dict get $row vn_uv] [dict get $lamhold::predict::bands kt_uv]]
    }
    set found
} -result {1 1 1}

# the noise row's maximum is the sizer's allotment

proc row_maximum {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {\[\[spec\]\]\s*\nname = "noise"\s*\nfigure = "noise.vn_uv"\s*\nmax = ([0-9.]+)} $text -> value]} {
        error "$file: spec noise: no max"
    }
    return $value
}

proc allotment {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {noise allotment ([0-9.]+) uV at N} $text -> value]} {
        error "$file: C_H: no noise allotment"
    }
    return $value
}

test noise-11 {the noise row's maximum in signoff/sha.toml is the sizer's allotment} -body {
    set maximum [row_maximum signoff/sha.toml]
    set allotted [allotment build/sha/sizing.md]
    puts "noise-11: row maximum $maximum uV, allotment $allotted uV"
    expr {abs($maximum - $allotted) <= 0.05}
} -result 1

# The fully-on nfet half of S2 reads low against kT/C, which is why the
# noise runs leave it out

test noise-12 {the fully-on nfet half of S2 reads more than 10 % under kT/C at ff_cold} -body {
    set figures [lamhold::spice::run [lamhold::spice::deck tests/cases/rc_nfet.sp build/netlist/sha.spice ff_cold] \
        [run_folder noise/rc_nfet]]
    set ratio [expr {1e-6 * [dict get $figures vn_uv] / [lamhold::equations::kt_noise [dict get $figures c_f] [dict get $figures kelvin]]}]
    puts [format "noise-12: %.4f of kT/C" $ratio]
    expr {$ratio < 0.9}
} -result 1

cleanupTests
