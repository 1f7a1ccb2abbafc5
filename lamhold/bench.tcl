# Testbench support: the levels every bench drives, and the waveforms that
# the decks write for their post scripts

namespace eval lamhold::bench {
    # the parameter names that each testbench takes from the sizes
    variable parameters {vcm amp ibias}
}

proc lamhold::bench::fail {source key message} {
    return -code error -errorcode {LAMHOLD BENCH} "$source: $key: $message"
}

# Values of the bench parameters for a sizes file: the input common mode,
# the amplitude of each input at full scale (a quarter of the differential
# peak-to-peak) and the reference current.
proc lamhold::bench::levels {sizesfile} {
    set levels [dict get [lamhold::sizes::read $sizesfile] levels]
    return [dict create \
        vcm [dict get $levels vcm_v] \
        amp [expr {[dict get $levels fs_diff_vpp] / 4.0}] \
        ibias [expr {[dict get $levels ibias_ua] * 1e-6}]]
}

# The .param line that each testbench carries, written by xschem through the
# project's xschemrc.
proc lamhold::bench::parameter_line {sizesfile} {
    set line .param
    dict for {name value} [levels $sizesfile] {
        append line " $name=[format %.6g $value]"
    }
    return $line
}

# The bench parameters as a netlisted deck sets them. A parameter set twice
# or not at all fails with the deck and the name.
proc lamhold::bench::deck_levels {deck} {
    variable parameters
    if {![file readable $deck]} {
        fail $deck file "cannot be read"
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $body] {
            set name [string tolower $name]
            if {$name ni $parameters} {
                continue
            }
            if {[dict exists $found $name]} {
                fail $deck $name "set more than once"
            }
            dict set found $name $value
        }
    }
    foreach name $parameters {
        if {![dict exists $found $name]} {
            fail $deck $name "not set by a .param line"
        }
    }
    return $found
}

# Holds a netlisted deck to the levels of the sizes. Returns the deck's
# values, or fails naming the deck, the parameter and both values.
proc lamhold::bench::agree {deck sizesfile} {
    set wanted [levels $sizesfile]
    set found [deck_levels $deck]
    dict for {name value} $wanted {
        set given [dict get $found $name]
        if {![string is double -strict $given]} {
            fail $deck $name "expected a number, got '$given'"
        }
        if {abs($given - $value) > 1e-9 * max(abs($value), 1e-12)} {
            fail $deck $name "$given, where $sizesfile gives $value"
        }
    }
    return $found
}

# Columns of a file that ngspice's wrdata wrote with wr_singlescale and
# wr_vecnames set: a header of vector names, then one row of numbers per
# time point. Returns a dict of name and list of values. A missing file, an
# empty one, a row of the wrong length or a value that is not a number
# fails with the file and the line.
proc lamhold::bench::wave {file} {
    if {![file readable $file]} {
        fail $file file "cannot be read"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        fail $file "line 1" "expected a header of vector names, got '[lindex $lines 0]'"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            fail $file "line 1" "expected a header of vector names, got numbers"
        }
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail $file "line $number" "expected [llength $names] values, got [llength $values]"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail $file "line $number" "'$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    if {$number < 3} {
        fail $file rows "no data"
    }
    set result {}
    foreach name $names column $columns {
        dict set result [string tolower $name] $column
    }
    return $result
}

# One column of a wave, or an error naming the file and the vector.
proc lamhold::bench::column {wave name file} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {
        fail $file $name "no such vector in the file"
    }
    return [dict get $wave $name]
}

# Times of a wave, which must rise from row to row. A repeated or falling
# time fails with the file and its line.
proc lamhold::bench::rising {times file} {
    set previous {}
    set line 1
    foreach time $times {
        incr line
        if {$previous ne "" && $time <= $previous} {
            fail $file "line $line" "time $time does not follow $previous"
        }
        set previous $time
    }
    return $times
}

# The folder that a post script reads: SIGNOFF_DIR, or the folder given.
proc lamhold::bench::folder {arguments} {
    global env
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[llength $arguments] > 1} {
        error "expected at most one folder, got '$arguments'"
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR: not set, and no folder was given"
    }
    return $env(SIGNOFF_DIR)
}
