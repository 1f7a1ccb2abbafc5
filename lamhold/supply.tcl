# Hand estimate of the supply current of sha

namespace eval lamhold::supply {
    # nhv_model (nfet) and phv_model (pfet) of the g5v0d10v5 devices in
    # continuous/models_fet.spice, tt, in m, F/m and F/m2. cjs takes
    # sw_nsd_pw_cj and sw_psd_nw_cj from continuous/parameters_fet_tt.spice.
    variable models {
        nfet {toxe 11.6e-9  cgdo 2.754679e-10 cjs 8.31e-4  cjswgs 5.47776e-11}
        pfet {toxe 11.75e-9 cgdo 1.94171e-10  cjs 7.408e-4 cjswgs 1.4787e-10}
    }

    # drain diffusion beyond the gate, in m, as the netlist writer draws it
    variable extension [expr {$lamhold::netlist::column * 1e-6}]

    # sky130_fd_pr__res_xhigh_po in continuous/models_resistors.spice, with
    # leff = l - 0.0592, weff = w - 0.056 - 0.0672 (0.69 - w) and
    # rhead0 = 188.2 / (weff + 1.41), in um and ohm. The sheet value is
    # sw_sky130_fd_pr__res_xhigh_po_rs of continuous/parameters_res_nom.spice.
    variable poly {sheet 2000.0 shrink 0.0592 narrow 0.056 crowding 0.0672 head 188.2}
}

proc lamhold::supply::fail {key message} {
    return -code error -errorcode {LAMHOLD SUPPLY} "supply: $key: $message"
}

proc lamhold::supply::positive {key value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail $key "expected a positive number, got '$value'"
    }
    return $value
}

# A value of the sizes dict by its keys, each level checked on the way.
proc lamhold::supply::lookup {sizes args} {
    set value $sizes
    set path {}
    foreach key $args {
        if {[catch {dict size $value}]} {
            fail [expr {$path eq "" ? "sizes" : [join $path .]}] "expected a dict, got '$value'"
        }
        lappend path $key
        if {![dict exists $value $key]} {
            fail [join $path .] missing
        }
        set value [dict get $value $key]
    }
    return $value
}

# One device entry of the sizes dict, checked for what is used here.
proc lamhold::supply::entry {sizes section key} {
    set entry [lookup $sizes $section $key]
    switch -- [lookup $sizes $section $key type] {
        nfet - pfet {set needed {w l nf}}
        res         {set needed {w l}}
        default     {return $entry}
    }
    foreach name $needed {
        positive $section.$key.$name [lookup $sizes $section $key $name]
    }
    return $entry
}

# W/L of one fet over W/L of another, each given as {section key}.
proc lamhold::supply::ratio {sizes device reference} {
    set ratios {}
    foreach name [list $device $reference] {
        set entry [entry $sizes {*}$name]
        lappend ratios [expr {[dict get $entry w] * [dict get $entry nf] / [dict get $entry l]}]
    }
    return [expr {[lindex $ratios 0] / [lindex $ratios 1]}]
}

# Every fet of sha as {cell type w l drain gate}, in m, with nets named
# as in the top cell.
proc lamhold::supply::fets {sizes} {
    set cells [lamhold::topology::cells_of [lamhold::sizes::polarity $sizes]]
    set found {}
    foreach {instance cell nets} [dict get $cells sha cells] {
        set body [dict get $cells $cell]
        set top {}
        foreach port [dict get $body ports] net $nets {
            dict set top $port $net
        }
        foreach {name key pins} [dict get $body devices] {
            set entry [entry $sizes [dict get $body sizes] $key]
            set type [dict get $entry type]
            if {$type ni {nfet pfet}} continue
            set named {}
            foreach pin [lrange $pins 0 1] {
                lappend named [expr {[dict exists $top $pin] ? [dict get $top $pin] : "$instance.$pin"}]
            }
            lappend found [list $cell $type \
                [expr {[dict get $entry w] * [dict get $entry nf] * 1e-6}] \
                [expr {[dict get $entry l] * 1e-6}] {*}$named]
        }
    }
    return $found
}

# Capacitance in F of each node that the phase generator drives and that
# reaches a gate. The internal node of the NOR stack is left out.
proc lamhold::supply::nodes {sizes} {
    variable models
    variable extension
    set devices [fets $sizes]

    # gate loads
    set gates {}
    foreach device $devices {
        lassign $device cell type w l drain gate
        set model [dict get $models $type]
        set oxide [expr {3.9 * 8.854e-12 / [dict get $model toxe]}]
        if {![dict exists $gates $gate]} {
            dict set gates $gate 0.0
        }
        dict set gates $gate [expr {[dict get $gates $gate]
            + $w * ($l * $oxide + 2 * [dict get $model cgdo])}]
    }

    # driver drains, junction at zero bias and the gate-drain overlap
    set nodes {}
    foreach device $devices {
        lassign $device cell type w l drain gate
        if {$cell ne "sha_phases" || ![dict exists $gates $drain]} continue
        set model [dict get $models $type]
        if {![dict exists $nodes $drain]} {
            dict set nodes $drain [dict get $gates $drain]
        }
        dict set nodes $drain [expr {[dict get $nodes $drain] + $w * ($extension
            * [dict get $model cjs] + [dict get $model cjswgs] + [dict get $model cgdo])}]
    }
    return $nodes
}

# Resistance in ohm of one xhigh_po resistor at its nominal sheet value.
proc lamhold::supply::resistance {sizes key} {
    variable poly
    set entry [entry $sizes bias $key]
    dict with poly {}
    set w [dict get $entry w]
    set width [expr {$w - $narrow - $crowding * max(0.69 - $w, 0)}]
    return [expr {$sheet * ([dict get $entry l] - $shrink) / $width + 2 * $head / ($width + 1.41)}]
}

# Terms of the average VDD current in mA. The reference current comes from
# the sizes (uA), vdd is in V and frequency in Hz.
proc lamhold::supply::terms {sizes vdd frequency} {
    positive vdd $vdd
    positive frequency $frequency
    set ibias [expr {[positive levels.ibias_ua [lookup $sizes levels ibias_ua]] * 1e-3}]
    set channels 0
    foreach {instance cell nets} [dict get [lamhold::topology::cells_of [lamhold::sizes::polarity $sizes]] sha cells] {
        if {$cell eq "sha_channel"} {incr channels}
    }

    # mirrors from IBIAS; the pfet channel takes its V_B1 buffer from the
    # pfet line and the rest from IBIAS, the nfet channel the other way round
    set terms [dict create reference $ibias]
    set branch [expr {$ibias * [ratio $sizes {bias pdn} {bias ref}]}]
    if {[lamhold::sizes::polarity $sizes] eq "pfet"} {
        set sinking [list $branch {bias pref}]
        set sourcing [list $ibias {bias ref}]
    } else {
        set sinking [list $ibias {bias ref}]
        set sourcing [list $branch {bias pref}]
    }
    lassign $sinking current reference
    dict set terms vb1_buffer [expr {$current * [ratio $sizes {bias b1sink} $reference]}]
    dict set terms vb2_reference $branch
    lassign $sourcing current reference
    dict set terms vb2_buffer [expr {$current * [ratio $sizes {bias b2src} $reference]}]

    # the output sinks mirror the diode on NOUT, which the other line feeds
    set line [expr {$current * [ratio $sizes {bias osrc} $reference]}]
    dict set terms output_reference $line
    dict set terms output_sinks [expr {$channels * $line * [ratio $sizes {channel osink} {bias oref}]}]

    # the B_in sinks run all the time, steered to V_X in hold
    set line [expr {$current * [ratio $sizes {bias swsrc} $reference]}]
    dict set terms sink_reference $line
    dict set terms sinks [expr {$channels * $line * [ratio $sizes {channel sink} {bias swref}]}]

    # poly ladder
    set ladder [expr {[resistance $sizes rtop] + [resistance $sizes rbot]}]
    dict set terms ladder [expr {1e3 * $vdd / $ladder}]

    # each node charged from VDD once a period
    dict for {node capacitance} [nodes $sizes] {
        dict set terms switching.$node [expr {1e3 * $capacitance * $vdd * $frequency}]
    }

    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value}]
    }
    dict set terms total $total
    return $terms
}
