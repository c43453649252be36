# Layout check of a built cell
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require alocap

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh check/layout.tcl KIT CELL.mag"
    exit 2
}
lassign $argv kit path

# Check the cell, counting a file or parse error as a failure
puts "layout: checking $path on $kit"
if {[catch {alo::check::layout $path -kit $kit} report]} {
    puts "layout: FAIL [regsub {^layout: } $report {}]"
    puts "layout check: FAIL"
    exit 1
}
puts [join [alo::check::layout_lines $report] \n]
set count [llength [dict get $report failures]]
if {$count} {
    puts "layout check: FAIL ($count finding[expr {$count > 1 ? "s" : ""}])"
    exit 1
}
puts "layout check: PASS"
