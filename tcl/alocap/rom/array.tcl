# ROM cell array

namespace eval alo::rom {}

# Check the organisation options shared by the ROM commands: rows of the array and address bits
proc alo::rom::organisation {options} {
    set words [alo::integer -words [dict get $options -words] 2 64]
    set bits [alo::integer -bits [dict get $options -bits] 2 16]
    set mux [dict get $options -mux]
    if {$mux ne "2"} {
        error "-mux: '$mux' is not a column mux of alocap (known: 2)"
    }
    set rows [expr {$words / $mux}]
    set address [expr {int(round(log($rows) / log(2)))}]
    if {$words % $mux || (1 << $address) != $rows || $address < 1 || $address > 3} {
        error "-words: $words must be $mux times 2, 4 or 8, so that the row decoder has one to three address bits"
    }
    return [dict create words $words bits $bits mux $mux rows $rows address $address columns [expr {$bits * $mux}]]
}

# Cell of a word's bit: array row and column
proc alo::rom::cell_of {word bit mux} {
    return [list [expr {$word / $mux}] [expr {$bit * $mux + $word % $mux}]]
}

# Geometry of the array in nm, from its lower left corner
# Rows come in pairs that share a source contact; a pair stacks drain, gate, source, gate, drain.
# The lower row of a pair has its gate pad on the left edge and the upper row on the right,
# each moved away from the shared source strip, because pads in line would be closer than
# the poly space.
proc alo::rom::array_geometry {kit rows columns} {
    set rules [alo::fact $kit rules]
    dict with rules {}
    set row [row_rules $kit]
    set stripe [dict get $row stripe]
    set pad [dict get $row pad]
    set tap [dict get $row tap]
    set rail [dict get $row rail]
    set cell_w [expr {round([alo::fact $kit rom cell_w] * 1000)}]
    set length [expr {round([alo::fact $kit devices nmos lmin] * 1000)}]
    set m1_line [expr {$mcon_size + 2 * $mcon_m1_enclosure}]
    set m1_pad [alo::dac::via_pad $kit via1 m1]
    set trunk_pitch [dict get $row trunk_pitch]

    # Size the drain pad of li for its via's end enclosure and for the least li area
    set drain_h [expr {max($diffc_size + 2 * $li_end, 2 * [dict get $row reach])}]
    set drain_w [expr {max($stripe, [alo::dac::snap_up [expr {double($li_area) / $drain_h}] 10])}]

    # Space the columns for diffusion, li and the bitline trunks below
    set pitch [alo::dac::snap_up [expr {max($cell_w + $diff_space, $drain_w + $li_space, $m1_line + $m1_space, $trunk_pitch)}] 10]

    # Stack one pair: drain, gate, source, gate, drain
    set step [alo::dac::snap_up [expr {max($diffc_size / 2 + $diffc_gate + $length / 2, ($drain_h / 2 + $li_space + $stripe / 2 - $length / 2) / 2.0 + $length / 2)}] 5]
    set drain_low [expr {$diffc_end + $diffc_size / 2}]
    set gate_low [expr {$drain_low + $step}]
    set source [expr {$gate_low + $step}]
    set gate_high [expr {$source + $step}]
    set drain_high [expr {$gate_high + $step}]
    set pair_top [expr {$drain_high + $diffc_size / 2 + $diffc_end}]
    set pair_pitch [alo::dac::snap_up [expr {max($pair_top + $diff_space, $drain_high - $drain_low + $drain_h + $li_space)}] 10]
    set jog [alo::dac::snap_up [expr {max(0, $pad / 2 + $li_space + $stripe / 2 - $step)}] 5]

    # Place the tap columns, the pad columns and the cell columns from the left
    set tap_x [expr {$nwell_ntap + $tap / 2}]
    set pad_x [alo::dac::snap_up [expr {$tap_x + max($rail / 2 + $m1_space + $m1_pad / 2, $tap_size / 2 + $li_space + $pad / 2, $tap / 2 + $poly_tap + $pad / 2, $tap / 2 + $polyc_pdiff + $polyc_size / 2)}] 10]
    set first [alo::dac::snap_up [expr {$pad_x + max($pad / 2 + $li_space + $drain_w / 2, $m1_pad / 2 + $m1_space + $m1_line / 2, $pad / 2 + $poly_diff + $cell_w / 2, $polyc_size / 2 + $polyc_diff + $cell_w / 2)}] 10]
    set xs {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend xs [expr {$first + $column * $pitch}]
    }
    set last [lindex $xs end]
    set right_pad_x [expr {$last + $first - $pad_x}]
    set right_tap_x [expr {$right_pad_x + $pad_x - $tap_x}]
    set width [expr {$right_tap_x + $tap_x}]

    # Put the bitline landings along the bottom edge and the pairs above them
    set landing [expr {$m1_pad / 2}]
    set base [alo::dac::snap_up [expr {$landing + $m1_pad / 2 + $m1_space + $jog + $pad}] 10]
    set pairs [expr {($rows + 1) / 2}]
    set height [expr {$base + ($pairs - 1) * $pair_pitch + $pair_top + $jog + $pad + $diff_space}]
    return [dict create pitch $pitch xs $xs tap_x [list $tap_x $right_tap_x] pad_x [list $pad_x $right_pad_x] \
        base $base pair_pitch $pair_pitch drain [list $drain_low $drain_high] gate [list $gate_low $gate_high] \
        source $source pair_top $pair_top jog $jog landing $landing width $width height $height \
        cell_w $cell_w length $length drain_w $drain_w drain_h $drain_h m1_line $m1_line m1_pad $m1_pad rows $rows columns $columns]
}

# Y of a row's gate, its drain and its pad, in the array's frame
proc alo::rom::array_row {geometry row} {
    dict with geometry {}
    set pair_base [expr {$base + ($row / 2) * $pair_pitch}]
    set upper [expr {$row % 2}]
    set gate_y [expr {$pair_base + [lindex $gate $upper]}]
    set pad_y [expr {$upper ? $gate_y + $jog : $gate_y - $jog}]
    return [dict create gate $gate_y drain [expr {$pair_base + [lindex $drain $upper]}] \
        source [expr {$pair_base + $source}] pad $pad_y side [expr {$upper ? "right" : "left"}] \
        pair_base $pair_base]
}

# Generate the programmed cell array
proc alo::rom_array {args} {
    set options [alo::options alo::rom_array {-words 16 -bits 8 -code {} -mux 2} $args]
    set kit [dict get $options -kit]
    alo::kit_facts $kit
    set shape [alo::rom::organisation $options]
    set values [alo::rom::read_code [dict get $options -code] [dict get $shape words] [dict get $shape bits]]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name rom_array
    }
    alo::dispatch alo::rom_array $args $kit {
        alo::rom::draw_array $kit $name $shape $values
    }
    return $name
}

# Port list of the array
proc alo::rom::array_ports {shape} {
    set ports {}
    for {set column [expr {[dict get $shape columns] - 1}]} {$column >= 0} {incr column -1} {
        lappend ports [list bl\[$column\] inout]
    }
    for {set row [expr {[dict get $shape rows] - 1}]} {$row >= 0} {incr row -1} {
        lappend ports [list wl\[$row\] in]
    }
    lappend ports {vss inout}
    return $ports
}

# Draw and describe the array
proc alo::rom::draw_array {kit name shape values} {
    variable shapes
    set shapes {}
    set rows [dict get $shape rows]
    set columns [dict get $shape columns]
    set mux [dict get $shape mux]
    set geometry [array_geometry $kit $rows $columns]
    set row_geometry [row_rules $kit]
    dict with geometry {}
    dict with row_geometry {}
    set half_w [expr {$cell_w / 2}]
    set half_l [expr {$length / 2}]

    # Store each word's bits: a 0 is a cell whose drain reaches the bitline
    set programmed {}
    set words [llength $values]
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < [dict get $shape bits]} {incr bit} {
            lassign [cell_of $word $bit $mux] row column
            dict set programmed $row,$column [expr {![bit $values $word $bit]}]
        }
    }

    # Describe the netlist: one transistor a cell, an unprogrammed drain on a net of its own
    alo::net::cell $name [array_ports $shape]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set drain [expr {[dict get $programmed $row,$column] ? "bl\[$column\]" : "open_${row}_$column"}]
            alo::net::device $name XC${row}_$column nmos [alo::fact $kit devices nmos model] \
                [list $drain wl\[$row\] vss vss] [list W [expr {$cell_w / 1000.0}] L [expr {$length / 1000.0}]]
        }
    }

    # Draw the diffusion of every pair and column, with its contacts and channels
    alo::mag::start $kit $name
    set labels {}
    set pairs [expr {($rows + 1) / 2}]
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set low [array_row $geometry [expr {2 * $pair}]]
        set pair_base [dict get $low pair_base]
        set source_y [dict get $low source]
        foreach x $xs {
            shape ndiff [expr {$x - $half_w}] $pair_base [expr {$x + $half_w}] [expr {$pair_base + $pair_top}]
            square ndiffc $x $source_y $contact
        }
        set x1 [expr {[lindex $tap_x 0] - $tap_size / 2}]
        set x2 [expr {[lindex $tap_x 1] + $tap_size / 2}]
        shape li $x1 [expr {$source_y - $stripe / 2}] $x2 [expr {$source_y + $stripe / 2}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set place [array_row $geometry $row]
        set gate_y [dict get $place gate]
        set drain_y [dict get $place drain]
        set column 0
        foreach x $xs {
            shape nmos [expr {$x - $half_w}] [expr {$gate_y - $half_l}] [expr {$x + $half_w}] [expr {$gate_y + $half_l}]
            square ndiffc $x $drain_y $contact
            shape li [expr {$x - $drain_w / 2}] [expr {$drain_y - $drain_h / 2}] [expr {$x + $drain_w / 2}] [expr {$drain_y + $drain_h / 2}]
            if {[dict get $programmed $row,$column]} {
                square mcon $x $drain_y $mcon
            }
            incr column
        }

        # Run the wordline across the columns, between the channels
        set first_x [lindex $xs 0]
        set last_x [lindex $xs end]
        if {[dict get $place side] eq "left"} {
            set start [lindex $pad_x 0]
            set finish [expr {$last_x + $half_w + $endcap}]
        } else {
            set start [expr {$first_x - $half_w - $endcap}]
            set finish [lindex $pad_x 1]
        }
        set edges [list [expr {$start - $half_l}]]
        foreach x $xs {
            lappend edges [expr {$x - $half_w}] [expr {$x + $half_w}]
        }
        lappend edges [expr {$finish + $half_l}]
        foreach {x1 x2} $edges {
            shape poly $x1 [expr {$gate_y - $half_l}] $x2 [expr {$gate_y + $half_l}]
        }

        # Jog the wordline to its pad and bring it up to metal3 at the array's edge
        set pad_y [dict get $place pad]
        set x [expr {[dict get $place side] eq "left" ? [lindex $pad_x 0] : [lindex $pad_x 1]}]
        shape poly [expr {$x - $half_l}] [expr {min($gate_y, $pad_y) - $half_l}] [expr {$x + $half_l}] [expr {max($gate_y, $pad_y) + $half_l}]
        foreach {layer side} [list poly $pad polyc $polyc li $pad mcon $mcon] {
            square $layer $x $pad_y $side
        }
        stack_up $kit $x $pad_y m1 m3
        set line [alo::dac::via_pad $kit via2 m3]
        if {[dict get $place side] eq "left"} {
            shape m3 0 [expr {$pad_y - $line / 2}] [expr {$x + $line / 2}] [expr {$pad_y + $line / 2}]
            lappend labels [list wl\[$row\] m3 0 [expr {$pad_y - $line / 2}] $line [expr {$pad_y + $line / 2}] in]
        } else {
            shape m3 [expr {$x - $line / 2}] [expr {$pad_y - $line / 2}] $width [expr {$pad_y + $line / 2}]
            lappend labels [list wl\[$row\] m3 [expr {$width - $line}] [expr {$pad_y - $line / 2}] $width [expr {$pad_y + $line / 2}] in]
        }
    }

    # Run each bitline on metal1 from its landing at the bottom edge to the top drain
    set top_drain [dict get [array_row $geometry [expr {$rows - 1}]] drain]
    set column 0
    foreach x $xs {
        shape m1 [expr {$x - $m1_line / 2}] $landing [expr {$x + $m1_line / 2}] [expr {$top_drain + $mcon / 2 + [alo::fact $kit rules mcon_m1_end]}]
        stack_up $kit $x $landing m1 m2
        shape m2 [expr {$x - $m1_pad / 2}] 0 [expr {$x + $m1_pad / 2}] [expr {$landing + $m1_pad / 2}]
        lappend labels [list bl\[$column\] m2 [expr {$x - $m1_pad / 2}] 0 [expr {$x + $m1_pad / 2}] $m1_pad inout]
        incr column
    }

    # Put a tap column with a metal1 strap on each side, joined by the source strips
    set y1 [expr {$tap / 2}]
    foreach x $tap_x {
        shape ptap [expr {$x - $tap / 2}] $y1 [expr {$x + $tap / 2}] [expr {$height - $tap / 2}]
        shape ptapc [expr {$x - $tap_size / 2}] [expr {$y1 + $tapc}] [expr {$x + $tap_size / 2}] [expr {$height - $tap / 2 - $tapc}]
        shape li [expr {$x - $tap_li / 2}] [expr {$y1 + $tapc - $tap_end}] [expr {$x + $tap_li / 2}] [expr {$height - $tap / 2 - $tapc + $tap_end}]
        shape mcon [expr {$x - $mcon / 2}] [expr {$y1 + $tapc}] [expr {$x + $mcon / 2}] [expr {$height - $tap / 2 - $tapc}]
        shape m1 [expr {$x - $rail / 2}] $y1 [expr {$x + $rail / 2}] [expr {$height - $tap / 2}]
    }
    set x [lindex $tap_x 0]
    lappend labels [list vss m1 [expr {$x - $rail / 2}] $y1 [expr {$x + $rail / 2}] [expr {$y1 + $rail}] inout]
    paint_shapes
    foreach label $labels {
        alo::mag::label {*}$label
    }
    magic::property FIXED_BBOX [list 0 0 [alo::mag::units $width] [alo::mag::units $height]]
    alo::write_views $kit $name
    return $geometry
}

# Via stack from one metal up to another, each metal with a pad that holds its vias
proc alo::rom::stack_up {kit x y lower upper} {
    set vias [lreverse [alo::dac::vias_between $upper $lower]]
    set metals [list $lower]
    foreach via $vias {
        lappend metals [lindex [alo::dac::via_metals $via] 1]
    }
    foreach via $vias {
        square $via $x $y [alo::fact $kit rules ${via}_size]
    }
    set index 0
    foreach metal $metals {
        set side 0
        if {$index > 0} {
            set side [expr {max($side, [alo::dac::via_pad $kit [lindex $vias [expr {$index - 1}]] $metal])}]
        }
        if {$index < [llength $vias]} {
            set side [expr {max($side, [alo::dac::via_pad $kit [lindex $vias $index] $metal])}]
        }
        square $metal $x $y $side
        incr index
    }
}
