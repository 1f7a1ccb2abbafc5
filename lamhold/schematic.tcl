# xschem schematics and symbols of sha from the sizes

namespace eval lamhold::schematic {
    # the kit's symbols, and where each pin sits on them in the pin order of
    # our netlist: d g s b for a transistor, top and bottom plate for a MIM
    # capacitor, the two ends and the substrate for a resistor
    variable devices {
        nfet {symbol sky130_fd_pr/nfet_g5v0d10v5.sym model nfet_g5v0d10v5 pins {{20 -30} {-20 0} {20 30} {20 0}}}
        pfet {symbol sky130_fd_pr/pfet_g5v0d10v5.sym model pfet_g5v0d10v5 pins {{20 30} {-20 0} {20 -30} {20 0}}}
        mim  {symbol sky130_fd_pr/cap_mim_m3_1.sym model cap_mim_m3_1 pins {{0 -30} {0 30}}}
        res  {symbol sky130_fd_pr/res_xhigh_po_0p35.sym model res_xhigh_po_0p35 pins {{0 30} {0 -30} {-20 0}}}
    }

    # ports of each cell that are inputs and outputs, the rest being supplies
    variable inputs {
        sha         {INP INN CLK IBIAS}
        sha_channel {IN PHA PHAB PHB PHBB NOUT NSW VB1 VB2 VX}
        sha_bias    {IBIAS PHB PHBB}
        sha_phases  {CLK}
    }
    variable outputs {
        sha         {OUTP OUTN}
        sha_channel {OUT}
        sha_bias    {NOUT NSW VB1 VB2 VX}
        sha_phases  {PHA PHAB PHB PHBB}
    }

    # placement grid: devices in rows, cells of the top in one row
    variable columns 6
    variable across 260
    variable down 220
    variable stub 20
}

# The first record of every file, naming its generator.
proc lamhold::schematic::version {source} {
    return "v {xschem version=3.4.5 file_version=1.2 written by bin/lamhold size from $source, do not edit}"
}

proc lamhold::schematic::direction {cell port} {
    variable inputs
    variable outputs
    if {$port in [dict get $inputs $cell]} {
        return in
    }
    if {$port in [dict get $outputs $cell]} {
        return out
    }
    return inout
}

# A wire stub from a pin and a net label at its end, pointing away from
# the symbol's origin.
proc lamhold::schematic::label {x y dx dy net index} {
    variable stub
    if {abs($dx) >= abs($dy)} {
        set ex [expr {$x + ($dx < 0 ? -$stub : $stub)}]
        set ey $y
        set placement [expr {$dx < 0 ? "0 0" : "0 1"}]
    } else {
        set ex $x
        set ey [expr {$y + ($dy < 0 ? -$stub : $stub)}]
        set placement [expr {$dy < 0 ? "1 0" : "3 0"}]
    }
    return [list "N $x $y $ex $ey {lab=$net}" \
        "C {lab_pin.sym} $ex $ey $placement {name=l$index sig_type=std_logic lab=$net}"]
}

# The attributes of one device instance, with the same values the netlist
# writer gives it.
proc lamhold::schematic::attributes {instance type size} {
    variable devices
    set model [dict get $devices $type model]
    switch -- $type {
        nfet - pfet {
            set w [dict get $size w]
            set nf [dict get $size nf]
            lassign [lamhold::netlist::junctions $w $nf] ad pd as ps
            return [format "name=%s W=%g L=%s nf=%d mult=1 ad=%.4g as=%.4g pd=%.4g ps=%.4g nrd=0 nrs=0 sa=0 sb=0 sd=0 model=%s spiceprefix=\"\"" \
                $instance [expr {$w * $nf}] [dict get $size l] $nf $ad $as $pd $ps $model]
        }
        mim {
            return "name=$instance W=[dict get $size w] L=[dict get $size l] MF=1 model=$model spiceprefix=\"\""
        }
        res {
            return "name=$instance L=[dict get $size l] mult=1 model=$model spiceprefix=\"\""
        }
    }
}

# The port pins of a cell, in a column at the left.
proc lamhold::schematic::ports {cell ports} {
    set lines {}
    set y 0
    foreach port $ports {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} [direction $cell $port]]
        lappend lines "C {$symbol} -200 $y 0 0 {name=p[incr index] lab=$port}"
        incr y 40
    }
    return $lines
}

# The schematic of a cell of devices.
proc lamhold::schematic::cell {name body sizes source} {
    variable devices
    variable columns
    variable across
    variable down
    set lines [list [version $source] "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines {*}[ports $name [dict get $body ports]]
    set section [dict get $sizes [dict get $body sizes]]
    set place 0
    set index 0
    foreach {instance key pins} [dict get $body devices] {
        set size [dict get $section $key]
        set type [dict get $size type]
        set x [expr {($place % $columns) * $across}]
        set y [expr {($place / $columns) * $down}]
        incr place
        lappend lines "C {[dict get $devices $type symbol]} $x $y 0 0 {[attributes $instance $type $size]}"
        foreach net $pins offset [dict get $devices $type pins] {
            lassign $offset dx dy
            lappend lines {*}[label [expr {$x + $dx}] [expr {$y + $dy}] $dx $dy $net [incr index]]
        }
    }
    return [join $lines \n]\n
}

# Pin positions of a cell symbol: inputs and supplies on the left, the rest
# on the right, as {port x y} in port order.
proc lamhold::schematic::pins {cell ports} {
    set left 0
    set right 0
    set found {}
    foreach port $ports {
        if {[direction $cell $port] eq "in" || $port in {VDD VSS}} {
            lappend found [list $port -100 [expr {-60 + 20 * $left}]]
            incr left
        } else {
            lappend found [list $port 100 [expr {-60 + 20 * $right}]]
            incr right
        }
    }
    return $found
}

# The symbol of a cell, with its pins in the order of the cell's ports. A
# testbench netlists the top cell's symbol as an instance alone, so that the
# netlist under test can be put in its place.
proc lamhold::schematic::symbol {name ports source {top 0}} {
    set pins [pins $name $ports]
    set bottom -60
    foreach pin $pins {
        set bottom [expr {max($bottom, [lindex $pin 2])}]
    }
    incr bottom 20
    set kind "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
    if {$top} {
        append kind "spice_sym_def=\"* $name is the netlist under test, put in by the run\"\n"
    }
    set lines [list [version $source] "G {}" "K {$kind}" "V {}" "S {}" "E {}"]
    lappend lines "L 4 -80 -80 80 -80 {}" "L 4 80 -80 80 $bottom {}" "L 4 80 $bottom -80 $bottom {}" \
        "L 4 -80 $bottom -80 -80 {}"
    foreach pin $pins {
        lassign $pin port x y
        set inner [expr {$x < 0 ? -80 : 80}]
        lappend lines "L 4 $x $y $inner $y {}" \
            "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=[direction $name $port]}"
        if {$x < 0} {
            lappend lines "T {$port} -75 [expr {$y - 4}] 0 0 0.2 0.2 {}"
        } else {
            lappend lines "T {$port} 75 [expr {$y - 4}] 0 1 0.2 0.2 {}"
        }
    }
    lappend lines "T {@symname} -80 -100 0 0 0.25 0.25 {}" "T {@name} -80 [expr {$bottom + 5}] 0 0 0.25 0.25 {}"
    return [join $lines \n]\n
}

# The schematic of the top cell, its cells in one row with a label at each pin.
proc lamhold::schematic::top {name body cells source} {
    variable across
    set lines [list [version $source] "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines {*}[ports $name [dict get $body ports]]
    set x 0
    set index 0
    foreach {instance subcell nets} [dict get $body cells] {
        lappend lines "C {$subcell.sym} $x 0 0 0 {name=$instance}"
        foreach net $nets pin [pins $subcell [dict get $cells $subcell ports]] {
            lassign $pin port px py
            lappend lines {*}[label [expr {$x + $px}] $py $px 0 $net [incr index]]
        }
        incr x [expr {2 * $across}]
    }
    return [join $lines \n]\n
}

# Every schematic and symbol of the sizes into a folder. Returns the files.
proc lamhold::schematic::write {sizes folder source} {
    set cells [lamhold::topology::cells_of [lamhold::sizes::polarity $sizes]]
    set written {}
    dict for {name body} $cells {
        if {[dict exists $body devices]} {
            set text [cell $name $body $sizes $source]
            set top 0
        } else {
            set text [top $name $body $cells $source]
            set top 1
        }
        lappend written [lamhold::sizer::save [file join $folder $name.sch] $text]
        lappend written [lamhold::sizer::save [file join $folder $name.sym] [symbol $name [dict get $body ports] $source $top]]
    }
    return $written
}

proc lamhold::schematic::fail {file key message} {
    return -code error -errorcode {LAMHOLD VIEWS} "$file: $key: $message"
}

# Netlists a schematic with xschem in batch into a folder, as a subcircuit
# for LVS when lvs is set. Returns the netlist.
proc lamhold::schematic::netlist {schematic folder rcfile {lvs 1}} {
    global env
    foreach file [list $schematic $rcfile] {
        if {![file readable $file]} {
            fail $file file "cannot be read"
        }
    }
    if {![info exists env(HOME)]} {
        fail $schematic HOME "is not set, and xschem keeps its settings there"
    }
    file mkdir [file join $env(HOME) .xschem]
    file delete -force $folder
    file mkdir $folder
    set settings "set undo_type memory"
    if {$lvs} {
        append settings "; set top_is_subckt 1; set lvs_netlist 1"
    }
    set failed [catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl $settings -o $folder $schematic 2>@1} output]
    set channel [open [file join $folder xschem.log] w]
    puts $channel $output
    close $channel
    foreach line [split $output \n] {
        if {[regexp -nocase {error|not found|cannot} $line]} {
            fail $schematic xschem $line
        }
    }
    set result [file join $folder [file rootname [file tail $schematic]].spice]
    if {$failed || ![file exists $result] || [file size $result] == 0} {
        fail $schematic xschem "no netlist, see $folder/xschem.log"
    }
    return $result
}

# Compares a cell in two netlists with netgen and the kit's set-up. Returns
# the line of netgen's verdict when they match with no property error.
proc lamhold::schematic::compare {first second cell folder} {
    global env
    foreach file [list $first $second] {
        if {![file readable $file]} {
            fail $file file "cannot be read"
        }
    }
    set setup [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file readable $setup]} {
        fail $setup file "cannot be read"
    }
    file mkdir $folder
    set report [file join $folder netgen.out]
    file delete -force $report
    set failed [catch {exec netgen -batch lvs [list $first $cell] [list $second $cell] $setup $report 2>@1} output]
    set channel [open [file join $folder netgen.log] w]
    puts $channel $output
    close $channel
    if {![file readable $report]} {
        fail $report file "netgen wrote no report, see $folder/netgen.log"
    }
    return [verdict $report]
}

# netgen's verdict from its report: a match with no property error, or an
# error naming the report and what it found.
proc lamhold::schematic::verdict {report} {
    set channel [open $report]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Final result:\s*(.*)$} $text -> final]} {
        fail $report "Final result" "missing"
    }
    if {[regexp -line {^(.*property errors.*)$} $text -> line]} {
        fail $report property $line
    }
    if {![regexp {^Circuits match uniquely\.?$} [string trim $final]]} {
        fail $report "Final result" [string trim $final]
    }
    return [string trim $final]
}
