# Binary MIM array

namespace eval alo::dac {}

# Assign the active slots to bits in common centroid
proc alo::dac::centroid_plan {bits rows cols termination} {

    # Order point-symmetric slot pairs from the centre outwards
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_col [expr {$cols - 1 - $col}]
            if {$row * $cols + $col < $mirror_row * $cols + $mirror_col} {
                set distance [expr {($row - ($rows - 1) / 2.0) ** 2 + ($col - ($cols - 1) / 2.0) ** 2}]
                lappend pairs [list $distance $row $col $mirror_row $mirror_col]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    # Put bit 0 and the spare or termination unit on the centre pair
    lassign [lindex $pairs 0] -> row col mirror_row mirror_col
    set plan [dict create [list $row $col] 0 [list $mirror_row $mirror_col] [expr {$termination ? "term" : "spare"}]]

    # Spread the other bits over the remaining pairs, largest remaining share first
    set remaining {}
    for {set bit 1} {$bit < $bits} {incr bit} {
        dict set remaining $bit [expr {1 << ($bit - 1)}]
    }
    foreach pair [lrange $pairs 1 end] {
        set best {}
        set best_share 0.0
        for {set bit [expr {$bits - 1}]} {$bit >= 1} {incr bit -1} {
            set share [expr {double([dict get $remaining $bit]) / (1 << ($bit - 1))}]
            if {$share > $best_share} {
                set best $bit
                set best_share $share
            }
        }
        lassign $pair -> row col mirror_row mirror_col
        dict set plan [list $row $col] $best
        dict set plan [list $mirror_row $mirror_col] $best
        dict incr remaining $best -1
    }
    return $plan
}

# Geometry of an array in nm: unit centres, tracks, buses and straps
proc alo::dac::array_geometry {kit capacitance bits dummy termination exit} {
    set unit [unit_geometry $kit $capacitance -unit]
    set rules [alo::fact $kit rules]
    set rows [expr {1 << (($bits + 1) / 2)}]
    set cols [expr {1 << ($bits / 2)}]
    set pitch_x [dict get $unit pitch_x]
    set pitch_y [dict get $unit pitch_y]
    set half [dict get $unit half]
    set plan [centroid_plan $bits $rows $cols $termination]

    # Stack the bus bank at the bottom, highest bit on top
    set buses {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend buses $bit
    }
    if {$termination} {
        lappend buses term
    }
    set bus_pitch [expr {max(500, 300 + [dict get $rules m2_space])}]
    set bus_y {}
    set count [llength $buses]
    foreach bus $buses {
        incr count -1
        set y1 [expr {100 + $count * $bus_pitch}]
        dict set bus_y $bus [list $y1 [expr {$y1 + 300}]]
    }
    set bank_top [expr {100 + [llength $buses] * $bus_pitch}]

    # Centre the units on the pitch grid above the bank
    set all_rows [expr {$rows + 2 * $dummy}]
    set all_cols [expr {$cols + 2 * $dummy}]
    set first_y [expr {$bank_top + 500 + $half + [dummy_reach $kit]}]
    set centres {}
    for {set row 0} {$row < $all_rows} {incr row} {
        for {set col 0} {$col < $all_cols} {incr col} {
            set active_row [expr {$row - $dummy}]
            set active_col [expr {$col - $dummy}]
            set key [list $active_row $active_col]
            set role [expr {[dict exists $plan $key] ? [dict get $plan $key] : "dummy"}]
            dict set centres [list $row $col] [list [expr {$pitch_x / 2 + $col * $pitch_x}] [expr {$first_y + $row * $pitch_y}] $role]
        }
    }

    # Give each column one track per bottom-plate net it holds
    set tracks {}
    for {set col $dummy} {$col < $cols + $dummy} {incr col} {
        set held {}
        for {set row $dummy} {$row < $rows + $dummy} {incr row} {
            set role [lindex [dict get $centres [list $row $col]] 2]
            if {$role ni {spare dummy} && $role ni $held} {
                lappend held $role
            }
        }
        set held [lsort -command alo::dac::bus_order $held]
        set x [expr {$pitch_x / 2 + $col * $pitch_x - 1100}]
        foreach role $held {
            dict set tracks [list $col $role] $x
            incr x [expr {max(400, 260 + [dict get $rules m1_space])}]
        }
    }

    # Run the top-plate strap down the gap beside the exit column
    set strap_col [expr {$exit eq "left" ? $dummy : $cols + $dummy - 1}]
    set strap_x [expr {$pitch_x / 2 + $strap_col * $pitch_x + ($exit eq "left" ? -$pitch_x / 2 : $pitch_x / 2)}]
    set top_y [expr {$first_y + ($all_rows - 1) * $pitch_y + $half + [dict get $rules mim_plate_enclosure]}]
    return [dict create unit $unit bits $bits rows $rows cols $cols dummy $dummy all_rows $all_rows all_cols $all_cols \
        termination $termination plan $plan centres $centres tracks $tracks buses $buses bus_y $bus_y \
        pitch_x $pitch_x pitch_y $pitch_y first_y $first_y bank_top $bank_top strap_x $strap_x exit $exit \
        width [expr {$all_cols * $pitch_x}] height [expr {$top_y + 200}]]
}

# Order bottom-plate nets as the bus bank stacks them
proc alo::dac::bus_order {a b} {
    set rank_a [expr {$a eq "term" ? -1 : $a}]
    set rank_b [expr {$b eq "term" ? -1 : $b}]
    return [expr {$rank_b - $rank_a}]
}

# Net of a bottom-plate role
proc alo::dac::bottom_net {role} {
    return [expr {$role eq "term" ? "term" : "bot\[$role\]"}]
}

# Generate a binary array with its dummy ring and shield
proc alo::cap_array {args} {
    set options [alo::options alo::cap_array {-bits 6 -style centroid -dummy 1 -shield m2 -termination 0 -unit 20f -exit right} $args]
    set kit [dict get $options -kit]
    alo::kit_facts $kit
    set bits [alo::integer -bits [dict get $options -bits] 1 8]
    set dummy [alo::integer -dummy [dict get $options -dummy] 1 2]
    set termination [alo::integer -termination [dict get $options -termination] 0 1]
    set capacitance [alo::value -unit [dict get $options -unit]]
    if {[dict get $options -style] ne "centroid"} {
        error "-style: '[dict get $options -style]' is not a known style (known: centroid)"
    }
    if {[dict get $options -shield] ne "m2"} {
        error "-shield: '[dict get $options -shield]' can't be drawn, because the bottom plates drop to metal2 (known: m2)"
    }
    set exit [dict get $options -exit]
    if {$exit ni {left right}} {
        error "-exit: '$exit' must be left or right"
    }
    set geometry [alo::dac::array_geometry $kit $capacitance $bits $dummy $termination $exit]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name cap_array_${bits}b[expr {$termination ? "_t" : ""}]
    }
    alo::dispatch alo::cap_array $args $kit {
        alo::cap_unit -kit $kit -c [dict get $options -unit]
        alo::cap_unit -kit $kit -c [dict get $options -unit] -dummy 1
        alo::dac::draw_array $kit $name $geometry
    }
    return $name
}

# Draw and describe an array
proc alo::dac::draw_array {kit name geometry} {
    set rules [alo::fact $kit rules]
    set unit [dict get $geometry unit]
    set half [dict get $unit half]
    set width [dict get $geometry width]
    set ports [list {top inout}]
    foreach bus [dict get $geometry buses] {
        lappend ports [list [bottom_net $bus] inout]
    }
    lappend ports {vss inout}
    alo::net::cell $name $ports
    alo::mag::start $kit $name

    # Place units and dummies
    dict for {slot centre} [dict get $geometry centres] {
        lassign $slot row col
        lassign $centre x y role
        set instance XU_${row}_$col
        switch -- $role {
            dummy {
                alo::mag::place cap_unit_dummy $instance $x $y
                alo::net::instance $name $instance cap_unit_dummy vss
            }
            spare {
                alo::mag::place cap_unit $instance $x $y
                alo::net::instance $name $instance cap_unit {top vss}
            }
            default {
                alo::mag::place cap_unit $instance $x $y
                alo::net::instance $name $instance cap_unit [list top [bottom_net $role]]
            }
        }
    }

    # Cover the array with the shield, leaving slots for the bottom-plate drops
    set shield_y1 [expr {[dict get $geometry first_y] - $half - [dummy_reach $kit]}]
    set shield_y2 [expr {[dict get $geometry height] - 200}]
    alo::mag::rect m2 0 $shield_y1 $width $shield_y2
    set space [dict get $rules m2_wide_space]
    set drop_m2 [alo::dac::via_enclosure $kit [alo::dac::drop_via $kit] m2]
    set via_end [dict get $rules via1_end]
    lassign [dict get $unit drop] vx1 vy1 vx2 vy2
    set taller [expr {max(0, ([dict get $rules via1_size] + 20 - ($vy2 - $vy1)) / 2)}]
    set strips {}
    dict for {slot centre} [dict get $geometry centres] {
        lassign $slot row col
        lassign $centre x y role
        if {$role in {dummy spare}} {
            continue
        }
        set track [dict get [dict get $geometry tracks] [list $col $role]]
        set x1 [expr {$x + $vx1 - $drop_m2}]
        set x2 [expr {max($x + $vx2 + $drop_m2, $track + 130 + $via_end)}]
        set strip [list $x1 [expr {$y + $vy1 - $taller}] $x2 [expr {$y + $vy2 + $taller}]]
        lappend strips [list $strip $track $col $role]
        alo::mag::erase_rect m2 [expr {$x1 - $space}] [expr {$y + $vy1 - $taller - $space}] [expr {$x2 + $space}] [expr {$y + $vy2 + $taller + $space}]
    }

    # Drop each unit to its column track
    set lowest {}
    foreach item $strips {
        lassign $item strip track col role
        lassign $strip x1 y1 x2 y2
        alo::mag::rect m2 {*}$strip
        alo::mag::rect via1 [expr {$track - 130}] [expr {$y1 + 10}] [expr {$track + 130}] [expr {$y2 - 10}]
        set key [list $col $role]
        if {![dict exists $lowest $key] || [dict get $lowest $key] < $y2 - 10 + $via_end} {
            dict set lowest $key [expr {$y2 - 10 + $via_end}]
        }
    }

    # Run tracks down to their buses
    dict for {key top} $lowest {
        lassign $key col role
        set track [dict get [dict get $geometry tracks] $key]
        lassign [dict get [dict get $geometry bus_y] $role] by1 by2
        alo::mag::rect m1 [expr {$track - 130}] [expr {$by1 + 20 - $via_end}] [expr {$track + 130}] $top
        alo::mag::rect via1 [expr {$track - 130}] [expr {$by1 + 20}] [expr {$track + 130}] [expr {$by2 - 20}]
    }

    # Draw the bus bank
    foreach bus [dict get $geometry buses] {
        lassign [dict get [dict get $geometry bus_y] $bus] by1 by2
        alo::mag::label [bottom_net $bus] m2 200 $by1 [expr {$width - 200}] $by2 inout
    }

    # Strap the top plates row by row to the exit strap
    set strap_x [dict get $geometry strap_x]
    set top_layer [alo::fact $kit mim top]
    set half_strap [expr {[strap_width $kit] / 2}]
    set active_y {}
    dict for {slot centre} [dict get $geometry centres] {
        lassign $centre x y role
        if {$role ne "dummy"} {
            dict lappend active_y $y $x
        }
    }
    set ys [lsort -integer [dict keys $active_y]]
    dict for {y xs} $active_y {
        set xs [lsort -integer $xs]
        alo::mag::rect $top_layer [expr {min([lindex $xs 0], $strap_x - $half_strap)}] [expr {$y - $half_strap}] [expr {max([lindex $xs end], $strap_x + $half_strap)}] [expr {$y + $half_strap}]
    }
    alo::mag::rect $top_layer [expr {$strap_x - $half_strap}] 0 [expr {$strap_x + $half_strap}] [expr {[lindex $ys end] + $half_strap}]

    # Fill the notch between the strap and the exit column's top metal where it is under a space
    set edge [expr {$half - [dict get $rules mimcc_inset] + [dict get $rules mimcc_top_enclosure]}]
    set gap [expr {[dict get $geometry pitch_x] / 2 - $edge - $half_strap}]
    if {$gap > 0 && $gap < [dict get $rules ${top_layer}_space]} {
        set side [expr {[dict get $geometry exit] eq "left" ? 1 : -1}]
        set far [expr {$strap_x + $side * ($half_strap + $gap)}]
        alo::mag::rect $top_layer [expr {min($strap_x, $far)}] [expr {[lindex $ys 0] - $edge}] [expr {max($strap_x, $far)}] [expr {[lindex $ys end] + $edge}]
    }
    alo::mag::label top $top_layer [expr {$strap_x - $half_strap}] 0 [expr {$strap_x + $half_strap}] [expr {2 * $half_strap}] inout
    alo::mag::label vss m2 0 [expr {$shield_y2 - 400}] 400 $shield_y2 inout

    alo::write_views $kit $name
}
