# MIM unit capacitor

namespace eval alo::dac {}

# Round nm to a multiple of step
proc alo::dac::snap {nm {step 10}} {
    return [expr {int(round(double($nm) / $step)) * $step}]
}

# Drawn side of a square MIM of a given capacitance (F), in nm
proc alo::dac::mim_side {kit capacitance option} {
    set density [alo::fact $kit mim density_f_um2]
    set edge [alo::fact $kit mim edge_um]
    set side [expr {sqrt($capacitance / $density) - $edge}]
    set low [alo::fact $kit mim side_min_um]
    set high [alo::fact $kit mim side_max_um]
    if {$side < $low || $side > $high} {
        error "$option: [format %.3g [expr {$capacitance * 1e15}]] fF needs a $side um MIM side, outside the kit's $low to $high um"
    }
    return [snap [expr {$side * 1000.0}]]
}

# Capacitance of a drawn MIM rectangle (nm) by the kit's model
proc alo::dac::mim_value {kit width length} {
    set density [alo::fact $kit mim density_f_um2]
    set edge [alo::fact $kit mim edge_um]
    return [expr {$density * ($width / 1000.0 + $edge) * ($length / 1000.0 + $edge)}]
}

# Metal layers from the contact layer up, each with the via above it
namespace eval alo::dac {
    variable ladder {li mcon m1 via1 m2 via2 m3 via3 m4 via4 m5}
}

# Vias between two metal layers, top first
proc alo::dac::vias_between {upper lower} {
    variable ladder
    set high [lsearch -exact $ladder $upper]
    set low [lsearch -exact $ladder $lower]
    if {$high < 0 || $low < 0 || $high <= $low || ($high - $low) % 2} {
        error "internal: no via ladder from $upper down to $lower"
    }
    set vias {}
    for {set index [expr {$high - 1}]} {$index > $low} {incr index -2} {
        lappend vias [lindex $ladder $index]
    }
    return $vias
}

# Metal layers on either side of a via
proc alo::dac::via_metals {via} {
    variable ladder
    set index [lsearch -exact $ladder $via]
    return [list [lindex $ladder [expr {$index - 1}]] [lindex $ladder [expr {$index + 1}]]]
}

# Enclosure of a via by one of its metals, in nm
proc alo::dac::via_enclosure {kit via metal} {
    set rules [alo::fact $kit rules]
    foreach key [list ${via}_${metal}_enclosure ${via}_enclosure] {
        if {[dict exists $rules $key]} {
            return [dict get $rules $key]
        }
    }
    error "internal: kit $kit gives no enclosure of $via by $metal"
}

# Side of a square pad of a metal that holds a via, in nm
proc alo::dac::via_pad {kit via metal} {
    set rules [alo::fact $kit rules]
    set side [expr {[dict get $rules ${via}_size] + 2 * [via_enclosure $kit $via $metal]}]
    if {[dict exists $rules ${metal}_area]} {
        set side [expr {max($side, int(ceil(sqrt([dict get $rules ${metal}_area]) / 10.0)) * 10)}]
    }
    if {[dict exists $rules ${metal}_width]} {
        set side [expr {max($side, [dict get $rules ${metal}_width])}]
    }
    return $side
}

# Draw a via stack centred on a point, with pads on the metals between its ends
proc alo::dac::via_stack {kit x y upper lower {pad_min 0}} {
    set vias [vias_between $upper $lower]
    foreach via $vias {
        set half [expr {[alo::fact $kit rules ${via}_size] / 2}]
        alo::mag::rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    foreach via [lrange $vias 0 end-1] {
        set metal [lindex [via_metals $via] 0]
        set below [lindex $vias [expr {[lsearch -exact $vias $via] + 1}]]
        set half [expr {max($pad_min, [via_pad $kit $via $metal], [via_pad $kit $below $metal]) / 2}]
        alo::mag::rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Via that ties a top plate down to its bottom plate
proc alo::dac::tie_via {kit} {
    return [vias_between [alo::fact $kit mim top] [alo::fact $kit mim bottom]]
}

# Via that lands a bottom plate's drop on the shield layer
proc alo::dac::drop_via {kit} {
    set vias [vias_between [alo::fact $kit mim bottom] m2]
    return [lindex $vias end]
}

# Width of the top-plate straps over an array, in nm
proc alo::dac::strap_width {kit} {
    return [expr {max(1000, [alo::fact $kit rules [alo::fact $kit mim top]_width])}]
}

# How far a dummy's plate reaches below its MIM, in nm
proc alo::dac::dummy_reach {kit} {
    set rules [alo::fact $kit rules]
    set via [tie_via $kit]
    return [expr {[dict get $rules mim_tie_space] + 20 + [dict get $rules ${via}_size] + [via_enclosure $kit $via [alo::fact $kit mim bottom]]}]
}

# Geometry of a unit and its array pitch, all in nm about the MIM centre
proc alo::dac::unit_geometry {kit capacitance {option -c}} {
    set side [mim_side $kit $capacitance $option]
    set rules [alo::fact $kit rules]
    set half [expr {$side / 2}]
    set plate [dict get $rules mim_plate_enclosure]
    set bottom [alo::fact $kit mim bottom]
    set vias [vias_between $bottom m2]
    set size 0
    foreach via $vias {
        set size [expr {max($size, [dict get $rules ${via}_size])}]
    }
    set clear [dict get $rules mim_drop_space]
    set inside [via_enclosure $kit [lindex $vias 0] $bottom]

    # Place the bottom-plate drop below the MIM, at its left corner
    set via_y2 [expr {-$half - $clear}]
    set via_y1 [expr {$via_y2 - $size}]
    set via_x1 [expr {-$half - $plate + $inside}]
    set via_x2 [expr {$via_x1 + $size}]
    set tab [list [expr {-$half - $plate}] [expr {$via_y1 - $inside}] [expr {$via_x2 + $inside}] [expr {-$half - $plate}]]

    # Space units so that every plate clears the next MIM and a top-plate strap fits between columns
    set other [dict get $rules mim_other_plate]
    set top [alo::fact $kit mim top]
    set strap [strap_width $kit]
    set pitch_x [snap [expr {max($side + $plate + $other + 20, $side + $strap + 2 * [dict get $rules mim_strap_space])}]]
    set reach [expr {max(-[lindex $tab 1], $half + [dummy_reach $kit])}]
    set inset [dict get $rules mimcc_inset]
    set over [dict get $rules mimcc_top_enclosure]
    set via [tie_via $kit]
    set tie [expr {$half + [dict get $rules mim_tie_space] + 20 + [dict get $rules ${via}_size] + [via_enclosure $kit $via $top]}]
    set pitch_y [snap [expr {max($half + $reach + $other + 20, $tie + $half - $inset + $over + [dict get $rules ${top}_space])}]]

    # Keep a dummy's top metal, which is on vss, a space clear of the strap
    set gap [expr {($pitch_x - $side) / 2}]
    set dummy_inset [expr {max($inset, $strap / 2 + [dict get $rules ${top}_space] - $gap + $over)}]
    set tie_width [expr {max([dict get $rules ${via}_size] + 2 * [via_enclosure $kit $via $top], [dict get $rules ${top}_width])}]
    set tie_x [expr {max(-$half + 400 + [dict get $rules ${via}_size] / 2, -$half - $gap + $strap / 2 + [dict get $rules ${top}_space] + $tie_width / 2)}]
    return [dict create side $side half $half capacitance [mim_value $kit $side $side] \
        plate [list [expr {-$half - $plate}] [expr {-$half - $plate}] [expr {$half + $plate}] [expr {$half + $plate}]] \
        tab $tab drop [list $via_x1 $via_y1 $via_x2 $via_y2] pitch_x $pitch_x pitch_y $pitch_y \
        dummy_inset $dummy_inset tie_x [snap $tie_x 5] tie_width $tie_width]
}

# Draw one MIM with its plates, centred on the origin
proc alo::dac::draw_mim {kit width length {inset {}}} {
    set rules [alo::fact $kit rules]
    set x [expr {$width / 2}]
    set y [expr {$length / 2}]
    set plate [dict get $rules mim_plate_enclosure]
    if {$inset eq ""} {
        set inset [dict get $rules mimcc_inset]
    }
    set over [dict get $rules mimcc_top_enclosure]
    alo::mag::rect [alo::fact $kit mim bottom] [expr {-$x - $plate}] [expr {-$y - $plate}] [expr {$x + $plate}] [expr {$y + $plate}]
    alo::mag::rect mim [expr {-$x}] [expr {-$y}] $x $y
    alo::mag::rect mimcc [expr {-$x + $inset}] [expr {-$y + $inset}] [expr {$x - $inset}] [expr {$y - $inset}]
    alo::mag::rect [alo::fact $kit mim top] [expr {-$x + $inset - $over}] [expr {-$y + $inset - $over}] [expr {$x - $inset + $over}] [expr {$y - $inset + $over}]
}

# Generate the unit capacitor cell
proc alo::cap_unit {args} {
    set options [alo::options alo::cap_unit {-c 20f -dummy 0} $args]
    set kit [dict get $options -kit]
    alo::kit_facts $kit
    set capacitance [alo::value -c [dict get $options -c]]
    set dummy [alo::integer -dummy [dict get $options -dummy] 0 1]
    set geometry [alo::dac::unit_geometry $kit $capacitance]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name [expr {$dummy ? "cap_unit_dummy" : "cap_unit"}]
    }
    alo::dispatch alo::cap_unit $args $kit {
        alo::dac::draw_unit $kit $name $geometry $dummy
    }
    return $name
}

# Draw and describe the unit cell
proc alo::dac::draw_unit {kit name geometry dummy} {
    set side [dict get $geometry side]
    set half [dict get $geometry half]
    set rules [alo::fact $kit rules]
    set model [alo::fact $kit mim model]
    if {$dummy} {
        alo::net::cell $name {{vss inout}}
        alo::net::device $name XC1 mim $model {vss vss} [alo::dac::mim_params $side $side]
    } else {
        alo::net::cell $name {{top inout} {bot inout}}
        alo::net::device $name XC1 mim $model {top bot} [alo::dac::mim_params $side $side]
    }
    alo::mag::start $kit $name
    alo::dac::draw_mim $kit $side $side [expr {$dummy ? [dict get $geometry dummy_inset] : [dict get $rules mimcc_inset]}]
    set bottom [alo::fact $kit mim bottom]
    set top [alo::fact $kit mim top]
    alo::mag::rect $bottom {*}[dict get $geometry tab]
    lassign [dict get $geometry drop] x1 y1 x2 y2
    alo::dac::via_stack $kit [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $bottom m2
    set m2_end [alo::dac::via_enclosure $kit [alo::dac::drop_via $kit] m2]
    alo::mag::rect m2 [expr {$x1 - $m2_end}] $y1 [expr {$x2 + $m2_end}] $y2

    # Tie a dummy's top plate down to its own bottom plate
    set label [expr {[dict get $rules mimcc_inset] + 120}]
    if {$dummy} {
        set label [expr {[dict get $geometry dummy_inset] + 120}]
        set via [alo::dac::tie_via $kit]
        set size [dict get $rules ${via}_size]
        set below [alo::dac::via_enclosure $kit $via $bottom]
        set above [alo::dac::via_enclosure $kit $via $top]
        set strip [dict get $geometry tie_width]
        set x_mid [dict get $geometry tie_x]
        set x1 [expr {$x_mid - $size / 2}]
        set y2 [expr {-$half - [dict get $rules mim_tie_space] - 20}]
        set y1 [expr {$y2 - $size}]
        alo::mag::rect $bottom [lindex [dict get $geometry tab] 0] [expr {-$half - [dummy_reach $kit]}] [expr {$x1 + $size + $below}] [expr {-$half - [dict get $rules mim_plate_enclosure]}]
        alo::mag::rect $via $x1 $y1 [expr {$x1 + $size}] $y2
        alo::mag::rect $top [expr {$x_mid - $strip / 2}] [expr {$y1 - $above}] [expr {$x_mid + $strip / 2}] [expr {-$half + max(300, [dict get $geometry dummy_inset] + 100)}]
        alo::mag::label vss $top [expr {-$half + $label}] [expr {-$half + $label}] [expr {$half - $label}] [expr {$half - $label}] inout
    } else {
        alo::mag::label top $top [expr {-$half + $label}] [expr {-$half + $label}] [expr {$half - $label}] [expr {$half - $label}] inout
        alo::mag::label bot $bottom {*}[dict get $geometry tab] inout
    }
    alo::write_views $kit $name
}

# SPICE parameters of a MIM drawn in nm
proc alo::dac::mim_params {width length} {
    return [list W [expr {$width / 1000.0}] L [expr {$length / 1000.0}] MF 1]
}
