# Reference design
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap

# Pick the kit from the command line
set kit [expr {[llength $argv] ? [lindex $argv 0] : "sky130A"}]
alo::kit $kit

# Draw the 11-bit bridge DAC
puts "reference: bridge_dac on $kit"
alo::bridge_dac -msb 6 -lsb 5 -unit 20f -alpha 1.27
