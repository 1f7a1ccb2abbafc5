source [file join [file dirname [file normalize [info script]]] common.tcl]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# the committed views and the project's xschemrc, copied with one edit
proc edited {name from to} {
    set folder [run_folder views/$name]
    file delete -force $folder
    file mkdir $folder
    file copy xschem $folder/xschem
    file copy xschemrc $folder/xschemrc
    set file $folder/xschem/sha_channel.sch
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$file: no '$from' to change"
    }
    set channel [open $file w]
    puts -nonewline $channel [regsub -- [string map {\{ \\\{ \} \\\}} $from] $text $to]
    close $channel
    return $folder
}

# the width of B_in in the sized schematic, as the view writes it
proc width {} {
    global block
    set bin [dict get [lamhold::sizes::read $block] channel bin]
    return [format %g [expr {[dict get $bin w] * [dict get $bin nf]}]]
}

test views-1.1 {every generated schematic opens and netlists in batch without an error} -body {
    set found {}
    foreach file [lsort [glob xschem/*.sch]] {
        set name [file rootname [file tail $file]]
        if {[catch {lamhold::schematic::netlist $file [run_folder views/open/$name] xschemrc 0} message]} {
            lappend found $message
        }
    }
    list [llength [glob xschem/*.sch]] $found
} -result {4 {}}

test views-1.2 {every generated view names its generator in its first line} -body {
    set found {}
    foreach file [lsort [glob xschem/*.sch xschem/*.sym]] {
        set channel [open $file]
        gets $channel line
        close $channel
        if {![string match "v {xschem version=* written by bin/lamhold size from *, do not edit}" $line]} {
            lappend found $file
        }
    }
    set found
} -result {}

test views-1.3 {the symbol of sha has the eight pins of the pin table in order} -body {
    set channel [open xschem/sha.sym]
    set text [read $channel]
    close $channel
    set pins {}
    foreach {- name dir} [regexp -all -inline {name=(\w+) dir=(\w+)} $text] {
        lappend pins $name $dir
    }
    set pins
} -result {VDD inout VSS inout INP in INN in OUTP out OUTN out CLK in IBIAS in}

test views-2.1 {the xschem netlist of sha matches the netlist of the sizes} -body {
    set netlist [lamhold::schematic::netlist xschem/sha.sch [run_folder views/sha] xschemrc]
    lamhold::schematic::compare $netlist build/netlist/sha.spice sha [run_folder views/sha]
} -result {Circuits match uniquely.}

test views-2.2 {a schematic copy with B_in's width changed fails the comparison} -body {
    set folder [edited wider "name=XBIN W=[width] " "name=XBIN W=[expr {[width] + 10}] "]
    set netlist [lamhold::schematic::netlist $folder/xschem/sha.sch $folder/xs $folder/xschemrc]
    set message [failure {lamhold::schematic::compare $netlist build/netlist/sha.spice sha $folder/ng}]
    list [string match "*netgen.out: property: Netlists match uniquely with property errors.*" $message]
} -result 1

test views-2.3 {a schematic copy with B_in's source on the sink's drain fails the comparison} -body {
    set folder [edited shorted "sig_type=std_logic lab=M\}" "sig_type=std_logic lab=SD\}"]
    set netlist [lamhold::schematic::netlist $folder/xschem/sha.sch $folder/xs $folder/xschemrc]
    set message [failure {lamhold::schematic::compare $netlist build/netlist/sha.spice sha $folder/ng}]
    list [string match "*netgen.out: *" $message] [string match "*match uniquely.*" $message]
} -result {1 0}

test views-2.4 {a missing netlist fails with its name} -body {
    failure {lamhold::schematic::compare build/netlist/nosuch.spice build/netlist/sha.spice sha [run_folder views/missing]}
} -result {build/netlist/nosuch.spice: file: cannot be read}

test views-2.5 {a report without netgen's final result fails with the report and key} -body {
    set report [file join [run_folder views/garbled] netgen.out]
    file mkdir [file dirname $report]
    set channel [open $report w]
    puts $channel "Netlists match uniquely."
    close $channel
    failure {lamhold::schematic::verdict $report}
} -result "[file join [run_folder views/garbled] netgen.out]: Final result: missing"

test views-2.6 {a missing schematic fails with its name} -body {
    failure {lamhold::schematic::netlist xschem/nosuch.sch [run_folder views/nosuch] xschemrc}
} -result {xschem/nosuch.sch: file: cannot be read}

test views-3.1 {the views that the sizes give are the committed views} -body {
    set folder [run_folder views/again]
    file delete -force $folder
    lamhold::schematic::write [lamhold::sizes::read $block] $folder specs/sha.spec
    set found {}
    foreach file [lsort [glob xschem/*.sch xschem/*.sym]] {
        set channel [open $file]
        set committed [read $channel]
        close $channel
        set channel [open $folder/[file tail $file]]
        set written [read $channel]
        close $channel
        if {$committed ne $written} {
            lappend found [file tail $file]
        }
    }
    set found
} -result {}

test views-3.2 {the supply testbench netlists sha as an instance alone} -body {
    set folder [run_folder views/supply]
    set deck [lamhold::schematic::netlist benches/supply.sch $folder xschemrc 0]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    list [regexp -line {^XDUT vdd vss inp inn outp outn clk ibias sha$} $text] \
        [regexp -line {^\.subckt} $text] [regexp -line {^VDD vdd 0 \{vdd\}$} $text]
} -result {1 0 1}

test views-3.3 {running a deck that is missing fails with its name} -body {
    catch {exec tclsh bin/lamhold run build/benches/nosuch.spice tt} message
    set message
} -result {lamhold run: build/benches/nosuch.spice: cannot be read}

cleanupTests
