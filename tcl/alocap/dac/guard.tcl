# Guard ring

namespace eval alo::dac {}

# Bounding box of a generated cell in nm, or an error naming -around
proc alo::dac::cell_box {kit cell} {
    if {$cell eq ""} {
        error "-around: give the cell to enclose"
    }
    set saved [file exists [file join [alo::out_dir $kit mag] $cell.mag]]
    if {$alo::staging ne ""} {
        set saved [expr {$saved || [file exists [alo::stage_path mag $cell.mag]]}]
    }
    if {!$saved} {
        error "-around: cell '$cell' has not been generated for $kit"
    }
    if {![alo::in_magic]} {
        return {}
    }
    return [alo::mag::bbox $cell]
}

# Generate a tap ring around a cell's bounding box
proc alo::guard_ring {args} {
    set options [alo::options alo::guard_ring {-type ptap -around {} -width 0.41u -space 1u} $args]
    set kit [dict get $options -kit]
    alo::kit_facts $kit
    set type [dict get $options -type]
    if {$type ni {ptap}} {
        error "-type: '$type' is not a ring type of alocap (known: ptap)"
    }
    set width [alo::dac::snap [expr {[alo::value -width [dict get $options -width]] * 1e9}] 10]
    set space [alo::dac::snap [expr {[alo::value -space [dict get $options -space]] * 1e9}] 10]
    set minimum [expr {[dict get [alo::fact $kit rules] tap_size] + 240}]
    if {$width < $minimum} {
        error "-width: the ring must be at least $minimum nm wide to hold its contacts"
    }
    if {$space < 0} {
        error "-space: must not be negative"
    }
    set around [dict get $options -around]
    alo::dac::cell_box $kit $around
    set name [dict get $options -name]
    if {$name eq ""} {
        set name ${around}_ring
    }
    alo::dispatch alo::guard_ring $args $kit {
        alo::dac::draw_ring $kit $name [alo::dac::cell_box $kit $around] $width $space
    }
    return $name
}

# Draw a ring of tap with its contacts, strapped on metal1
proc alo::dac::draw_ring {kit name box width space} {
    set rules [alo::fact $kit rules]
    lassign $box x1 y1 x2 y2
    set x1 [expr {[snap $x1] - $space - $width}]
    set y1 [expr {[snap $y1] - $space - $width}]
    set x2 [expr {[snap $x2] + $space + $width}]
    set y2 [expr {[snap $y2] + $space + $width}]
    set contact [dict get $rules tap_size]
    set inset [expr {($width - $contact) / 2}]
    set via_inset [expr {($width - max($contact, [dict get $rules mcon_size])) / 2}]
    alo::net::cell $name {{vss inout}}
    alo::mag::start $kit $name
    foreach {layer grow} [list ptap 0 li 0 m1 0 ptapc $inset mcon $via_inset] {
        set w [expr {$width - 2 * $grow}]
        set a [expr {$x1 + $grow}]
        set b [expr {$y1 + $grow}]
        set c [expr {$x2 - $grow}]
        set d [expr {$y2 - $grow}]
        alo::mag::rect $layer $a $b $c [expr {$b + $w}]
        alo::mag::rect $layer $a [expr {$d - $w}] $c $d
        alo::mag::rect $layer $a $b [expr {$a + $w}] $d
        alo::mag::rect $layer [expr {$c - $w}] $b $c $d
    }
    alo::mag::label vss m1 $x1 $y1 [expr {$x1 + $width}] [expr {$y1 + $width}] inout
    alo::write_views $kit $name
}
