source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

proc spec_file {name} {
    return [file join [run_folder spec] $name.spec]
}

# a copy of specs/sha.spec with one edit
proc copy_spec {name edit} {
    set channel [open specs/sha.spec]
    set text [read $channel]
    close $channel
    set edited [string map $edit $text]
    if {$edited eq $text} {
        error "the edit [list $edit] changes nothing in specs/sha.spec"
    }
    file mkdir [run_folder spec]
    set file [spec_file $name]
    set channel [open $file w]
    puts -nonewline $channel $edited
    close $channel
    return $file
}

proc read_error {name edit} {
    set file [copy_spec $name $edit]
    if {![catch {lamhold::spec::read $file} message]} {
        return "read without an error"
    }
    return $message
}

# names of the [[spec]] rows of the locked limits, in order
proc locked_rows {} {
    set channel [open signoff/sha.limits.toml]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set section {}
    foreach line $lines {
        if {[regexp {^\s*\[\[?([a-z_]+)\]?\]\s*$} $line -> section]} {
            continue
        }
        if {$section eq "spec" && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

test spec-1 {the real specification reads, with its units kept} -body {
    set spec [lamhold::spec::read specs/sha.spec]
    set units [dict get $spec units]
    list [dict keys [dict get $spec rows]] \
        [dict get $spec conditions vdd] \
        [dict get $spec rows settling max] [dict get $units rows.settling.max] \
        [dict get $spec rows pedestal] \
        [dict get $spec corners ff_cold] [dict get $units corners.ff_cold.temp]
} -result [list [locked_rows] \
    {nominal 3.3 min 3.0 max 3.6} \
    5 ns \
    {figure pedestal.pedestal_mv min -5 max 5 unit mV stretch false corners {tt ss_hot ff_cold} samples 40 statistic 3sigma} \
    {process ff vdd 3.6 temp -40 res low cap low} C]

test spec-2 {an unknown key is refused} -body {
    read_error unknown [list "figure  settling.settle_ns" "figure  settling.settle_ns\n        margin  {1 ns}"]
} -result "[spec_file unknown]: rows.settling.margin: unknown key"

test spec-3 {a missing key is refused} -body {
    read_error missing [list "figure  supply.idd_ma\n" ""]
} -result "[spec_file missing]: rows.supply.figure: missing"

test spec-3.1 {a missing row is refused} -body {
    set area "    area {\n        figure  sha.area_um2\n        max     {50000 um2}\n        stretch true\n    }\n"
    read_error missing_row [list $area ""]
} -result "[spec_file missing_row]: rows.area: missing"

test spec-3.2 {a row without limits is refused} -body {
    read_error no_limit [list "max     {3 mA}\n" ""]
} -result "[spec_file no_limit]: rows.supply: missing min and max, one or both are needed"

test spec-4 {an empty value is refused} -body {
    read_error empty [list "ibias             {50 uA}" "ibias             {}"]
} -result "[spec_file empty]: conditions.ibias: empty value"

test spec-5 {a garbled number is refused} -body {
    read_error garbled [list "{-60 dBc}" "{-6O dBc}"]
} -result "[spec_file garbled]: rows.thd.max: expected a number, got '-6O'"

test spec-5.1 {a number with a leading zero is refused rather than read as octal} -body {
    read_error octal [list "{40 count}" "{040 count}"]
} -result "[spec_file octal]: rows.pedestal.samples: expected a number, got '040'"

test spec-5.2 {a number without its unit is refused} -body {
    read_error bare [list "{0.5 pF}" "0.5"]
} -result "[spec_file bare]: conditions.load: expected a number and its unit, got '0.5'"

test spec-6 {a wrong unit is refused} -body {
    read_error unit [list "{5 ns}" "{5 us}"]
} -result "[spec_file unit]: rows.settling.max: expected unit ns, got 'us'"

test spec-7 {a VDD just past 5 V is refused} -body {
    read_error high_vdd [list "max {3.6 V}" "max {5.001 V}"]
} -result "[spec_file high_vdd]: conditions.vdd.max: 5.001 V is above 5 V"

test spec-8 {a VDD of exactly 5 V is taken} -body {
    set file [copy_spec top_vdd [list "max {3.6 V}" "max {5 V}"]]
    dict get [lamhold::spec::read $file] conditions vdd max
} -result 5

test spec-8.1 {a negative load is refused} -body {
    read_error negative_load [list "{0.5 pF}" "{-0.5 pF}"]
} -result "[spec_file negative_load]: conditions.load: -0.5 pF is below 0 pF"

test spec-8.2 {a corner outside the VDD range is refused} -body {
    read_error corner_vdd [list "process ff vdd {3.6 V}" "process ff vdd {3.7 V}"]
} -result "[spec_file corner_vdd]: corners.ff_cold.vdd: 3.7 V is outside the VDD range of 3.0 to 3.6 V"

test spec-8.3 {a row at an unknown corner is refused} -body {
    read_error row_corner [list "corners tt\n        stretch" "corners {tt ss_cold}\n        stretch"]
} -result "[spec_file row_corner]: rows.hd3_model.corners: unknown corner 'ss_cold'"

test spec-8.4 {a flag other than 0 or 1 is refused} -body {
    read_error flag [list "{1 flag}" "{2 flag}"]
} -result "[spec_file flag]: rows.hd3_model_sign.min: expected a flag of 0 or 1, got '2'"

test spec-9 {a min above its max is refused} -body {
    read_error crossed [list "{-5 mV}" "{5.001 mV}"]
} -result "[spec_file crossed]: rows.pedestal.min: 5.001 mV is above max 5 mV"

test spec-9.1 {a VDD range turned around is refused} -body {
    read_error crossed_vdd [list "min {3.0 V} max {3.6 V}" "min {3.6 V} max {3.0 V}"]
} -result "[spec_file crossed_vdd]: conditions.vdd.min: 3.6 V is above max 3.0 V"

test spec-10 {the JSON parses back and has every row of the limits} -body {
    set spec [json::json2dict [exec tclsh bin/lamhold spec --json specs/sha.spec]]
    set rows [dict get $spec rows]
    set found {}
    foreach row $rows {
        lappend found [dict get $row name]
    }
    set settling [lsearch -inline -index 1 $rows settling]
    set sfdr [lsearch -inline -index 1 $rows sfdr_low]
    list [expr {$found eq [locked_rows]}] $settling [dict get $sfdr stretch] \
        [dict get $spec conditions load]
} -result {1 {name settling figure settling.settle_ns max 5 unit ns stretch false} true {value 0.5 unit pF}}

test spec-11 {a failing spec --json prints nothing on stdout and exits 1} -body {
    set file [copy_spec failing [list "{5 ns}" "{5 us}"]]
    set out [file join [run_folder spec] failing.out]
    set err [file join [run_folder spec] failing.err]
    set code [catch {exec tclsh bin/lamhold spec --json $file >$out 2>$err} message options]
    set status [lreplace [dict get $options -errorcode] 1 1]
    set channel [open $out]
    set stdout [read $channel]
    close $channel
    set channel [open $err]
    set stderr [string trimright [read $channel]]
    close $channel
    list $code $status [string length $stdout] $stderr
} -result [list 1 {CHILDSTATUS 1} 0 "lamhold spec: [spec_file failing]: rows.settling.max: expected unit ns, got 'us'"]

test spec-12 {spec without --json checks and prints nothing} -body {
    exec tclsh bin/lamhold spec specs/sha.spec
} -result {}

cleanupTests
