# Reference design
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap
set root [file dirname [file dirname [file normalize [info script]]]]

# Pick the kit from the command line
set kit [expr {[llength $argv] ? [lindex $argv 0] : "sky130A"}]
alo::kit $kit

# Unit and Ca of each kit, from the HBRM study in doc/study.md, and the ROM content
set choices {
    sky130A    {unit 20f alpha 1.27 content tests/cases/beta.hex}
    ihp-sg13g2 {unit 60f alpha 1.339 content tests/cases/beta_ihp-sg13g2.hex}
}
if {![dict exists $choices $kit]} {
    error "reference: no unit and Ca chosen for kit '$kit' (chosen for: [join [dict keys $choices] {, }])"
}

# Draw the 11-bit bridge DAC
puts "reference: bridge_dac on $kit"
alo::bridge_dac -msb 6 -lsb 5 -unit [dict get $choices $kit unit] -alpha [dict get $choices $kit alpha]

# Draw the trim ROM with the content of its kit
puts "reference: rom on $kit"
alo::rom -words 16 -bits 8 -code [file join $root [dict get $choices $kit content]]
