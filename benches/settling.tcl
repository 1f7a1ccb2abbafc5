# Post script of the settling bench: the figures of one run from its waves
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lamhold

if {[catch {
    puts [lamhold::settling::report [lamhold::settling::measure [lamhold::bench::folder $argv]]]
} message]} {
    puts stderr "settling: $message"
    exit 1
}
