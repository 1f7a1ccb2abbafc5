source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes [lamhold::sizes::read $handset]

proc hand {sizes args} {
    lassign {3.3 50e6} vdd frequency
    foreach {name value} $args {
        set $name $value
    }
    return [lamhold::supply::terms $sizes $vdd $frequency]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

test supply-1 {the supply bench at tt agrees with the hand sum within 10 %} -body {
    set folder [run_folder supply]
    set netlist [lamhold::netlist::write $block [file join $folder sha.spice]]
    set figures [lamhold::spice::run [lamhold::spice::deck build/benches/supply.spice $netlist tt] \
        [file join $folder tt]]
    set bench [lamhold::spice::figure $figures idd_ma $folder/tt/run.log]
    set total [dict get [hand [lamhold::sizes::read $block]] total]
    puts "supply-1: bench [format %.3f $bench] mA, hand sum [format %.3f $total] mA"
    expr {abs($total - $bench) <= 0.1 * $bench}
} -result 1

test supply-2 {the B_in sinks cost their mirrored current all the time} -body {
    # 50 uA x 2/2 fingers x 40/20 um/um through the pfet mirror is the
    # 100 uA sink reference, and 2 channels x 100 uA x 12/4 fingers
    set terms [hand $sizes]
    list [format %.4f [dict get $terms sink_reference]] [format %.4f [dict get $terms sinks]]
} -result {0.1000 0.6000}

test supply-3 {the output sinks and the V_B2 buffer are mirrored in full} -body {
    # 50 uA x 2/2 x 4/2 through the pfet mirror into XOREF and into the
    # V_B2 buffer, and 2 channels x 100 uA x 16/4 fingers
    set terms [hand $sizes]
    lmap name {output_reference output_sinks vb2_buffer} {format %.4f [dict get $terms $name]}
} -result {0.1000 0.8000 0.1000}

test supply-4 {PHA is charged once a period} -body {
    # two S2 nfet gates 2 x 10 um x (0.5 um x 2.977 fF/um2 + 2 x 0.2755 fF/um) = 40.79 fF,
    # the input gates of the NB inverter 8 um x 2.0393 fF/um + 16 um x
    # (0.5 um x 2.939 fF/um2 + 2 x 0.1942 fF/um) = 46.04 fF and of the
    # PHBB driver 10 um x 2.0393 fF/um + 20 um x 1.8577 fF/um = 57.55 fF,
    # driver drains 10 um x 0.5712 fF/um + 20 um x 0.5569 fF/um = 16.85 fF,
    # 161.22 fF x 3.3 V x 50 MHz = 26.60 uA
    set capacitance [dict get [lamhold::supply::nodes $sizes] PHA]
    list [format %.2f [expr {$capacitance * 1e15}]] \
        [format %.2f [expr {[dict get [hand $sizes] switching.PHA] * 1e3}]]
} -result {161.22 26.60}

test supply-5 {the ladder takes the kit's end and width terms} -body {
    # 3.3 V / (294.82 + 58.79 kohm)
    format %.2f [expr {[dict get [hand $sizes] ladder] * 1e3}]
} -result 9.33

test supply-6 {the total is the sum of its terms} -body {
    set terms [hand $sizes]
    set sum 0.0
    dict for {name value} $terms {
        if {$name ne "total"} {set sum [expr {$sum + $value}]}
    }
    expr {abs($sum - [dict get $terms total]) < 1e-12}
} -result 1

test supply-7 {a missing sink reference fails with its key} -body {
    set broken $sizes
    dict unset broken bias swref
    failure {hand $broken}
} -result {supply: bias.swref: missing}

test supply-10 {a zero supply and a garbled frequency fail with their names} -body {
    list [failure {hand $sizes vdd 0}] [failure {hand $sizes frequency 50MHz}]
} -result {{supply: vdd: expected a positive number, got '0'} {supply: frequency: expected a positive number, got '50MHz'}}

test supply-11 {a missing reference current fails with its key} -body {
    set broken $sizes
    dict unset broken levels ibias_ua
    failure {hand $broken}
} -result {supply: levels.ibias_ua: missing}

test supply-12 {a garbled finger count fails with its key} -body {
    set broken $sizes
    dict set broken channel sink nf 1x2
    failure {hand $broken}
} -result {supply: channel.sink.nf: expected a positive number, got '1x2'}

test supply-13 {a missing device and a missing length fail with their keys} -body {
    set missing $sizes
    dict unset missing channel osink
    set short $sizes
    dict unset short bias rtop l
    list [failure {hand $missing}] [failure {hand $short}]
} -result {{supply: channel.osink: missing} {supply: bias.rtop.l: missing}}

test supply-14 {a garbled device entry fails with its key} -body {
    set broken $sizes
    dict set broken phases drvp {type pfet w 10 l}
    failure {hand $broken}
} -result {supply: phases.drvp: expected a dict, got 'type pfet w 10 l'}

# the pfet channel

set pfet [lamhold::sizes::read tests/cases/sha_pfet.sizes.tcl]

test supply-15 {the pfet channel takes the V_B1 buffer from the pfet line and its output sinks from IBIAS} -body {
    # 50 uA x (100/2.5)/(50/2.5) into XOREF, 2 x 100 uA x 32/8 fingers,
    # 50 uA x (200/2)/(100/2), and 50 uA x (100/2.5)/(50/2.5) for the V_B2
    # buffer straight from IBIAS
    set terms [hand $pfet]
    lmap name {output_reference output_sinks vb1_buffer vb2_buffer vb2_reference} {format %.4f [dict get $terms $name]}
} -result {0.1000 0.8000 0.1000 0.1000 0.0500}

test supply-16 {the pfet channel feeds its B_in sources from IBIAS through the pfet diode} -body {
    # 50 uA x (100/2.5)/(50/2.5) into XSWREF, and 2 x 100 uA x 36/12 fingers
    set terms [hand $pfet]
    list [format %.4f [dict get $terms sink_reference]] [format %.4f [dict get $terms sinks]]
} -result {0.1000 0.6000}

test supply-17 {PHBB of the pfet channel drives S1 and the source switches} -body {
    # nfet gates at 2.0393 fF/um and pfet gates at 1.8577 fF/um, L = 0.5 um:
    # the nfet channel's two XST (80 um) are 163.15 fF, the pfet channel's
    # two XS1 (200 um) and its two XSW (160 um) are 705.10 fF, and the
    # drains of XB2N and XB2P add 16.85 fF to each; the PHB driver XB3 now
    # takes its gate from NB and XB2 from PHA
    set nfet [dict get [lamhold::supply::nodes $sizes] PHBB]
    set pfetnode [dict get [lamhold::supply::nodes $pfet] PHBB]
    list [format %.1f [expr {$nfet * 1e15}]] [format %.1f [expr {$pfetnode * 1e15}]]
} -result {180.0 722.0}

test supply-18 {the supply bench on the pfet channel at tt agrees with the hand sum within 10 %} -body {
    set folder [run_folder supply]
    set netlist [lamhold::netlist::write tests/cases/sha_pfet.sizes.tcl [file join $folder sha_pfet.spice]]
    set text [lamhold::spice::deck build/benches/supply.spice $netlist tt]
    set vcm [dict get $pfet levels vcm_v]
    if {[regsub -line {^(\.param\s.*\mvcm=)\S+} $text "\\1$vcm" text] != 1} {
        error "build/benches/supply.spice: no vcm= on a .param line"
    }
    set figures [lamhold::spice::run $text [file join $folder tt_pfet]]
    set bench [lamhold::spice::figure $figures idd_ma $folder/tt_pfet/run.log]
    set total [dict get [hand $pfet] total]
    puts "supply-18: bench [format %.3f $bench] mA, hand sum [format %.3f $total] mA"
    expr {abs($total - $bench) <= 0.1 * $bench}
} -result 1

cleanupTests
