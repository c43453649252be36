# Bridge DAC

namespace eval alo::dac {}

# Weight of a DAC bit in units of its own array
proc alo::dac::bit_weight {bit lsb} {
    return [expr {$bit >= $lsb ? 1 << ($bit - $lsb) : 1 << $bit}]
}

# Draw the attenuation capacitor: top plate on metal4, bottom plate brought up to a metal4 pad at the left
proc alo::dac::draw_ca {kit name width length} {
    set rules [alo::fact $kit rules]
    set model [alo::fact $kit mim model]
    set bottom [alo::fact $kit mim bottom]
    set top [alo::fact $kit mim top]
    alo::net::cell $name {{top inout} {bot inout}}
    alo::net::device $name XC1 mim $model {top bot} [mim_params $width $length]
    alo::mag::start $kit $name
    draw_mim $kit $width $length
    set x [expr {$width / 2}]
    set y [expr {$length / 2}]
    set plate [dict get $rules mim_plate_enclosure]
    set via [tie_via $kit]
    set size [dict get $rules ${via}_size]
    set above [via_enclosure $kit $via $top]
    set pad [expr {max($size + 2 * $above, [dict get $rules ${top}_width])}]

    # Keep the bottom plate's pad a top-metal space from the top plate's metal
    set clear [expr {[dict get $rules mimcc_inset] - [dict get $rules mimcc_top_enclosure] - [dict get $rules ${top}_space] - ($pad - $size) / 2}]
    set x2 [expr {-$x - max([dict get $rules mim_tie_space] + 40, -$clear)}]
    set x1 [expr {$x2 - $size}]
    set pad_x1 [expr {($x1 + $x2 - $pad) / 2}]
    set pad_x2 [expr {$pad_x1 + $pad}]
    alo::mag::rect $bottom [expr {$x1 - [via_enclosure $kit $via $bottom]}] [expr {-$y - $plate}] [expr {-$x - $plate + 10}] [expr {$y + $plate}]
    alo::mag::rect $via $x1 [expr {-$size / 2}] $x2 [expr {$size / 2}]
    alo::mag::label bot $top $pad_x1 [expr {-$y - $plate}] $pad_x2 [expr {$y + $plate}] inout
    alo::mag::label top $top [expr {-$x + 200}] [expr {-$y + 200}] [expr {$x - 200}] [expr {$y - 200}] inout
    alo::write_views $kit $name
    return [list $pad_x1 $pad_x2]
}

# Generate the whole bridge DAC
proc alo::bridge_dac {args} {
    set options [alo::options alo::bridge_dac {-msb 6 -lsb 5 -unit 20f -alpha 1.3} $args]
    set kit [dict get $options -kit]
    alo::kit_facts $kit
    set msb [alo::integer -msb [dict get $options -msb] 1 8]
    set lsb [alo::integer -lsb [dict get $options -lsb] 1 8]
    set unit [alo::value -unit [dict get $options -unit]]
    set alpha [alo::value -alpha [dict get $options -alpha]]
    if {$alpha < 1.0} {
        error "-alpha: $alpha is below 1, so the LSB array would weigh less than its ideal share"
    }
    set side [alo::dac::mim_side $kit $unit -unit]
    set ca [expr {$alpha * [alo::dac::ca_ideal $unit $lsb]}]
    set shape [alo::dac::ca_shape $kit $ca $side]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name bridge_dac
    }
    alo::dispatch alo::bridge_dac $args $kit {
        alo::dac::draw_bridge $kit $name $msb $lsb [dict get $options -unit] [dict get $options -alpha] $shape
    }
    return $name
}

# Port list of the DAC
proc alo::dac::bridge_ports {bits} {
    set ports {{top inout} {vin inout} {vrefp inout} {vrefn inout} {vcm inout} {sample in}}
    foreach group {p n m} {
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            lappend ports [list $group\[$bit\] in]
        }
    }
    lappend ports {vdd inout} {vss inout}
    return $ports
}

# Choose a free x for a metal1 drop, away from tracks and taken positions
proc alo::dac::free_x {low high target blocked {clearance 470}} {
    set best {}
    for {set x [expr {[snap $low] + 400}]} {$x <= $high - 400} {incr x 10} {
        set clear 1
        foreach other $blocked {
            if {abs($x - $other) < $clearance} {
                set clear 0
                break
            }
        }
        if {$clear && ($best eq "" || abs($x - $target) < abs($best - $target))} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "internal: no free drop position between $low and $high nm"
    }
    return $best
}

# Draw and describe the DAC
proc alo::dac::draw_bridge {kit name msb lsb unit_text alpha shape} {
    set unit [alo::value -unit $unit_text]
    set bits [expr {$msb + $lsb}]
    set rules [alo::fact $kit rules]
    set top_layer [alo::fact $kit mim top]
    set strap [strap_width $kit]
    set half_strap [expr {$strap / 2}]
    set top_space [dict get $rules ${top_layer}_space]
    set via_end [dict get $rules via1_end]
    set jog_pitch [expr {max(500, 300 + [dict get $rules m2_space])}]
    set drop_clear [expr {max(470, 320 + [dict get $rules m1_space])}]

    # Generate the parts
    set msb_array [alo::cap_array -kit $kit -bits $msb -unit $unit_text -exit right]
    set lsb_array [alo::cap_array -kit $kit -bits $lsb -unit $unit_text -termination 1 -exit left]
    set msb_geometry [array_geometry $kit $unit $msb 1 0 right]
    set lsb_geometry [array_geometry $kit $unit $lsb 1 1 left]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        dict set switches $bit [alo::bridge_switch -kit $kit -bit $bit -msb $msb -lsb $lsb -unit $unit_text]
    }
    set top_switch [alo::bridge_switch -kit $kit -bit top -msb $msb -lsb $lsb -unit $unit_text -alpha $alpha]
    lassign $shape ca_width ca_length
    set ca_cell ${name}_ca
    lassign [draw_ca $kit $ca_cell $ca_width $ca_length] ca_pad_x1 ca_pad_x2
    set frame [switch_frame $kit]
    set height [dict get $frame height]

    # Describe the netlist
    alo::net::cell $name [bridge_ports $bits]
    alo::net::instance $name XMSB $msb_array [list top {*}[lmap bit [range [expr {$bits - 1}] $lsb] {string cat bp\[$bit\]}] vss]
    alo::net::instance $name XLSB $lsb_array [list bridge {*}[lmap bit [range [expr {$lsb - 1}] 0] {string cat bp\[$bit\]}] vcm vss]
    alo::net::instance $name XCA $ca_cell {bridge top}
    dict for {bit cell} $switches {
        set input [expr {$bit >= $lsb ? "vin" : "vcm"}]
        alo::net::instance $name XS$bit $cell [list bp\[$bit\] $input vrefp vrefn vcm p\[$bit\] n\[$bit\] m\[$bit\] sample vdd vss]
    }
    alo::net::instance $name XST $top_switch {top bridge vcm sample vdd vss}
    alo::mag::start $kit $name

    # Place the switch row: MSB group, top-plate switch, LSB group
    set x 0
    set cells_x {}
    for {set bit [expr {$bits - 1}]} {$bit >= $lsb} {incr bit -1} {
        dict set cells_x $bit $x
        set x [expr {$x + [lindex [alo::mag::bbox [dict get $switches $bit]] 2]}]
    }
    set msb_row_end $x
    set gap_start [expr {max($x, [dict get $msb_geometry width]) + 2000}]
    set top_box [alo::mag::bbox $top_switch]
    set top_x [snap [expr {$gap_start + 1500}]]
    set top_pins [alo::mag::pins $kit $top_switch]
    foreach {net pin} {top x bridge b} {
        lassign [dict get $top_pins $pin] layer x1 y1 x2 y2
        dict set node_pin $net [list [expr {$x1 + $top_x}] [expr {$x2 + $top_x}] $y2]
    }
    lassign [dict get $node_pin top] xx1 xx2 x_top
    lassign [dict get $node_pin bridge] bx1 bx2 b_top
    set x_x [snap [expr {($xx1 + $xx2) / 2}]]
    set b_x [snap [expr {($bx1 + $bx2) / 2}]]
    if {$b_x < $x_x + max(1400, $strap + $top_space)} {
        error "internal: the top-plate switch puts b left of x or too close to it"
    }
    set ca_x [snap [expr {$x_x - ($ca_pad_x1 + $ca_pad_x2) / 2}]]
    set gap_end [snap [expr {max($top_x + [lindex $top_box 2], $ca_x + $ca_width / 2) + 3000}]]
    set x $gap_end
    for {set bit [expr {$lsb - 1}]} {$bit >= 0} {incr bit -1} {
        dict set cells_x $bit $x
        set x [expr {$x + [lindex [alo::mag::bbox [dict get $switches $bit]] 2]}]
    }
    set lsb_row_end $x
    dict for {bit cell} $switches {
        alo::mag::place $cell XS$bit [dict get $cells_x $bit] 0
    }
    alo::mag::place $top_switch XST $top_x 0

    # Join the rails across the gaps and tie the LSB group's input rail to vcm.
    # A supply's pin is its whole rail, so that a router can reach it along the row.
    dict for {net band} [dict get $frame rails] {
        lassign $band y1 y2
        if {$net ne "vin"} {
            alo::mag::rect m3 $msb_row_end $y1 $gap_end $y2
        }
        set pin_end [expr {$net in {vdd vss} ? $lsb_row_end : 0}]
        alo::mag::label $net m3 -1500 $y1 $pin_end $y2 [expr {$net eq "sample" ? "in" : "inout"}]
    }
    lassign [dict get $frame rails vin] vin_y1 vin_y2
    lassign [dict get $frame rails vcm] vcm_y1 vcm_y2
    alo::mag::rect m3 $lsb_row_end $vin_y1 [expr {$lsb_row_end + 1000}] $vin_y2
    alo::mag::rect m3 $lsb_row_end $vcm_y1 [expr {$lsb_row_end + 1000}] $vcm_y2
    set half_via [expr {[dict get $rules via2_size] / 2}]
    foreach rail_y1 [list $vin_y1 $vcm_y1] {
        alo::mag::rect via2 [expr {$lsb_row_end + 500 - $half_via}] [expr {$rail_y1 + 240 - $half_via}] [expr {$lsb_row_end + 500 + $half_via}] [expr {$rail_y1 + 240 + $half_via}]
    }

    # Bring the controls out at the bottom edge
    dict for {bit cell} $switches {
        set pins [alo::mag::pins $kit $cell]
        foreach group {p n m} {
            lassign [dict get $pins $group] layer x1 y1 x2 y2
            set x1 [expr {$x1 + [dict get $cells_x $bit]}]
            set x2 [expr {$x2 + [dict get $cells_x $bit]}]
            alo::mag::rect m2 $x1 -1000 $x2 [expr {$y1 + 10}]
            alo::mag::label $group\[$bit\] m2 $x1 -1000 $x2 -600 in
        }
    }

    # Stack the jog bank above the row and the arrays above it
    set jog_base [expr {$height + 1000}]
    set jog_levels [expr {max($msb, $lsb + 1)}]
    set route_y [expr {$jog_base + $jog_levels * $jog_pitch + 800}]
    set array_y [expr {$route_y + 2500}]
    set lsb_array_x [expr {$gap_end}]
    alo::mag::place $msb_array XMSB 0 $array_y
    alo::mag::place $lsb_array XLSB $lsb_array_x $array_y

    # Route each bus down to its switch: drop on metal1, jog on metal2, then down to the pin
    foreach {array geometry array_x first last} [list $msb_array $msb_geometry 0 [expr {$bits - 1}] $lsb $lsb_array $lsb_geometry $lsb_array_x [expr {$lsb - 1}] 0] {
        set tracks [lmap {key x} [dict get $geometry tracks] {expr {$x + $array_x}}]
        set pin_xs {}
        for {set bit $first} {$bit >= $last} {incr bit -1} {
            lassign [dict get [alo::mag::pins $kit [dict get $switches $bit]] bot] layer x1 y1 x2 y2
            dict set pin_xs $bit [list [expr {$x1 + [dict get $cells_x $bit]}] [expr {$x2 + [dict get $cells_x $bit]}] $y2]
        }
        set blocked [concat $tracks [lmap {bit pin} $pin_xs {expr {([lindex $pin 0] + [lindex $pin 1]) / 2}}]]
        # Give the smallest bit the lowest jog, farthest from the route of X and B,
        # because its weight feels a fixed coupling most (0.3 fF on the one-unit bit
        # when it ran next to the X route, 1.5% of its weight).
        for {set bit $first} {$bit >= $last} {incr bit -1} {
            set level [expr {$bit - $last}]
            lassign [dict get $pin_xs $bit] px1 px2 pin_top
            set pin_x [snap [expr {($px1 + $px2) / 2}]]
            set drop_x [free_x [expr {$array_x + 200}] [expr {$array_x + [dict get $geometry width] - 200}] $pin_x $blocked $drop_clear]
            lappend blocked $drop_x
            set bus [expr {$bit - ($bit >= $lsb ? $lsb : 0)}]
            lassign [dict get $geometry bus_y $bus] by1 by2
            set bus_y1 [expr {$array_y + $by1}]
            set jog_y1 [expr {$jog_base + $level * $jog_pitch}]
            drop $drop_x $jog_y1 $bus_y1
            jog $drop_x $pin_x $jog_y1 $via_end

            # Name the plate in the top cell, so that a bench can probe it even where a layout fault breaks the match
            alo::mag::label bp\[$bit\] m2 [expr {min($drop_x, $pin_x) - 130 - $via_end}] $jog_y1 [expr {max($drop_x, $pin_x) + 130 + $via_end}] [expr {$jog_y1 + 300}]
            alo::mag::rect m1 [expr {$pin_x - 160}] [expr {$pin_top + 170}] [expr {$pin_x + 160}] [expr {$jog_y1 + 330}]
            set pin_half [expr {max(($px2 - $px1) / 2, 130 + $via_end)}]
            set pin_middle [expr {($px1 + $px2) / 2}]
            alo::mag::rect m2 [expr {$pin_middle - $pin_half}] [expr {$pin_top - 10}] [expr {$pin_middle + $pin_half}] [expr {$pin_top + 520}]
            alo::mag::rect via1 [expr {$pin_x - 130}] [expr {$pin_top + 230}] [expr {$pin_x + 130}] [expr {$pin_top + 490}]
        }
    }

    # Tie the termination bus to the jumper between the LSB group's input rail and vcm
    set jumper_x [expr {$lsb_row_end + 500}]
    set term_drop [free_x [expr {$lsb_array_x + 200}] [expr {$lsb_array_x + [dict get $lsb_geometry width] - 200}] $jumper_x $blocked $drop_clear]
    lassign [dict get $lsb_geometry bus_y term] by1 by2
    set bus_y1 [expr {$array_y + $by1}]
    set jog_y1 [expr {$jog_base + $lsb * $jog_pitch}]
    drop $term_drop $jog_y1 $bus_y1
    alo::mag::rect via1 [expr {$term_drop - 130}] [expr {$jog_y1 + 20}] [expr {$term_drop + 130}] [expr {$jog_y1 + 280}]
    alo::mag::rect m2 [expr {$term_drop - 130 - $via_end}] $jog_y1 [expr {$jumper_x + 200}] [expr {$jog_y1 + 300}]
    alo::mag::rect m2 [expr {$jumper_x - 200}] [expr {min($vin_y1, $vcm_y1)}] [expr {$jumper_x + 200}] [expr {$jog_y1 + 300}]

    # Join the top plates through the attenuation capacitor to the top-plate switch
    set ca_rise [expr {max(1300, $half_strap + $top_space - [dict get $rules mimcc_inset] + [dict get $rules mimcc_top_enclosure])}]
    set ca_y [snap [expr {$route_y + $ca_rise + $ca_length / 2}]]
    alo::mag::place $ca_cell XCA $ca_x $ca_y
    set ca_b_x [snap [expr {min(max($b_x, $ca_x - $ca_width / 2 + 1100), $ca_x + $ca_width / 2 - 700)}]]
    set msb_strap [dict get $msb_geometry strap_x]
    set lsb_strap [expr {$lsb_array_x + [dict get $lsb_geometry strap_x]}]
    foreach {net pin_x pin_top pin_x1 pin_x2} [list top $x_x $x_top $xx1 $xx2 bridge $b_x $b_top $bx1 $bx2] {
        alo::mag::rect m2 $pin_x1 [expr {$pin_top - 10}] $pin_x2 [expr {$pin_top + 600}]
        via_stack $kit $pin_x [expr {$pin_top + 300}] $top_layer m2 500
    }
    set narrow [expr {max(160, [dict get $rules ${top_layer}_width] / 2)}]
    set top_via [lindex [vias_between $top_layer m2] 0]
    set route_start [expr {min(100, 300 - [dict get $rules ${top_via}_size] / 2 - [via_enclosure $kit $top_via $top_layer])}]
    alo::mag::rect $top_layer [expr {$x_x - $half_strap}] [expr {$x_top + $route_start}] [expr {$x_x + $half_strap}] [expr {$route_y + $half_strap}]
    alo::mag::rect $top_layer [expr {$x_x - $narrow}] $route_y [expr {$x_x + $narrow}] [expr {$ca_y + 500}]
    alo::mag::rect $top_layer [expr {$msb_strap - $half_strap}] [expr {$route_y - $half_strap}] [expr {$x_x + $half_strap}] [expr {$route_y + $half_strap}]
    alo::mag::rect $top_layer [expr {$msb_strap - $half_strap}] [expr {$route_y - $half_strap}] [expr {$msb_strap + $half_strap}] [expr {$array_y + 2 * $half_strap}]
    alo::mag::label top $top_layer [expr {$x_x - $half_strap}] [expr {$route_y - $half_strap}] [expr {$x_x + $half_strap}] [expr {$route_y + $half_strap}] inout
    alo::mag::rect $top_layer [expr {$b_x - $half_strap}] [expr {$b_top + $route_start}] [expr {$b_x + $half_strap}] [expr {$route_y + $half_strap}]
    alo::mag::rect $top_layer [expr {min($b_x, $ca_b_x) - $half_strap}] [expr {$route_y - $half_strap}] [expr {$lsb_strap + $half_strap}] [expr {$route_y + $half_strap}]
    alo::mag::rect $top_layer [expr {$ca_b_x - $half_strap}] [expr {$route_y - $half_strap}] [expr {$ca_b_x + $half_strap}] [expr {$ca_y}]
    alo::mag::rect $top_layer [expr {$lsb_strap - $half_strap}] [expr {$route_y - $half_strap}] [expr {$lsb_strap + $half_strap}] [expr {$array_y + 2 * $half_strap}]
    alo::mag::label bridge $top_layer [expr {$lsb_strap - $half_strap}] [expr {$route_y - $half_strap}] [expr {$lsb_strap + $half_strap}] [expr {$route_y + $half_strap}]

    # Enclose everything in the guard ring and tie the shields and rails to it
    alo::mag::finish $name
    set ring [alo::guard_ring -kit $kit -type ptap -around $name -name ${name}_ring -space 2u]
    alo::net::instance $name XGR $ring vss
    alo::mag::resume $kit $name
    alo::mag::place $ring XGR 0 0
    lassign [alo::mag::bbox $ring] rx1 ry1 rx2 ry2
    lassign [dict get $frame rails vss] vss_y1 vss_y2
    alo::mag::rect m3 $rx1 $vss_y1 -1500 $vss_y2
    via_stack $kit [expr {$rx1 + 205}] [expr {($vss_y1 + $vss_y2) / 2}] m3 m1
    foreach {array_x geometry side} [list 0 $msb_geometry left $lsb_array_x $lsb_geometry right] {
        set shield_top [expr {$array_y + [dict get $geometry height] - 200}]
        if {$side eq "left"} {
            alo::mag::rect m2 [expr {$rx1 + 60}] [expr {$shield_top - 400}] [expr {$array_x + 400}] $shield_top
            alo::mag::rect via1 [expr {$rx1 + 75}] [expr {$shield_top - 330}] [expr {$rx1 + 335}] [expr {$shield_top - 70}]
        } else {
            set end [expr {$array_x + [dict get $geometry width]}]
            alo::mag::rect m2 [expr {$end - 400}] [expr {$shield_top - 400}] [expr {$rx2 - 60}] $shield_top
            alo::mag::rect via1 [expr {$rx2 - 335}] [expr {$shield_top - 330}] [expr {$rx2 - 75}] [expr {$shield_top - 70}]
        }
    }
    alo::write_views $kit $name
}

# Drop on metal1 from a bus of an array down to a jog level
proc alo::dac::drop {x jog_y1 bus_y1} {
    alo::mag::rect m1 [expr {$x - 160}] [expr {$jog_y1 - 30}] [expr {$x + 160}] [expr {$bus_y1 + 330}]
    alo::mag::rect via1 [expr {$x - 130}] [expr {$bus_y1 + 20}] [expr {$x + 130}] [expr {$bus_y1 + 280}]
}

# Jog on metal2 between two metal1 lines, with landing pads
proc alo::dac::jog {from to y1 {via_end 30}} {
    alo::mag::rect m2 [expr {min($from, $to) - 130 - $via_end}] $y1 [expr {max($from, $to) + 130 + $via_end}] [expr {$y1 + 300}]
    foreach x [list $from $to] {
        alo::mag::rect via1 [expr {$x - 130}] [expr {$y1 + 20}] [expr {$x + 130}] [expr {$y1 + 280}]
    }
}

# Integers from first to last inclusive, counting either way
proc alo::dac::range {first last} {
    set step [expr {$first <= $last ? 1 : -1}]
    set result {}
    for {set value $first} {$value != $last + $step} {incr value $step} {
        lappend result $value
    }
    return $result
}
