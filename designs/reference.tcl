# Reference design
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap
set root [file dirname [file dirname [file normalize [info script]]]]

# Unit and Ca of each kit, from the HBRM study in doc/study.md, and the ROM content
set choices {
    sky130A    {unit 20f alpha 1.277 content tests/cases/beta.hex}
    ihp-sg13g2 {unit 60f alpha 1.339 content tests/cases/beta_ihp-sg13g2.hex}
}

# The choices of one kit, or an error that names the kits with choices
proc reference_choices {kit} {
    global choices
    if {![dict exists $choices $kit]} {
        error "reference: no unit and Ca chosen for kit '$kit' (chosen for: [join [dict keys $choices] {, }])"
    }
    return [dict get $choices $kit]
}

# Draw the reference design when run as a script, on the kit of the command line
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
set kit [expr {[llength $argv] ? [lindex $argv 0] : "sky130A"}]
alo::kit $kit
reference_choices $kit

# Draw the 11-bit bridge DAC
puts "reference: bridge_dac on $kit"
alo::bridge_dac -msb 6 -lsb 5 -unit [dict get $choices $kit unit] -alpha [dict get $choices $kit alpha]

# Draw the trim ROM with the content of its kit
puts "reference: rom on $kit"
alo::rom -words 16 -bits 8 -code [file join $root [dict get $choices $kit content]]
