# Kit parameters of a bench deck
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap

namespace eval deck_params {}

# Parameter lines that a bench takes from the kit file, in seconds
proc deck_params::lines {kit bench} {
    return [lines_from [alo::kit_facts $kit] $kit $bench]
}

proc deck_params::lines_from {facts kit bench} {
    if {$bench ne "read"} {
        return {}
    }
    set timing [dict get $facts rom timing]
    set lines {}
    foreach {param name} {tleast_high high tleast_low low tleast_period period tsetup setup taddress_hold hold} {
        if {![dict exists $timing $name] || ![string is double -strict [dict get $timing $name]]} {
            error "the kit file of $kit gives no number for the ROM's least $name time"
        }
        lappend lines ".param $param=[dict get $timing $name]n"
    }
    return $lines
}

# Copy a deck from stdin to stdout with the kit's parameters after its title line
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "deck_params: give the kit and the bench, not '$argv'"
        exit 1
    }
    lassign $argv kit bench
    if {[catch {
        alo::kit_facts $kit
        set params [deck_params::lines $kit $bench]
    } message]} {
        puts stderr "deck_params: $message"
        exit 1
    }
    set text [read stdin]
    set title [string first \n $text]
    if {$title < 0} {
        puts stderr "deck_params: the deck has no line after its title"
        exit 1
    }
    puts -nonewline [string range $text 0 $title]
    foreach line $params {
        puts $line
    }
    puts -nonewline [string range $text [expr {$title + 1}] end]
}
