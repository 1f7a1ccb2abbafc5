# Shared set-up of the test files
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require lamhold
cd $root

# a folder of its own for each run, under build/tests
proc run_folder {name} {
    global root
    return [file join $root build tests $name]
}
