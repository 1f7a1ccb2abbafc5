# Shared set-up of the test files
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require lamhold
cd $root

# the sized block that `make size` writes, and the hand-set sizes that the
# hand cases were worked out on
set block [file join $root build sha sizes.tcl]
set handset [file join $root tests cases sha.sizes.tcl]

# a folder of its own for each run, under build/tests
proc run_folder {name} {
    global root
    return [file join $root build tests $name]
}

# The message of a failing script, with the caller's run folder taken off,
# or "no error"
proc failure {script} {
    global folder
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![info exists folder]} {
        return $message
    }
    return [string map [list $folder/ ""] $message]
}

proc write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Cases in tests/misses fail today and carry a row in signoff/pending. Such a
# case still runs and prints its failure, but is counted as skipped, and a
# listed case that passes fails so that the list is brought up to date.
set misses {}
apply {{file} {
    global misses
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "$file: expected a case and its pending row, got '$line'"
        }
        dict set misses {*}$line
    }
    close $channel
}} [expr {[info exists env(LAMHOLD_MISSES)] ? $env(LAMHOLD_MISSES) : [file join $root tests misses]}]

proc test {name args} {
    global misses
    if {![dict exists $misses $name]} {
        return [uplevel 1 [list ::tcltest::test $name {*}$args]]
    }
    set failed $::tcltest::numTests(Failed)
    set passed $::tcltest::numTests(Passed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $failed} {
        incr ::tcltest::numTests(Failed) -1
        incr ::tcltest::numTests(Skipped)
        puts "==== $name LISTED MISS, see [dict get $misses $name] in signoff/pending"
    } elseif {$::tcltest::numTests(Passed) > $passed} {
        incr ::tcltest::numTests(Passed) -1
        incr ::tcltest::numTests(Failed)
        puts "==== $name passes but is listed in tests/misses: take it off the list and its row out of signoff/pending"
    }
}
