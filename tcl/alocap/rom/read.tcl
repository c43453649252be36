# ROM read path and the whole ROM

namespace eval alo::rom {}

# Sizes of the read path's devices in um, from the kit
proc alo::rom::logic_sizes {kit} {
    return [dict create wn [alo::fact $kit rom logic_wn] wp [alo::fact $kit rom logic_wp] \
        delay_l [alo::fact $kit rom delay_l] delay_stages [alo::fact $kit rom delay_stages] \
        keeper_l [alo::fact $kit rom keeper_l] lmin [alo::fact $kit devices nmos lmin]]
}

# Rows of the read path, bottom first: read timing, address latches, row decoder, sense slices
proc alo::rom::read_rows {kit shape} {
    set sizes [logic_sizes $kit]
    dict with sizes {}
    set wide_n [expr {2 * $wn}]
    set wide_p [expr {2 * $wp}]
    set address [dict get $shape address]

    # Start a read on the rising clk: a short low pulse on set_b sets the run latch
    # The pulse lasts two skewed delay stages and an inverter, so a clk held high starts
    # one read only, and the stages return quickly once clk falls.
    set timing [list [inv clk_inv clk clk_b $wn $wp] [inv clk_buf clk_b clk_buf $wn $wp] \
        [skewed edge1 clk_buf edge1 $wn $wp $delay_l $lmin] [skewed edge2 edge1 edge2 $wn $wp $lmin $delay_l] \
        [inv edge3 edge2 clk_late_b $wn $wp] \
        [nand set_nand {clk_buf clk_late_b} set_b $wn $wp] \
        [nand run_nand {set_b run_fb} run $wn $wp] [nand done_nand {run done_b} run_fb $wn $wp] \
        [inv run_inv run run_b $wn $wp] [inv run_buf run_b run_d $wn $wp 2]]

    # Time the strobe from the buffered run through skewed stages, which all return within a few gate delays of run falling
    # The strobe opens after the first delay and closes after the second, and its close
    # resets the run latch, so run, the wordline and the strobe end together.
    lassign $delay_stages open_stages close_stages
    if {($open_stages % 2) || !($close_stages % 2)} {
        error "internal: the strobe needs an even first delay and an odd second delay"
    }
    set input run_d
    for {set index 1} {$index <= $open_stages + $close_stages} {incr index} {
        set output [expr {$index == $open_stages ? "open_d" : $index == $open_stages + $close_stages ? "done_b" : "delay$index"}]
        if {$index % 2} {
            lappend timing [skewed delay$index $input $output $wn $wp $delay_l $lmin]
        } else {
            lappend timing [skewed delay$index $input $output $wn $wp $lmin $delay_l]
        }
        set input $output
    }

    # Open the output latches between the two delays, precharge once run and the strobe are low,
    # and hold the address latches closed from the rising clk until run has ended
    lappend timing [nand strobe_nand {open_d done_b} strobe_n $wide_n $wide_p] \
        [inv strobe_inv strobe_n strobe $wn $wp 4] [inv strobe_buf strobe strobe_b $wn $wp 4] \
        [nand precharge_nand {run_b strobe_b} pre_b $wide_n $wide_p] \
        [nand hold_nand {clk_b run_b} closed $wide_n $wide_p] [inv hold_inv closed open $wn $wp 2]

    # Latch each address bit; bit 0 drives the column mux, the others the decoder
    set latches {}
    for {set bit 0} {$bit <= $address} {incr bit} {
        set out [expr {$bit ? "a$bit" : "a0_l"}]
        lappend latches [inv address_inv$bit a\[$bit\] a${bit}_n $wn $wp] \
            [address_latch address$bit a${bit}_n $out open closed $wn $wp]
        if {$bit} {
            lappend latches [inv address_b$bit a$bit a${bit}_b $wn $wp]
        } else {
            lappend latches [inv select_inv a0_l a0_b $wn $wp 2] [inv select_buf a0_b a0 $wn $wp 2]
        }
    }

    # Decode each row from run and the latched row address
    set decoder {}
    for {set row 0} {$row < [dict get $shape rows]} {incr row} {
        set inputs [list run_d]
        for {set bit $address} {$bit >= 1} {incr bit -1} {
            lappend inputs [expr {($row >> ($bit - 1)) & 1 ? "a$bit" : "a${bit}_b"}]
        }
        lappend decoder [nand decode$row $inputs decode${row}_b $wn $wp] [inv drive$row decode${row}_b wl\[$row\] $wn $wp]
    }

    # Give each output bit a precharge, mux, sense and latch slice, half the bits to a row
    set bits [dict get $shape bits]
    set per_row [expr {($bits + 1) / 2}]
    set slices {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [list [expr {2 * $bit}] [expr {2 * $bit + 1}]] even odd
        lappend slices [premux mux$bit bl\[$even\] bl\[$odd\] sense$bit pre_b a0_b a0 $wn $wp] \
            [sense_latch latch$bit sense$bit q\[$bit\] strobe strobe_b $wn $wp $keeper_l]
    }
    set rows [list $timing $latches $decoder [lrange $slices 0 [expr {2 * $per_row - 1}]]]
    if {$bits > $per_row} {
        lappend rows [lrange $slices [expr {2 * $per_row}] end]
    }
    return $rows
}

# Port list of the read path: the ROM's own signal ports, then bitlines, wordlines and the strobe
proc alo::rom::read_ports {shape} {
    set ports [lrange [rom_ports $shape] 0 end-2]
    for {set column [expr {[dict get $shape columns] - 1}]} {$column >= 0} {incr column -1} {
        lappend ports [list bl\[$column\] inout]
    }
    for {set row [expr {[dict get $shape rows] - 1}]} {$row >= 0} {incr row -1} {
        lappend ports [list wl\[$row\] out]
    }
    lappend ports {strobe out} {vdd inout} {vss inout}
    return $ports
}

# Where the read path's nets leave it, once its width is known
# The array sits centred above the read path: each bitline leaves the top edge under its
# column, and each wordline beside the array on the side of its pad.
proc alo::rom::read_exits {kit shape width} {
    set array [array_geometry $kit [dict get $shape rows] [dict get $shape columns]]
    set offset [array_offset $width $array]
    set pitch [dict get [row_rules $kit] trunk_pitch]
    set exits {}
    set column 0
    foreach x [dict get $array xs] {
        dict set exits bl\[$column\] [dict create edge top x [expr {$offset + $x}]]
        incr column
    }
    lassign [dict get $array tap_x] left_tap right_tap
    for {set row 0} {$row < [dict get $shape rows]} {incr row} {
        if {$row % 2} {
            set within [list [expr {$offset + $right_tap + $pitch}] $width]
        } else {
            set within [list 0 [expr {$offset + $left_tap - $pitch}]]
        }
        dict set exits wl\[$row\] [dict create edge top within $within]
    }
    foreach port [read_ports $shape] {
        lassign $port net direction
        if {[regexp {^(clk|a\[|q\[|strobe$)} $net]} {
            dict set exits $net [dict create edge bottom]
        }
    }
    return $exits
}

# X of the array's left edge over a read path of a width
proc alo::rom::array_offset {width array} {
    return [alo::dac::snap [expr {($width - [dict get $array width]) / 2.0}] 10]
}

# Check the read path's options and return the organisation
proc alo::rom::read_options {options} {
    set shape [organisation $options]
    if {[dict get $options -sense] ne "inv"} {
        error "-sense: '[dict get $options -sense]' is not a sense stage of alocap (known: inv)"
    }
    if {[dict get $options -precharge] ne "p"} {
        error "-precharge: '[dict get $options -precharge]' is not a precharge of alocap (known: p)"
    }
    return $shape
}

# Generate the read path: precharge, column mux, sense inverters, output latches, strobe timing and row decoder
proc alo::rom_read {args} {
    set options [alo::options alo::rom_read {-words 16 -bits 8 -mux 2 -sense inv -precharge p} $args]
    set kit [dict get $options -kit]
    alo::kit_facts $kit
    set shape [alo::rom::read_options $options]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name rom_read
    }
    alo::dispatch alo::rom_read $args $kit {
        alo::rom::draw_block $kit $name [alo::rom::read_ports $shape] [alo::rom::read_rows $kit $shape] \
            [list alo::rom::read_exits $kit $shape]
    }
    return $name
}

# Generate the whole ROM: the programmed array above its read path
proc alo::rom {args} {
    set options [alo::options alo::rom {-words 16 -bits 8 -code {} -mux 2 -sense inv -precharge p} $args]
    set kit [dict get $options -kit]
    alo::kit_facts $kit
    set shape [alo::rom::read_options $options]
    alo::rom::read_code [dict get $options -code] [dict get $shape words] [dict get $shape bits]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name rom
    }
    set common [list -kit $kit -words [dict get $options -words] -bits [dict get $options -bits] -mux [dict get $options -mux]]
    alo::dispatch alo::rom $args $kit {
        set array [alo::rom_array {*}$common -code [dict get $options -code] -name ${name}_array]
        set read [alo::rom_read {*}$common -sense [dict get $options -sense] -precharge [dict get $options -precharge] -name ${name}_read]
        alo::rom::draw_rom $kit $name $shape $array $read
    }
    return $name
}

# Port list of the whole ROM
proc alo::rom::rom_ports {shape} {
    set ports {{clk in}}
    for {set bit [dict get $shape address]} {$bit >= 0} {incr bit -1} {
        lappend ports [list a\[$bit\] in]
    }
    for {set bit [expr {[dict get $shape bits] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports [list q\[$bit\] out]
    }
    lappend ports {vdd inout} {vss inout}
    return $ports
}

# Place the array above the read path and join bitlines, wordlines and vss
proc alo::rom::draw_rom {kit name shape array read} {
    variable shapes
    set shapes {}
    set rows [dict get $shape rows]
    set columns [dict get $shape columns]
    set geometry [array_geometry $kit $rows $columns]
    set row [row_rules $kit]
    set rules [alo::fact $kit rules]
    set trunk [dict get $row trunk]
    set pins [alo::mag::pins $kit $read]
    set read_box [alo::mag::bbox $read]
    set width [lindex $read_box 2]
    set read_top [lindex $read_box 3]
    set offset [array_offset $width $geometry]

    # Leave room above the read path for its well and for the wordline jogs on metal3
    set gap [alo::dac::snap_up [expr {[dict get $rules nwell_ntap] + [dict get $rules nwell_space] + [dict get $row trunk_pitch]}] 10]
    set array_y [expr {$read_top + $gap}]

    # Describe the netlist
    alo::net::cell $name [rom_ports $shape]
    set array_nets [lmap port [array_ports $shape] {lindex $port 0}]
    set read_nets [lmap port [read_ports $shape] {lindex $port 0}]
    alo::net::instance $name XARRAY $array $array_nets
    alo::net::instance $name XREAD $read $read_nets

    alo::mag::start $kit $name
    alo::mag::place $read XREAD 0 0
    alo::mag::place $array XARRAY $offset $array_y

    # Carry each bitline up from the read path's edge to its landing under the array
    set labels {}
    for {set column 0} {$column < $columns} {incr column} {
        lassign [dict get $pins bl\[$column\]] layer x1 y1 x2 y2
        shape m2 $x1 $y1 $x2 [expr {$array_y + [dict get $geometry landing]}]
        lappend labels [list bl\[$column\] m2 $x1 $read_top $x2 [expr {$read_top + $trunk}]]
    }

    # Carry each wordline up beside the array and across on metal3 to its pad
    set line [alo::dac::via_pad $kit via2 m3]
    for {set index 0} {$index < $rows} {incr index} {
        lassign [dict get $pins wl\[$index\]] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set pad_y [expr {$array_y + [dict get [array_row $geometry $index] pad]}]
        shape m2 $x1 $y1 $x2 [expr {$pad_y + [alo::dac::via_pad $kit via2 m2] / 2}]
        square via2 $x $pad_y [dict get $rules via2_size]
        square m2 $x $pad_y [alo::dac::via_pad $kit via2 m2]
        if {$index % 2} {
            shape m3 [expr {$offset + [dict get $geometry width] - $line}] [expr {$pad_y - $line / 2}] [expr {$x + $line / 2}] [expr {$pad_y + $line / 2}]
        } else {
            shape m3 [expr {$x - $line / 2}] [expr {$pad_y - $line / 2}] [expr {$offset + $line}] [expr {$pad_y + $line / 2}]
        }
        lappend labels [list wl\[$index\] m2 $x1 $read_top $x2 [expr {$read_top + $trunk}]]
    }

    # Tie the array's vss strap down to the read path's top rail, which is vss in a read path of four rows
    set tap [expr {$offset + [lindex [dict get $geometry tap_x] 0]}]
    set rail_y [expr {$read_top - max([dict get $row tap], [dict get $row track]) / 2}]
    set strap_y [expr {$array_y + [dict get $row tap]}]
    stack_up $kit $tap $rail_y m1 m2
    stack_up $kit $tap $strap_y m1 m2
    shape m2 [expr {$tap - $trunk / 2}] $rail_y [expr {$tap + $trunk / 2}] $strap_y
    paint_shapes

    # Label the ports over the read path's pins, and the bitlines, wordlines and sense strobe for probes
    foreach port [rom_ports $shape] {
        lassign $port net direction
        alo::mag::label $net {*}[dict get $pins $net] $direction
    }
    lappend labels [list strobe {*}[dict get $pins strobe]]
    foreach label $labels {
        alo::mag::label {*}$label
    }
    alo::write_views $kit $name
}
