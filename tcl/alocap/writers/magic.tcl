# Magic layout writer

namespace eval alo::mag {
    variable kit {}
    variable scale 5
    variable cell {}
}

# Make a cell the one being drawn, with its kit's grid
proc alo::mag::adopt {kitname name} {
    variable kit
    variable scale
    variable cell
    set kit $kitname
    set cell $name
    set scale [alo::fact $kitname magic internal_nm]
}

# Open a fresh layout cell for a kit
proc alo::mag::start {kitname name} {
    adopt $kitname $name

    # Create the cell in memory first, because load would read a stale file of an earlier build
    if {[catch {magic::cellname list exists $name} found] || $found eq "0"} {
        magic::cellname create $name
        magic::load $name -silent
    } else {
        magic::load $name -silent
        magic::units internal
        magic::snap internal
        magic::select top cell
        magic::select area
        magic::delete
        magic::box values -200000000 -200000000 200000000 200000000
        magic::erase *
    }
    magic::units internal
    magic::snap internal
    magic::box values 0 0 0 0
}

# Convert nm to Magic internal units, refusing off-grid values
proc alo::mag::units {nm} {
    variable scale
    set value [expr {round($nm)}]
    if {$value % $scale} {
        error "internal: $nm nm is off the ${scale} nm grid"
    }
    return [expr {$value / $scale}]
}

# Map a generic layer name to the kit's Magic type
proc alo::mag::type {layer} {
    variable kit
    set table [alo::fact $kit magic types]
    return [expr {[dict exists $table $layer] ? [dict get $table $layer] : $layer}]
}

# Paint a rectangle given in nm
proc alo::mag::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "internal: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    magic::box values [units $x1] [units $y1] [units $x2] [units $y2]
    magic::paint [type $layer]
}

# Label a rectangle, as a port when a direction is given
proc alo::mag::label {name layer x1 y1 x2 y2 {direction {}}} {
    variable cell
    rect $layer $x1 $y1 $x2 $y2
    magic::label $name c [type $layer]
    if {$direction ne ""} {
        set index [lsearch -exact [alo::net::port_names $cell] $name]
        if {$index < 0} {
            error "internal: $name is labelled as a port of $cell but is not in its netlist"
        }
        magic::port make [expr {$index + 1}]
        magic::port use [expr {$name in {vdd vss} ? ($name eq "vdd" ? "power" : "ground") : "signal"}]
        magic::port class [dict get {in input out output inout bidirectional} $direction]
    }
}

# Place a subcell with its origin at x y (nm), in a Magic orientation (0 90 180 270 v h)
proc alo::mag::place {child instance x y {orient 0}} {
    magic::box values 0 0 0 0
    magic::getcell $child $orient child 0 0 parent [units $x] [units $y]
    magic::identify $instance
    magic::select clear
}

# Save the open cell into staging
proc alo::mag::finish {cell} {
    magic::select clear

    # Save by file path, because a second save to a named path tries to rename the cell
    magic::cellname filepath $cell [file normalize [file dirname [alo::stage_path mag $cell.mag]]]
    magic::save
}

# Bounding box of a saved or open cell in nm
proc alo::mag::bbox {cell} {
    variable scale
    set here [magic::cellname list self]
    magic::load $cell -silent
    magic::select top cell
    set box [magic::select bbox]
    magic::select clear
    magic::load $here -silent
    return [lmap value $box {expr {$value * $scale}}]
}

# Erase one layer inside a rectangle given in nm
proc alo::mag::erase_rect {layer x1 y1 x2 y2} {
    magic::box values [units $x1] [units $y1] [units $x2] [units $y2]
    magic::erase [type $layer]
}

# Reopen a cell that is being drawn, after drawing another
proc alo::mag::resume {kitname name} {
    adopt $kitname $name
    magic::load $name -silent
    magic::units internal
    magic::snap internal
}

# Port labels of a saved cell: name to {layer x1 y1 x2 y2} in nm
proc alo::mag::pins {kitname name} {
    set path [alo::stage_path mag $name.mag]
    if {![file exists $path]} {
        set path [file join [alo::out_dir $kitname mag] $name.mag]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set unit [expr {[regexp {(?n)^magscale 1 2$} $text] ? [alo::fact $kitname magic internal_nm] : 2 * [alo::fact $kitname magic internal_nm]}]
    set pins {}
    foreach {-> layer x1 y1 x2 y2 text} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set pins $text [list $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
    }
    return $pins
}
