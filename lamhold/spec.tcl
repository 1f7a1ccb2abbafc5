# Reading and checking the specification file

namespace eval lamhold::spec {
    namespace export read main

    # expected unit of each number, first matching key wins
    variable units {
        conditions.vdd.*             V
        conditions.sample_rate       MS/s
        conditions.full_scale_diff   Vpp
        conditions.input_common_mode V
        conditions.load              pF
        conditions.ibias             uA
        corners.*.vdd                V
        corners.*.temp               C
        rows.*.samples               count
    }

    # unit of the limits of each row
    variable rows {
        thd            dBc
        sndr           dB
        feedthrough    dB
        settling       ns
        pedestal       mV
        supply         mA
        hd3_model      dB
        hd3_model_sign flag
        sfdr_low       dB
        sfdr_high      dB
        area           um2
    }

    # bounds of single values, first matching key wins
    variable ranges {
        conditions.vdd.*             {>= 1 <= 5}
        conditions.sample_rate       {> 0}
        conditions.full_scale_diff   {> 0}
        conditions.input_common_mode {>= 0}
        conditions.load              {>= 0}
        conditions.ibias             {> 0}
        corners.*.temp               {>= -55 <= 150}
        rows.*.samples               {>= 2}
    }

    variable processes {tt ss ff sf fs}
    variable extremes {low high}
    variable statistics {mean 3sigma}
}

proc lamhold::spec::fail {file key message} {
    return -code error -errorcode {LAMHOLD SPEC} "$file: $key: $message"
}

proc lamhold::spec::first {table key} {
    dict for {pattern value} $table {
        if {[string match $pattern $key]} {
            return $value
        }
    }
    return {}
}

proc lamhold::spec::unit {key} {
    variable units
    variable rows
    if {[regexp {^rows\.([^.]+)\.(min|max)$} $key -> row]} {
        return [dict get $rows $row]
    }
    return [first $units $key]
}

# A dict holding the required keys and perhaps the optional ones (any key for *), none empty.
proc lamhold::spec::table {file key value required {optional {}}} {
    if {$value eq ""} {
        fail $file $key "empty value"
    }
    if {[catch {dict size $value} size] || [llength $value] % 2} {
        fail $file $key "expected a dict, got '$value'"
    }
    if {2 * $size != [llength $value]} {
        set seen {}
        foreach {name entry} $value {
            if {$name in $seen} {
                fail $file $key.$name "given twice"
            }
            lappend seen $name
        }
    }
    if {$optional ne "*"} {
        foreach name [dict keys $value] {
            if {$name ni $required && $name ni $optional} {
                fail $file $key.$name "unknown key"
            }
        }
    }
    foreach name $required {
        if {![dict exists $value $name]} {
            fail $file $key.$name "missing"
        }
    }
    dict for {name entry} $value {
        if {$entry eq ""} {
            fail $file $key.$name "empty value"
        }
    }
    return $value
}

# The number of a value given with its unit, checked against the tables
proc lamhold::spec::quantity {file key value} {
    variable ranges
    set expected [unit $key]
    if {$value eq ""} {
        fail $file $key "empty value"
    }
    if {[catch {llength $value} count] || $count != 2} {
        fail $file $key "expected a number and its unit, got '$value'"
    }
    lassign $value number given

    # Numbers follow the JSON grammar, which also keeps Tcl 8.6 from reading 010 as octal.
    if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $number]} {
        fail $file $key "expected a number, got '$number'"
    }
    if {abs($number) > 1e300} {
        fail $file $key "expected a finite number, got '$number'"
    }
    if {$given ne $expected} {
        fail $file $key "expected unit $expected, got '$given'"
    }
    switch -- $expected {
        flag {
            if {$number ni {0 1}} {
                fail $file $key "expected a flag of 0 or 1, got '$number'"
            }
        }
        count {
            if {![string is integer -strict $number]} {
                fail $file $key "expected a whole number, got '$number'"
            }
        }
    }

    foreach {relation bound} [first $ranges $key] {
        switch -- $relation {
            >= {set inside [expr {$number >= $bound}]; set words "is below"}
            <= {set inside [expr {$number <= $bound}]; set words "is above"}
            >  {set inside [expr {$number > $bound}];  set words "is not above"}
        }
        if {!$inside} {
            if {$expected in {flag count}} {
                fail $file $key "$number $words $bound"
            }
            fail $file $key "$number $expected $words $bound $expected"
        }
    }
    return $number
}

proc lamhold::spec::choice {file key value choices} {
    if {$value ni $choices} {
        fail $file $key "expected one of $choices, got '$value'"
    }
    return $value
}

proc lamhold::spec::conditions {file body units_variable} {
    upvar 1 $units_variable units
    set given [table $file conditions $body \
        {vdd sample_rate full_scale_diff input_common_mode load ibias}]
    set conditions {}
    dict for {name value} $given {
        if {$name eq "vdd"} {
            table $file conditions.vdd $value {nominal min max}
            foreach level {nominal min max} {
                set key conditions.vdd.$level
                dict set conditions vdd $level [quantity $file $key [dict get $value $level]]
                dict set units $key [unit $key]
            }
        } else {
            set key conditions.$name
            dict set conditions $name [quantity $file $key $value]
            dict set units $key [unit $key]
        }
    }

    # supply range and input common mode
    set nominal [dict get $conditions vdd nominal]
    set min [dict get $conditions vdd min]
    set max [dict get $conditions vdd max]
    if {$min > $max} {
        fail $file conditions.vdd.min "$min V is above max $max V"
    }
    if {$nominal < $min || $nominal > $max} {
        fail $file conditions.vdd.nominal "$nominal V is outside the VDD range of $min to $max V"
    }
    set common [dict get $conditions input_common_mode]
    if {$common > $min} {
        fail $file conditions.input_common_mode "$common V is above the lowest VDD of $min V"
    }
    return $conditions
}

proc lamhold::spec::corners {file body vdd units_variable} {
    variable processes
    variable extremes
    upvar 1 $units_variable units
    set given [table $file corners $body {} *]
    set corners {}
    dict for {name value} $given {
        set key corners.$name
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail $file $key "expected a name of lower-case letters, digits and underscores"
        }
        table $file $key $value {process vdd temp} {res cap}
        set corner [dict create process [choice $file $key.process [dict get $value process] $processes]]
        foreach field {vdd temp} {
            dict set corner $field [quantity $file $key.$field [dict get $value $field]]
            dict set units $key.$field [unit $key.$field]
        }
        foreach field {res cap} {
            if {[dict exists $value $field]} {
                dict set corner $field [choice $file $key.$field [dict get $value $field] $extremes]
            }
        }
        set supply [dict get $corner vdd]
        if {$supply < [dict get $vdd min] || $supply > [dict get $vdd max]} {
            fail $file $key.vdd "$supply V is outside the VDD range of\
                [dict get $vdd min] to [dict get $vdd max] V"
        }
        dict set corners $name $corner
    }
    return $corners
}

proc lamhold::spec::rows {file body corners units_variable} {
    variable rows
    variable statistics
    upvar 1 $units_variable units
    set given [table $file rows $body [dict keys $rows]]
    set checked {}
    dict for {name value} $given {
        set key rows.$name
        table $file $key $value {figure stretch} {min max corners samples statistic}
        set row {}

        set figure [dict get $value figure]
        if {![regexp {^[a-z0-9_]+\.[a-z0-9_]+$} $figure]} {
            fail $file $key.figure "expected bench.figure, got '$figure'"
        }
        dict set row figure $figure

        # limits
        if {![dict exists $value min] && ![dict exists $value max]} {
            fail $file $key "missing min and max, one or both are needed"
        }
        foreach bound {min max} {
            if {[dict exists $value $bound]} {
                dict set row $bound [quantity $file $key.$bound [dict get $value $bound]]
                dict set units $key.$bound [unit $key.$bound]
            }
        }
        if {[dict exists $row min] && [dict exists $row max]
                && [dict get $row min] > [dict get $row max]} {
            set unit [dict get $rows $name]
            fail $file $key.min "[dict get $row min] $unit is above max [dict get $row max] $unit"
        }
        dict set row unit [dict get $rows $name]

        set stretch [dict get $value stretch]
        if {$stretch ni {true false}} {
            fail $file $key.stretch "expected true or false, got '$stretch'"
        }
        dict set row stretch $stretch

        # where and how the figure is taken
        if {[dict exists $value corners]} {
            set names [dict get $value corners]
            if {[catch {llength $names}]} {
                fail $file $key.corners "expected a list of corners, got '$names'"
            }
            foreach corner $names {
                if {![dict exists $corners $corner]} {
                    fail $file $key.corners "unknown corner '$corner'"
                }
            }
            dict set row corners $names
        }
        if {[dict exists $value samples] != [dict exists $value statistic]} {
            fail $file $key "samples and statistic go together"
        }
        if {[dict exists $value samples]} {
            dict set row samples [quantity $file $key.samples [dict get $value samples]]
            dict set units $key.samples [unit $key.samples]
            dict set row statistic [choice $file $key.statistic [dict get $value statistic] $statistics]
        }
        dict set checked $name $row
    }
    return $checked
}

# The specification as a dict of conditions, corners, rows and the unit of every number,
# or an error naming the file and the key.
proc lamhold::spec::read {file} {
    set body [lamhold::sizes::load $file]
    foreach name [dict keys $body] {
        if {$name ni {conditions corners rows}} {
            fail $file $name "unknown key"
        }
    }
    foreach name {conditions corners rows} {
        if {![dict exists $body $name]} {
            fail $file $name "missing"
        }
    }

    set units {}
    set conditions [conditions $file [dict get $body conditions] units]
    set corners [corners $file [dict get $body corners] [dict get $conditions vdd] units]
    set rows [rows $file [dict get $body rows] $corners units]
    return [dict create conditions $conditions corners $corners rows $rows units $units]
}

# The checked specification as JSON, every number of the conditions and corners with its unit.
proc lamhold::spec::json {spec} {
    package require json::write
    set units [dict get $spec units]

    set conditions {}
    dict for {name value} [dict get $spec conditions] {
        if {$name eq "vdd"} {
            set levels {}
            dict for {level number} $value {
                lappend levels $level [quantity_json $number [dict get $units conditions.vdd.$level]]
            }
            lappend conditions vdd [json::write object {*}$levels]
        } else {
            lappend conditions $name [quantity_json $value [dict get $units conditions.$name]]
        }
    }

    set corners {}
    dict for {name corner} [dict get $spec corners] {
        set fields [list name [json::write string $name]]
        dict for {field value} $corner {
            if {[dict exists $units corners.$name.$field]} {
                lappend fields $field [quantity_json $value [dict get $units corners.$name.$field]]
            } else {
                lappend fields $field [json::write string $value]
            }
        }
        lappend corners [json::write object {*}$fields]
    }

    set rows {}
    dict for {name row} [dict get $spec rows] {
        set fields [list name [json::write string $name]]
        dict for {field value} $row {
            switch -- $field {
                min - max - samples - stretch {lappend fields $field $value}
                corners {
                    set names [lmap corner $value {json::write string $corner}]
                    lappend fields corners [json::write array {*}$names]
                }
                default {lappend fields $field [json::write string $value]}
            }
        }
        lappend rows [json::write object {*}$fields]
    }

    return [json::write object \
        conditions [json::write object {*}$conditions] \
        corners [json::write array {*}$corners] \
        rows [json::write array {*}$rows]]
}

proc lamhold::spec::quantity_json {number unit} {
    return [json::write object value $number unit [json::write string $unit]]
}

proc lamhold::spec::main {arguments} {
    set json 0
    if {[lindex $arguments 0] eq "--json"} {
        set json 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 1} {
        puts stderr [lamhold::usage]
        return 2
    }

    # the whole text is built before anything is printed
    if {[catch {
        set spec [read [lindex $arguments 0]]
        if {$json} {
            set text [json $spec]
        }
    } message]} {
        puts stderr "lamhold spec: $message"
        return 1
    }
    if {$json} {
        puts $text
    }
    return 0
}
