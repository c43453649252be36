# xschem writer

namespace eval alo::xschem {
    variable header "v {xschem version=3.4.5 file_version=1.2}"
    variable port_symbols {in ipin.sym out opin.sym inout iopin.sym}
}

# Format a coordinate
proc alo::xschem::coord {value} {
    return [alo::spice::number $value]
}

# Round up to the 10-unit schematic grid
proc alo::xschem::grid {value} {
    return [expr {int(ceil($value / 10.0)) * 10}]
}

# Format an attribute list as an xschem property string
proc alo::xschem::properties {pairs} {
    set words {}
    foreach {key value} $pairs {
        set value [string map {\\ \\\\ \{ \\\{ \} \\\}} $value]
        if {[regexp {[\s"]} $value]} {
            set value "\"[string map {\" \\\"} $value]\""
        }
        lappend words $key=$value
    }
    return "{[join $words]}"
}

# Read the pin points and the format of a symbol file
proc alo::xschem::read_symbol {path} {
    if {[catch {open $path} handle]} {
        error "internal: cannot read xschem symbol $path"
    }
    set text [read $handle]
    close $handle

    # Take each pin at the centre of its box
    set pins {}
    foreach {-> x1 y1 x2 y2 attributes} [regexp -all -inline {(?:^|\n)B 5 (\S+) (\S+) (\S+) (\S+) \{((?:[^\\\}]|\\.)*)\}} $text] {
        if {![regexp {(?:^|\s)name=([^\s\\]+)} $attributes -> name]} {
            error "internal: a pin of $path has no name"
        }
        dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    set format {}
    if {[regexp {(?:^|\n)K \{((?:[^\\\}]|\\.)*)\}} $text -> block]} {
        regexp {(?:^|\s)format="((?:[^\\"]|\\.)*)"} $block -> format
    }
    return [dict create pins $pins format $format]
}

# Find the symbol of a generated cell, staged in this run or published before
proc alo::xschem::cell_symbol {kit cell} {
    foreach path [list [alo::stage_path xschem $cell.sym] [file join [alo::out_dir $kit xschem] $cell.sym]] {
        if {[file exists $path]} {
            return $path
        }
    }
    error "internal: $cell.sym is used before it is written"
}

# Look up the xschem model of a kit device
proc alo::xschem::model {kit device} {
    if {[dict exists [alo::fact $kit devices] $device]} {
        return [alo::fact $kit devices $device xschem_model]
    }
    return [alo::fact $kit $device xschem_model]
}

# Draw a box symbol with its pins in port order
proc alo::xschem::symbol_lines {ports} {
    variable header

    # Put inputs left, outputs right and each inout on the shorter side
    set left {}
    set right {}
    set inouts {}
    foreach port $ports {
        lassign $port name direction
        switch -- $direction {
            in {lappend left $name}
            out {lappend right $name}
            inout {lappend inouts $name}
            default {error "internal: port $name has direction '$direction'"}
        }
    }
    foreach name $inouts {
        if {[llength $left] <= [llength $right]} {
            lappend left $name
        } else {
            lappend right $name
        }
    }

    # Size the box to the pin count and the longest names
    set rows [expr {max([llength $left], [llength $right], 1)}]
    set half_height [expr {10 * $rows + 10}]
    set widest 0
    foreach side {left right} {
        set longest 0
        foreach name [set $side] {
            set longest [expr {max($longest, [string length $name])}]
        }
        incr widest $longest
    }
    set half_width [grid [expr {max(30, (20 + 7 * $widest) / 2.0)}]]
    set reach [expr {$half_width + 20}]

    set lines [list $header "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\n}" \
        "V {}" "S {}" "E {}"]
    foreach {x1 y1 x2 y2} [list -$half_width -$half_height $half_width -$half_height \
        $half_width -$half_height $half_width $half_height \
        $half_width $half_height -$half_width $half_height \
        -$half_width $half_height -$half_width -$half_height] {
        lappend lines "L 4 $x1 $y1 $x2 $y2 {}"
    }

    # Draw each pin with its lead and name
    foreach port $ports {
        lassign $port name direction
        set side [expr {$name in $left ? -1 : 1}]
        set row [lsearch -exact [expr {$side < 0 ? $left : $right}] $name]
        set y [expr {20 * $row - 10 * ($rows - 1)}]
        set x [expr {$side * $reach}]
        lappend lines "L 4 $x $y [expr {$side * $half_width}] $y {}"
        lappend lines "B 5 [coord [expr {$x - 2.5}]] [coord [expr {$y - 2.5}]] [coord [expr {$x + 2.5}]] [coord [expr {$y + 2.5}]] [properties [list name $name dir $direction]]"
        lappend lines "T {$name} [expr {$side * ($half_width - 5)}] [expr {$y - 6}] 0 [expr {$side > 0}] 0.2 0.2 {}"
    }
    lappend lines "T {@symname} -$half_width [expr {$half_height + 5}] 0 0 0.25 0.25 {}"
    lappend lines "T {@name} -$half_width [expr {-$half_height - 20}] 0 0 0.25 0.25 {}"
    return $lines
}

# Resolve one element to its symbol, pin names and attributes
proc alo::xschem::element_view {kit cell element} {
    set name [dict get $element name]
    if {[dict get $element kind] eq "cell"} {
        set child [dict get $element child]
        return [dict create reference $child.sym \
            symbol [read_symbol [cell_symbol $kit $child]] \
            pins [alo::net::port_names $child] \
            attributes [list name $name]]
    }

    set device [dict get $element device]
    if {![dict exists [alo::fact $kit xschem symbols] $device]} {
        error "internal: $cell/$name is a '$device', which kit $kit has no xschem symbol for"
    }
    set reference [alo::fact $kit xschem symbols $device]
    set library [file join [alo::fact $kit pdk_path] [alo::fact $kit xschem library_rel]]
    set symbol [read_symbol [file join $library $reference]]

    # Drop the prefix that the symbol's format adds back to the name
    set prefix [alo::fact $kit xschem spiceprefix]
    if {![string match $prefix* $name] || $name eq $prefix} {
        error "internal: device $cell/$name must be named $prefix followed by an instance name"
    }
    set attributes [list name [string range $name [string length $prefix] end] model [model $kit $device]]

    # Pass every parameter to an attribute the format prints
    set renames [alo::fact $kit xschem attributes]
    foreach {key text} [alo::spice::kit_params $kit [dict get $element params]] {
        if {[dict exists $renames $key]} {
            set key [dict get $renames $key]
        }
        if {![regexp "@$key\\M" [dict get $symbol format]]} {
            error "internal: $reference does not print attribute $key, needed by $cell/$name"
        }
        lappend attributes $key $text
    }
    return [dict create reference $reference symbol $symbol \
        pins [alo::fact $kit xschem pins $device] attributes $attributes]
}

# Draw a schematic that joins element pins by labels
proc alo::xschem::schematic_lines {kit cell} {
    variable header
    variable port_symbols
    set description [alo::net::get $cell]
    set lines [list $header "G {}" "K {}" "V {}" "S {}" "E {}"]

    # Place the port pins in one column, in port order
    set longest 0
    set index 0
    foreach port [dict get $description ports] {
        lassign $port name direction
        if {![dict exists $port_symbols $direction]} {
            error "internal: port $name has direction '$direction'"
        }
        lappend lines "C {[dict get $port_symbols $direction]} 0 [expr {30 * $index}] 0 0 [properties [list name p[incr index] lab $name]]"
        set longest [expr {max($longest, [string length $name])}]
    }
    set left [grid [expr {120 + 16 * $longest}]]

    # Find each element's pin points and the largest extent
    set views {}
    set width 0
    set height 0
    set longest 0
    foreach element [dict get $description elements] {
        set view [element_view $kit $cell $element]
        set points [dict get $view symbol pins]
        set offsets {}
        foreach pin [dict get $view pins] net [dict get $element nets] {
            if {$pin eq "" || $net eq ""} {
                error "internal: $cell/[dict get $element name] has [llength [dict get $element nets]] nets for [llength [dict get $view pins]] pins"
            }
            if {![dict exists $points $pin]} {
                error "internal: [dict get $view reference] has no pin $pin"
            }
            lappend offsets [dict get $points $pin] $net
            set longest [expr {max($longest, [string length $net])}]
        }
        set xs [lmap {point net} $offsets {lindex $point 0}]
        set ys [lmap {point net} $offsets {lindex $point 1}]
        set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        lassign $box x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1)}]
        set height [expr {max($height, $y2 - $y1)}]
        lappend views [dict merge $view [dict create offsets $offsets box $box]]
    }
    if {![llength $views]} {
        return $lines
    }

    # Lay elements out on a square grid with room for the labels
    set room [expr {30 + 8 * $longest}]
    set pitch_x [grid [expr {$width + 2 * $room + 100}]]
    set pitch_y [grid [expr {$height + 2 * $room + 40}]]
    set columns [expr {int(ceil(sqrt([llength $views])))}]
    set label 0
    set index 0
    foreach view $views {
        lassign [dict get $view box] x1 y1 x2 y2
        set x [expr {$left + ($index % $columns) * $pitch_x + round(($pitch_x - $x1 - $x2) / 20.0) * 10}]
        set y [expr {($index / $columns) * $pitch_y + round(($pitch_y - $y1 - $y2) / 20.0) * 10}]
        incr index
        lappend lines "C {[dict get $view reference]} $x $y 0 0 [properties [dict get $view attributes]]"

        # Label every pin, text pointing away from the symbol
        set middle_x [expr {($x1 + $x2) / 2.0}]
        set middle_y [expr {($y1 + $y2) / 2.0}]
        foreach {point net} [dict get $view offsets] {
            lassign $point px py
            set dx [expr {$px - $middle_x}]
            set dy [expr {$py - $middle_y}]
            if {abs($dx) >= abs($dy)} {
                set orientation [expr {$dx < 0 ? "0 0" : "0 1"}]
            } else {
                set orientation [expr {$dy < 0 ? "1 0" : "3 0"}]
            }
            lappend lines "C {lab_pin.sym} [coord [expr {$x + $px}]] [coord [expr {$y + $py}]] $orientation [properties [list name l[incr label] lab $net]]"
        }
    }
    return $lines
}

# Write CELL.sym and CELL.sch
proc alo::xschem::write {kit cell} {
    set symbol [symbol_lines [dict get [alo::net::get $cell] ports]]
    set handle [open [alo::stage_path xschem $cell.sym] w]
    puts $handle [join $symbol \n]
    close $handle

    set schematic [schematic_lines $kit $cell]
    set handle [open [alo::stage_path xschem $cell.sch] w]
    puts $handle [join $schematic \n]
    close $handle
}
