# feedthrough figures of one run of benches/feedthrough.sch
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require lamhold
exit [lamhold::feedthrough::main $argv]
