# THD figures of one run of benches/thd.sch
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require lamhold
exit [lamhold::thd::main $argv]
