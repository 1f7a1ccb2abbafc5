source [file join [file dirname [file normalize [info script]]] common.tcl]

test spice-1 {a corner with high passives swaps in their files} -body {
    set header [lamhold::spice::header ss_hot]
    list [string match "*parameters_res_high.spice*" $header] \
        [string match "*res_nom*" $header] [string match "*.temp 125*" $header] \
        [string match "*.param vdd=3.0*" $header]
} -result {1 0 1 1}

test spice-2 {an unknown corner fails with its name} -body {
    catch {lamhold::spice::header nokit_corner} message
    set message
} -result {unknown corner 'nokit_corner'}

test spice-3 {figures are read from name = value lines} -body {
    lamhold::spice::figures "junk\nidd_ma = 1.5e+00\n  held_v=-0.3\n" log
} -result {idd_ma 1.5e+00 held_v -0.3}

test spice-4 {a figure that is not a number fails with the log named} -body {
    catch {lamhold::spice::figures "idd_ma = nan\n" run.log} message
    set message
} -result {run.log: idd_ma = nan is not a number}

test spice-5 {a missing figure fails with the log named} -body {
    catch {lamhold::spice::figure {idd_ma 1} settle_ns run.log} message
    set message
} -result {run.log: no figure settle_ns in the run}

test spice-6 {an ngspice error line fails the run} -body {
    set deck "* broken measure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nmeas op x find v(nowhere)\n.endc\n.end\n"
    catch {lamhold::spice::run $deck [run_folder spice-6]} message
    string match "*deck.sp: *rror*" $message
} -result 1

test spice-6.1 {a measure that may fail lets the run through, and only that one} -body {
    set deck "* a crossing that never comes\nV1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n.control\ntran 10p 1n\nmeas tran never when v(a)=2\nlet y = 2\nprint y\n.endc\n.end\n"
    set allowed [lamhold::spice::run $deck [run_folder spice-6.1/allowed] never]
    set refused [catch {lamhold::spice::run $deck [run_folder spice-6.1/refused] other} message]
    list $allowed $refused [string match "*deck.sp: *never*" $message]
} -result {{y 2.000000e+00} 1 1}

test spice-7 {a bench without a title line is refused} -body {
    set file [file join [run_folder spice-7] bench.sp]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel "V1 a 0 1\n.end"
    close $channel
    catch {lamhold::spice::deck $file build/netlist/sha.spice tt} message
    string match "*bench.sp: the first line must be a title line" $message
} -result 1

cleanupTests
