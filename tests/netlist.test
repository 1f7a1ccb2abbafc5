source [file join [file dirname [file normalize [info script]]] common.tcl]

proc copy_sizes {name edit} {
    set channel [open tests/cases/sha.sizes.tcl]
    set text [read $channel]
    close $channel
    set edited [string map $edit $text]
    if {$edited eq $text} {
        error "the edit [list $edit] changes nothing in tests/cases/sha.sizes.tcl"
    }
    set text $edited
    set folder [run_folder netlist]
    file mkdir $folder
    set file [file join $folder $name.tcl]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

test netlist-1 {the netlist has every cell and only kit devices} -body {
    set output [file join [run_folder netlist] sha.spice]
    lamhold::netlist::write tests/cases/sha.sizes.tcl $output
    set channel [open $output]
    set text [read $channel]
    close $channel
    set models {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s.*\s(sky130_\S+)\s} $line -> model]} {
            dict incr models $model
        } elseif {[regexp {^[RCLVIEGFHBD]} $line]} {
            error "ideal element: $line"
        }
    }
    list [regexp -all {(?m)^\.subckt (sha_channel|sha_bias|sha_phases|sha) } $text] \
        [lsort [dict keys $models]]
} -result {4 {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__res_xhigh_po_0p35}}

test netlist-2 {the top cell has the pins of the plan in order} -body {
    set output [file join [run_folder netlist] sha.spice]
    lamhold::netlist::write tests/cases/sha.sizes.tcl $output
    set channel [open $output]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt sha (.*)$} $text -> pins
    set pins
} -result {VDD VSS INP INN OUTP OUTN CLK IBIAS}

test netlist-3 {B_in meets the pedestal budget of 60 um2} -body {
    set sizes [lamhold::sizes::read tests/cases/sha.sizes.tcl]
    set bin [dict get $sizes channel bin]
    expr {[dict get $bin w] * [dict get $bin nf] * [dict get $bin l] >= 60}
} -result 1

test netlist-4 {a garbled width fails with the file and key, and writes nothing} -body {
    set file [copy_sizes garbled [list "w 15   l 0.5 nf 8" "w 1x5  l 0.5 nf 8"]]
    set output [file join [run_folder netlist] garbled.spice]
    file delete $output
    set result [catch {lamhold::netlist::write $file $output} message]
    list $result [string match "*garbled.tcl: channel.bin.w: *1x5*" $message] [file exists $output]
} -result {1 1 0}

test netlist-5 {a missing size fails with the file and key} -body {
    set file [copy_sizes missing [list "w 5    l 0.5 nf 2" "w 5    nf 2"]]
    catch {lamhold::sizes::read $file} message
    string match "*missing.tcl: channel.s2.l: missing" $message
} -result 1

test netlist-6 {a length just under the kit minimum fails} -body {
    set file [copy_sizes short [list "w 5    l 0.5 nf 2" "w 5    l 0.495 nf 2"]]
    catch {lamhold::sizes::read $file} message
    string match "*short.tcl: channel.s2.l: 0.495 is below the kit minimum of 0.5" $message
} -result 1

test netlist-7 {the kit minimum length itself is taken} -body {
    set sizes [lamhold::sizes::read tests/cases/sha.sizes.tcl]
    dict get $sizes channel s2 l
} -result 0.5

test netlist-8 {a missing device fails with the file and key} -body {
    regexp -line {^\s*osink .*$} [read [set channel [open tests/cases/sha.sizes.tcl]]][close $channel] line
    set file [copy_sizes nodevice [list $line ""]]
    catch {lamhold::sizes::read $file} message
    set message
} -match glob -result {*nodevice.tcl: channel.osink: missing}

test netlist-9 {a missing sizes file fails with its name} -body {
    catch {lamhold::sizes::read nofile.tcl} message
    set message
} -result {nofile.tcl: file: cannot be read}

test netlist-10 {the command line writes nothing on a garbled file} -body {
    set file [copy_sizes cli [list "nf 12" "nf 1.5"]]
    set output [file join [run_folder netlist] cli.spice]
    file delete $output
    set code [catch {exec tclsh bin/lamhold netlist $file $output} message]
    list $code [string match "*cli.tcl: channel.sink.nf: *1.5*" $message] [file exists $output]
} -result {1 1 0}

test netlist-11 {junctions follow the generator's columns, drains outside} -body {
    lamhold::netlist::junctions 5 2
} -result {2.9 21.16 1.45 10.58}

test netlist-12 {an odd finger count has as many drains as sources} -body {
    lamhold::netlist::junctions 4 1
} -result {1.16 8.58 1.16 8.58}

# the pfet channel

proc pfet_netlist {} {
    set output [file join [run_folder netlist] sha_pfet.spice]
    lamhold::netlist::write tests/cases/sha_pfet.sizes.tcl $output
    set channel [open $output]
    set text [read $channel]
    close $channel
    set cards {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s} $line -> name]} {
            dict lappend cards $name $line
        } elseif {[regexp {^[RCLVIEGFHBD]} $line]} {
            error "ideal element: $line"
        }
    }
    return [list $text $cards]
}

# pins and model of the one card of an instance, as {d g s b model}
proc pins {cards name} {
    set words [lindex [dict get $cards $name] 0]
    return [lrange $words 1 5]
}

test netlist-13 {every pfet follower of the pfet channel has its body on its source} -body {
    lassign [pfet_netlist] text cards
    set found {}
    foreach name {XBIN XBOUT XB1 XVX} {
        lassign [pins $cards $name] drain gate source body model
        lappend found $name [expr {$body eq $source}] $drain $model
    }
    set found
} -result {XBIN 1 VSS sky130_fd_pr__pfet_g5v0d10v5 XBOUT 1 VSS sky130_fd_pr__pfet_g5v0d10v5 XB1 1 VSS sky130_fd_pr__pfet_g5v0d10v5 XVX 1 VSS sky130_fd_pr__pfet_g5v0d10v5}

test netlist-14 {S1 of the pfet channel is an nfet from M to VB1 on PHBB} -body {
    lassign [pfet_netlist] text cards
    pins $cards XS1
} -result {M PHBB VB1 VSS sky130_fd_pr__nfet_g5v0d10v5}

test netlist-15 {the pfet channel sources B_in from VDD, steers it to VX in hold, and buffers V_B2 with an nfet} -body {
    lassign [pfet_netlist] text cards
    list [pins $cards XSINK] [lrange [pins $cards XSW] 0 3] [lrange [pins $cards XST] 0 3] \
        [pins $cards XB2] [lrange [dict get $cards XNC] 0 0]
} -result {{SD NSW VDD VDD sky130_fd_pr__pfet_g5v0d10v5} {M PHBB SD VDD} {VX PHB SD VDD} {VDD VG2 VB2 VSS sky130_fd_pr__nfet_g5v0d10v5} {{XNC NOUT PHBB sky130_fd_pr__cap_mim_m3_1 W=5.7 L=5.7 MF=1}}}

test netlist-16 {the pfet top cell has the pins of the plan and wires PHBB to the bias} -body {
    lassign [pfet_netlist] text cards
    regexp -line {^\.subckt sha (.*)$} $text -> pins
    regexp -line {^XBIAS (.*) sha_bias$} $text -> bias
    list $pins $bias [regexp -all {(?m)^\.subckt (sha_channel|sha_bias|sha_phases|sha) } $text]
} -result {{VDD VSS INP INN OUTP OUTN CLK IBIAS} {VDD VSS IBIAS PHBB NOUT NSW VB1 VB2 VX} 4}

test netlist-17 {the nfet cells are those of the variable the layout reads} -body {
    list [expr {[lamhold::topology::cells_of nfet] eq $lamhold::topology::cells}] \
        [expr {[lamhold::sizes::needed pfet] eq [lamhold::sizes::needed nfet]}] \
        [catch {lamhold::topology::cells_of nmos} message] $message
} -result {1 1 1 {polarity: expected nfet or pfet, got 'nmos'}}

test netlist-18 {a garbled polarity fails with the file and key, and writes nothing} -body {
    set file [copy_sizes polarity [list "levels \{" "polarity nmos\nlevels \{"]]
    set output [file join [run_folder netlist] polarity.spice]
    file delete $output
    set result [catch {lamhold::netlist::write $file $output} message]
    list $result [string match "*polarity.tcl: polarity: expected nfet or pfet, got 'nmos'" $message] [file exists $output]
} -result {1 1 0}

test netlist-19 {a device type that the polarity does not use fails with the file and key} -body {
    set file [copy_sizes mixed [list "levels \{" "polarity pfet\nlevels \{"]]
    catch {lamhold::sizes::read $file} message
    set message
} -match glob -result {*mixed.tcl: channel.bin.type: the pfet channel needs a pfet here, got nfet}

test netlist-20 {the layout refuses a pfet sizes file, naming the file and polarity} -setup {
    set gds build/gds/sha.gds
    set before [expr {[file exists $gds] ? [file mtime $gds] : {}}]
} -body {
    set sizes [lamhold::sizes::read tests/cases/sha_pfet.sizes.tcl]
    catch {lamhold::sizes::require tests/cases/sha_pfet.sizes.tcl $sizes nfet "the layout draws the nfet channel only"} message
    set rc [list $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
    set code [catch {exec env LAMHOLD_SIZES=tests/cases/sha_pfet.sizes.tcl \
        magic -dnull -noconsole -rcfile {*}$rc layout/sha.tcl < /dev/null 2>@1} output]
    list $message $code \
        [llength [lsearch -all [split $output \n] "layout: tests/cases/sha_pfet.sizes.tcl: polarity: *"]] \
        [expr {([file exists $gds] ? [file mtime $gds] : {}) eq $before}]
} -result {{tests/cases/sha_pfet.sizes.tcl: polarity: the layout draws the nfet channel only, got pfet} 1 1 1}

cleanupTests
