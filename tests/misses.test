source [file join [file dirname [file normalize [info script]]] common.tcl]

# a test file of three cases run against a list of misses, in a child tclsh
proc run_listed {list} {
    global root
    set folder [run_folder misses]
    file mkdir $folder
    set channel [open $folder/cases.test w]
    puts $channel "source [list [file join $root tests common.tcl]]"
    puts $channel {test listed-fail {} -body {expr {1 + 1}} -result 3}
    puts $channel {test listed-pass {} -body {expr {1 + 1}} -result 2}
    puts $channel {test plain-pass {} -body {expr {1 + 1}} -result 2}
    puts $channel cleanupTests
    close $channel
    set channel [open $folder/misses w]
    puts $channel $list
    close $channel
    set ::env(LAMHOLD_MISSES) $folder/misses
    catch {exec tclsh $folder/cases.test 2>@1} output
    unset ::env(LAMHOLD_MISSES)
    return $output
}

test misses-1 {a listed failure is skipped, a listed pass fails, the rest is counted as usual} -body {
    set output [run_listed "listed-fail lamhold:proof:one\nlisted-pass lamhold:proof:two"]
    list [regexp {Total\s+3\s+Passed\s+1\s+Skipped\s+1\s+Failed\s+1} $output] \
        [regexp {listed-fail LISTED MISS, see lamhold:proof:one} $output] \
        [regexp {listed-pass passes but is listed} $output]
} -result {1 1 1}

test misses-2 {without a list the failure counts} -body {
    set output [run_listed "# nothing listed"]
    regexp {Total\s+3\s+Passed\s+2\s+Skipped\s+0\s+Failed\s+1} $output
} -result 1

test misses-3 {a line without its pending row fails naming the file} -body {
    set output [run_listed "listed-fail"]
    regexp {misses: expected a case and its pending row, got 'listed-fail'} $output
} -result 1

# the whole run, as tests/all.tcl makes it, in a folder of its own
proc run_all {result} {
    global root
    set folder [run_folder misses]/all
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root tests all.tcl] $folder/all.tcl
    set channel [open $folder/one.test w]
    puts $channel "source [list [file join $root tests common.tcl]]"
    puts $channel "test one {} -body {expr {1 + 1}} -result $result"
    puts $channel cleanupTests
    close $channel
    return [list [catch {exec tclsh $folder/all.tcl 2>@1}] [lindex $::errorCode 0]]
}

test misses-4 {a failed case in any file fails the whole run, and a clean run passes} -body {
    list [run_all 3] [lindex [run_all 2] 0]
} -result {{1 CHILDSTATUS} 0}

cleanupTests
