# SPICE writer

namespace eval alo::spice {}

# Format a number for a netlist
proc alo::spice::number {value} {
    set text [format %.6g $value]
    return [expr {[string is integer -strict $text] ? $text : [string trimright [string trimright $text 0] .]}]
}

# Device parameters as the kit's models name them: name and text pairs
proc alo::spice::kit_params {kit params} {
    set table [alo::fact $kit netlist]
    set result {}
    foreach {key value} $params {
        set text [number $value]
        if {[dict exists $table $key]} {
            lassign [dict get $table $key] key suffix
            if {$key eq ""} {
                continue
            }
            append text $suffix
        }
        lappend result $key $text
    }
    return $result
}

# Lines of one subcircuit
proc alo::spice::subckt {kit cell} {
    set description [alo::net::get $cell]
    set lines [list ".subckt $cell [join [alo::net::port_names $cell]]"]
    foreach element [dict get $description elements] {
        set nets [join [dict get $element nets]]
        if {[dict get $element kind] eq "cell"} {
            lappend lines "[dict get $element name] $nets [dict get $element child]"
            continue
        }
        set words [list [dict get $element name] $nets [dict get $element model]]
        foreach {key text} [kit_params $kit [dict get $element params]] {
            lappend words $key=$text
        }
        lappend lines [join $words]
    }
    lappend lines ".ends $cell"
    return $lines
}

# Write CELL.spice with every subcircuit it needs
proc alo::spice::write {kit cell} {
    set lines [list "* $cell, written by alocap for $kit"]
    foreach name [alo::net::hierarchy $cell] {
        lappend lines "" {*}[subckt $kit $name]
    }
    set handle [open [alo::stage_path spice $cell.spice] w]
    puts $handle [join $lines \n]
    close $handle
}
