# Bridge DAC switch cells

namespace eval alo::dac {
    variable sketch {}
    variable rail_heights {vss 600 sample 600 vdd 600 vrefn 1000 vin 1000 vcm 1000 vrefp 1000}
}

# Round up to a multiple of step
proc alo::dac::snap_up {value step} {
    return [expr {int(ceil(double($value) / $step - 1e-9)) * $step}]
}

# Rule values of a kit as a dict of the names asked for
proc alo::dac::switch_rules {kit names} {
    set rules [alo::fact $kit rules]
    set result {}
    foreach name $names {
        dict set result $name [dict get $rules $name]
    }
    return $result
}

# Widths of the drawn pieces that every switch cell shares, in nm
proc alo::dac::switch_geometry {kit} {
    set rules [switch_rules $kit {
        diffc_size diffc_gate diffc_end li_end li_space mcon_size mcon_li_enclosure mcon_m1_enclosure mcon_m1_end
        via1_size via1_enclosure via1_end via2_size via2_m2_enclosure m1_space m2_space
        polyc_size polyc_end poly_space poly_endcap lvt_space
    }]
    dict with rules {}
    set line [expr {$via1_size + 2 * $via1_enclosure}]
    set pad [expr {$polyc_size + 2 * max($polyc_end, $li_end)}]
    set m1pad [expr {max($line, [via_pad $kit via1 m1], [via_pad $kit mcon m1])}]
    set m2pad [expr {max($line, $via2_size + 2 * $via2_m2_enclosure, [via_pad $kit via2 m2])}]
    set li_column [expr {max($diffc_size, $mcon_size + 2 * $mcon_li_enclosure)}]
    return [dict create \
        contact $diffc_size gate_gap $diffc_gate end $diffc_end li_end $li_end \
        mcon $mcon_size li_column $li_column m1_side $mcon_m1_enclosure m1_end $mcon_m1_end \
        m1_reach [expr {$mcon_m1_enclosure + (max($diffc_size, $mcon_size) - $diffc_size) / 2}] \
        via1_reach [expr {$via1_size / 2 + $via1_end}] \
        via1 $via1_size via2 $via2_size line $line m1pad $m1pad m2pad $m2pad pad $pad polyc $polyc_size \
        m1_space $m1_space m2_space $m2_space li_space $li_space poly_space $poly_space \
        poly_endcap $poly_endcap lvt_space $lvt_space \
        pad_pitch [expr {max($pad + $poly_space, $pad + $li_space, $m2pad + $m2_space, $m1pad + $m1_space)}]]
}

# Vertical plan of the switch cells, in nm from the bottom edge
proc alo::dac::switch_bands {kit} {
    variable rail_heights
    set finger_max_um [alo::fact $kit switch finger_max_um]
    set rules [switch_rules $kit {
        diff_space lvt_space implant_enclosure implant_space tap_size tapc_enclosure
        via1_size via1_enclosure m1_space m3_space li_space li_end diffc_end
        polyc_size polyc_end polyc_diff polyc_pdiff poly_endcap poly_tap
        nwell_ndiff nwell_pdiff nwell_ntap nwell_space mcon_size mcon_li_enclosure
    }]
    dict with rules {}
    set finger [expr {round($finger_max_um * 1000)}]
    set strip [expr {$via1_size + 2 * $via1_enclosure}]
    set pad [expr {$polyc_size + 2 * max($polyc_end, $li_end)}]
    set tap [expr {$tap_size + 2 * $tapc_enclosure}]

    # Keep diffusion far enough from every edge that implants of abutted cells never meet
    set margin [snap_up [expr {max(max($diff_space, $lvt_space) / 2.0, $implant_enclosure + $implant_space / 2.0, $nwell_ntap, $nwell_pdiff)}] 10]

    # Stack the NMOS side: substrate tap, source bus, gate pads, diffusion
    set ptap_mid [expr {$margin + $tap / 2}]
    set nsource [expr {$ptap_mid + $strip / 2 + $m1_space}]
    set npad_mid [expr {$nsource + $strip + $m1_space + $strip / 2}]
    set ndiff [expr {max($npad_mid + $pad / 2 + $li_space + $li_end - $diffc_end,
                         $npad_mid + $polyc_size / 2 + $polyc_diff,
                         $npad_mid + $pad / 2 + $poly_endcap)}]
    set ntop [expr {$ndiff + $finger}]

    # Put the drain bus between the rows and the well edge between them
    set drain [expr {$ntop + $m1_space}]
    set pbottom [expr {max($drain + $strip + $m1_space, $ntop + $nwell_ndiff + $nwell_pdiff)}]
    set pdiff [expr {$pbottom + $finger}]
    set nwell_bottom [alo::dac::snap [expr {($ntop + $nwell_ndiff + $pbottom - $nwell_pdiff) / 2.0}] 5]

    # Stack the PMOS side: gate pads, source bus, well tap
    set ppad_mid [expr {$pdiff + max($poly_endcap, $li_end - $diffc_end + $li_space, $polyc_pdiff - $polyc_end) + $pad / 2}]
    set ntap [expr {max($ppad_mid + $polyc_size / 2 + $polyc_diff, $ppad_mid + $pad / 2 + $poly_tap)}]
    set li_strip [expr {max($tap_size, $mcon_size + 2 * $mcon_li_enclosure)}]
    set ntap_mid [expr {max($ntap + $tap / 2, $pdiff + 2 * $m1_space + $strip + $strip / 2, $ppad_mid + $pad / 2 + $li_space + $li_strip / 2)}]
    set psource [expr {$ntap_mid - $strip / 2 - $m1_space - $strip}]
    set nwell_top [expr {$ntap_mid + $tap / 2 + $nwell_ntap}]
    set height [snap_up [expr {max($nwell_top + $nwell_space / 2.0, $ntap_mid + $tap / 2 + $margin)}] 10]

    # Centre the supply and sample rails on their vias and share the rest out between
    set rails {}
    foreach {net mid} [list vss $ptap_mid sample $npad_mid vdd $ntap_mid] {
        set half [expr {[dict get $rail_heights $net] / 2}]
        dict set rails $net [list [expr {$mid - $half}] [expr {$mid + $half}]]
    }
    set y [expr {[lindex [dict get $rails sample] 1] + $m3_space}]
    foreach net {vrefn vin vcm} {
        dict set rails $net [list $y [expr {$y + [dict get $rail_heights $net]}]]
        set y [expr {$y + [dict get $rail_heights $net] + $m3_space}]
    }
    set top [expr {[lindex [dict get $rails vdd] 0] - $m3_space}]
    dict set rails vrefp [list [expr {$top - [dict get $rail_heights vrefp]}] $top]
    if {[lindex [dict get $rails vrefp] 0] < $y} {
        error "internal: the switch rails do not fit in the cell height"
    }

    return [dict create height $height margin $margin finger $finger strip $strip tap $tap \
        ptap_mid $ptap_mid nsource [list $nsource [expr {$nsource + $strip}]] npad_mid $npad_mid \
        ndiff $ndiff drain [list $drain [expr {$drain + $strip}]] pdiff $pdiff ppad_mid $ppad_mid \
        psource [list $psource [expr {$psource + $strip}]] ntap_mid $ntap_mid \
        nwell [list $nwell_bottom $nwell_top] rails $rails]
}

# Abutment frame of the switch cells: height, rail bands on metal3, pin layer
proc alo::dac::switch_frame {kit} {
    set bands [switch_bands $kit]
    return [dict create height [dict get $bands height] rails [dict get $bands rails] \
        rail_layer m3 pin_layer m2 nwell [dict get $bands nwell]]
}

# Inverter that drives a gate of a total width (um), at a quarter of that width
proc alo::dac::inverter_sizes {kit load} {
    set wmin [alo::fact $kit devices nmos wmin]
    set high [fingers $kit pmos [expr {max(2.0 * $wmin, $load / 4.0)}]]
    set width [expr {max($wmin, ceil([dict get $high w] * 50.0 - 1e-6) / 100.0)}]
    set low [dict create kind nmos w $width l [alo::fact $kit devices nmos lmin] fingers [dict get $high fingers]]
    if {[dict get $low l] != [dict get $high l]} {
        error "internal: the inverter's NMOS and PMOS share gates, so their lengths must match"
    }
    return [dict create n $low p $high]
}

# Convert a size dict from um to nm
proc alo::dac::size_nm {size} {
    dict set size w [expr {round([dict get $size w] * 1000)}]
    dict set size l [expr {round([dict get $size l] * 1000)}]
    return $size
}

# Total drawn width of a size dict, in um
proc alo::dac::total_width {size} {
    return [expr {[dict get $size w] * [dict get $size fingers]}]
}

# Add a rectangle to the sketch of the current group
proc alo::dac::sketch_rect {layer x1 y1 x2 y2} {
    variable sketch
    lappend sketch [list $layer $x1 $y1 $x2 $y2]
}

# Add a square centred on a point
proc alo::dac::sketch_square {layer x y side} {
    set half [expr {$side / 2}]
    sketch_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Sketch a row of gate fingers sharing diffusion, sources on the even columns
proc alo::dac::sketch_fet {geometry kind x0 y1 y2 length fingers source_to drain_to} {
    dict with geometry {}
    set diff [expr {[string match n* $kind] ? "ndiff" : "pdiff"}]
    set pitch [expr {$contact + 2 * $gate_gap + $length}]
    set right [expr {$x0 + 2 * $end + ($fingers + 1) * $contact + $fingers * (2 * $gate_gap + $length)}]
    sketch_rect $diff $x0 $y1 $right $y2
    set sources {}
    set drains {}
    set gates {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$x0 + $end + $column * $pitch}]
        set middle [expr {$x + $contact / 2}]
        sketch_rect ${diff}c $x [expr {$y1 + $end}] [expr {$x + $contact}] [expr {$y2 - $end}]
        sketch_rect li [expr {$middle - $li_column / 2}] [expr {$y1 + $end - $li_end}] [expr {$middle + $li_column / 2}] [expr {$y2 - $end + $li_end}]
        set target [expr {$column % 2 ? $drain_to : $source_to}]
        if {$target ne ""} {
            set via_x1 [expr {$middle - max($contact, $mcon) / 2}]
            set via_x2 [expr {$middle + max($contact, $mcon) / 2}]
            sketch_rect mcon $via_x1 [expr {$y1 + $end}] $via_x2 [expr {$y2 - $end}]
            sketch_rect m1 [expr {$via_x1 - $m1_side}] [expr {min($target, $y1 + $end - $m1_end)}] \
                [expr {$via_x2 + $m1_side}] [expr {max($target, $y2 - $end + $m1_end)}]
        }
        if {$column % 2} {
            lappend drains $x
        } else {
            lappend sources $x
        }
        if {$column < $fingers} {
            set gate [expr {$x + $contact + $gate_gap}]
            sketch_rect $kind $gate $y1 [expr {$gate + $length}] $y2
            lappend gates $gate
        }
    }
    return [dict create right $right sources $sources drains $drains gates $gates]
}

# Sketch a gate pad on the NMOS side: to the rail of its net, or down to a pin at the bottom edge
proc alo::dac::sketch_gate_pad {geometry bands x net} {
    dict with geometry {}
    set y [dict get $bands npad_mid]
    sketch_square poly $x $y $pad
    sketch_square polyc $x $y $polyc
    sketch_square li $x $y $pad
    sketch_square mcon $x $y [expr {max($polyc, $mcon)}]
    sketch_square m1 $x $y $m1pad
    sketch_square via1 $x $y $via1
    sketch_square m2 $x $y $m2pad
    if {[dict exists $bands rails $net]} {
        sketch_square via2 $x $y $via2
        return {}
    }
    set pin [list m2 [expr {$x - $line / 2}] 0 [expr {$x + $line / 2}] [expr {$y + $m2pad / 2}]]
    sketch_rect {*}$pin
    return [list $net {*}$pin]
}

# Sketch one switch group: an optional inverter, gate pads, the NMOS and PMOS switch and their buses
proc alo::dac::sketch_group {bands geometry group} {
    variable sketch
    set sketch {}
    set pins {}
    set devices {}
    dict with geometry {}
    set ndiff [dict get $bands ndiff]
    set pdiff [dict get $bands pdiff]
    set npad [dict get $bands npad_mid]
    set ppad [dict get $bands ppad_mid]
    set half_pad [expr {$pad / 2}]
    set ptap_strip [expr {[dict get $bands ptap_mid] - [dict get $bands strip] / 2}]
    set ntap_strip [expr {[dict get $bands ntap_mid] + [dict get $bands strip] / 2}]
    lassign [dict get $bands nsource] nsource_y1 nsource_y2
    lassign [dict get $bands psource] psource_y1 psource_y2
    lassign [dict get $bands drain] drain_y1 drain_y2
    set name [dict get $group name]
    set nmos [size_nm [dict get $group nmos]]
    set pmos [size_nm [dict get $group pmos]]
    set gate_n [dict get $group gate_n]
    set gate_p [dict get $group gate_p]
    set drain [dict get $group drain]

    # Draw the inverter with its sources on the tap strips and its output on li
    set inverter [dict get $group inverter]
    set pads {}
    set switch_x 0
    if {$inverter ne ""} {
        set low [size_nm [dict get $inverter n]]
        set high [size_nm [dict get $inverter p]]
        set fingers [dict get $low fingers]
        set length [dict get $low l]
        set input [dict get $inverter input]
        set inverter_n [sketch_fet $geometry [dict get $low kind] 0 $ndiff [expr {$ndiff + [dict get $low w]}] \
            $length $fingers $ptap_strip {}]
        set inverter_p [sketch_fet $geometry [dict get $high kind] 0 [expr {$pdiff - [dict get $high w]}] $pdiff \
            $length $fingers $ntap_strip {}]
        foreach gate [dict get $inverter_n gates] {
            sketch_rect poly $gate [expr {$npad + $half_pad}] [expr {$gate + $length}] $ndiff
            sketch_rect poly $gate [expr {$ndiff + [dict get $low w]}] [expr {$gate + $length}] [expr {$pdiff - [dict get $high w]}]
            sketch_rect poly $gate $pdiff [expr {$gate + $length}] [expr {$pdiff + $poly_endcap}]
        }
        foreach x [dict get $inverter_n drains] {
            sketch_rect li $x [expr {$ndiff + $end - $li_end}] [expr {$x + $contact}] [expr {$ppad + $polyc / 2}]
        }
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            lappend devices [list X${name}_inv_n$finger [dict get $low kind] [list $gate_p $input vss vss] $low]
            lappend devices [list X${name}_inv_p$finger [dict get $high kind] [list $gate_p $input vdd vdd] $high]
        }

        # Tie the tap strips up to the supply rails over the first source
        set stack_x [expr {[lindex [dict get $inverter_n sources] 0] + $contact / 2}]
        foreach y [list [dict get $bands ptap_mid] [dict get $bands ntap_mid]] {
            sketch_square via1 $stack_x $y $via1
            sketch_square m2 $stack_x $y $m2pad
            sketch_square via2 $stack_x $y $via2
        }

        # Clear the last source tooth and the supply stack with the first pad
        set tooth [expr {[lindex [dict get $inverter_n sources] end] + $contact + $m1_reach}]
        set x [expr {max($tooth + $m1_space + $m1pad / 2, $stack_x + $m2pad + $m2_space)}]
        lappend pads [list $x $input]
        if {$input ne $gate_n} {
            lappend pads [list [expr {$x + $pad_pitch}] $gate_n]
        }
        set switch_x [expr {[dict get $inverter_n right] + $lvt_space}]
        set first_gate [lindex [dict get $inverter_n gates] 0]
    } else {
        lappend pads [list [expr {$m2pad / 2}] $gate_n]
    }
    foreach item $pads {
        lassign $item x net
        set pin [sketch_gate_pad $geometry $bands $x $net]
        if {$pin ne ""} {
            lappend pins $pin
        }
    }
    set last_pad [lindex $pads end 0]
    set switch_x [expr {max($switch_x, $last_pad + $m1pad / 2 + $m1_space - $end + $m1_reach)}]

    # Draw the switch pair, NMOS below and PMOS above, left-aligned
    set switch_n [sketch_fet $geometry [dict get $nmos kind] $switch_x $ndiff [expr {$ndiff + [dict get $nmos w]}] \
        [dict get $nmos l] [dict get $nmos fingers] $nsource_y1 $drain_y2]
    set switch_p [sketch_fet $geometry [dict get $pmos kind] $switch_x [expr {$pdiff - [dict get $pmos w]}] $pdiff \
        [dict get $pmos l] [dict get $pmos fingers] $psource_y2 $drain_y1]
    foreach gate [dict get $switch_n gates] {
        set x2 [expr {$gate + [dict get $nmos l]}]
        sketch_rect poly $gate [expr {$npad + $half_pad}] $x2 $ndiff
        sketch_rect poly $gate [expr {$ndiff + [dict get $nmos w]}] $x2 [expr {$ndiff + [dict get $nmos w] + $poly_endcap}]
    }
    foreach gate [dict get $switch_p gates] {
        set x2 [expr {$gate + [dict get $pmos l]}]
        sketch_rect poly $gate [expr {$pdiff - [dict get $pmos w] - $poly_endcap}] $x2 [expr {$pdiff - [dict get $pmos w]}]
        sketch_rect poly $gate $pdiff $x2 [expr {$ppad - $half_pad}]
    }
    for {set finger 1} {$finger <= [dict get $nmos fingers]} {incr finger} {
        lappend devices [list X${name}_n$finger [dict get $nmos kind] [list $drain $gate_n [dict get $group source_n] vss] $nmos]
    }
    for {set finger 1} {$finger <= [dict get $pmos fingers]} {incr finger} {
        lappend devices [list X${name}_p$finger [dict get $pmos kind] [list $drain $gate_p [dict get $group source_p] vdd] $pmos]
    }

    # Join the NMOS gates to their pad, sharing the inverter's bus when the input is the same net
    set n_right [expr {[lindex [dict get $switch_n gates] end] + [dict get $nmos l]}]
    set p_right [expr {[lindex [dict get $switch_p gates] end] + [dict get $pmos l]}]
    if {$inverter ne "" && $input eq $gate_n} {
        sketch_rect poly $first_gate [expr {$npad - $half_pad}] $n_right [expr {$npad + $half_pad}]
    } else {
        if {$inverter ne ""} {
            sketch_rect poly $first_gate [expr {$npad - $half_pad}] [expr {[lindex $pads 0 0] + $half_pad}] [expr {$npad + $half_pad}]
        }
        sketch_rect poly [expr {$last_pad - $half_pad}] [expr {$npad - $half_pad}] $n_right [expr {$npad + $half_pad}]
    }

    # Join the PMOS gates and bring the inverter output to their pad on li
    sketch_rect poly $switch_x [expr {$ppad - $half_pad}] $p_right [expr {$ppad + $half_pad}]
    if {$inverter ne ""} {
        set pad_x [expr {$switch_x + $half_pad}]
        sketch_square polyc $pad_x $ppad $polyc
        sketch_square li $pad_x $ppad $pad
        sketch_rect li [lindex [dict get $inverter_n drains] 0] [expr {$ppad - $polyc / 2}] [expr {$switch_x + $pad}] [expr {$ppad + $polyc / 2}]
    }

    # Collect the sources on buses and drop them to their rails at the middle of the pair
    set width [expr {max([dict get $switch_n right], [dict get $switch_p right]) - $switch_x}]
    set stub [alo::dac::snap [expr {$switch_x + $width / 2.0}] 5]
    set half_line [expr {$line / 2}]
    set nsource_middle [expr {($nsource_y1 + $nsource_y2) / 2}]
    set psource_middle [expr {($psource_y1 + $psource_y2) / 2}]
    foreach fet [list $switch_n $switch_p] y1 [list $nsource_y1 $psource_y1] y2 [list $nsource_y2 $psource_y2] {
        set x1 [expr {min([lindex [dict get $fet sources] 0] - $m1_reach, $stub - max($half_line, $via1_reach))}]
        set x2 [expr {max([lindex [dict get $fet sources] end] + $contact + $m1_reach, $stub + max($half_line, $via1_reach))}]
        sketch_rect m1 $x1 $y1 $x2 $y2
        sketch_square via1 $stub [expr {($y1 + $y2) / 2}] $via1
    }
    set source_n [dict get $group source_n]
    set source_p [dict get $group source_p]
    set rail_n [expr {[tcl::mathop::+ {*}[dict get $bands rails $source_n]] / 2}]
    set rail_p [expr {[tcl::mathop::+ {*}[dict get $bands rails $source_p]] / 2}]
    set reach [expr {$m2pad / 2}]
    if {$source_n eq $source_p} {
        sketch_rect m2 [expr {$stub - $half_line}] [expr {min($nsource_y1, $nsource_middle - $via1_reach)}] [expr {$stub + $half_line}] [expr {max($psource_y2, $psource_middle + $via1_reach)}]
    } else {
        if {$rail_n + $reach + $m2_space > $rail_p - $reach} {
            error "internal: the $source_n and $source_p drops of group $name overlap"
        }
        sketch_rect m2 [expr {$stub - $half_line}] [expr {min($nsource_y1, $nsource_middle - $via1_reach)}] [expr {$stub + $half_line}] [expr {$rail_n + $reach}]
        sketch_rect m2 [expr {$stub - $half_line}] [expr {$rail_p - $reach}] [expr {$stub + $half_line}] [expr {max($psource_y2, $psource_middle + $via1_reach)}]
    }
    sketch_square via2 $stub $rail_n $via2
    sketch_square via2 $stub $rail_p $via2

    # Collect the drains on the bus between the rows, with a riser to the top edge
    set drains [concat [dict get $switch_n drains] [dict get $switch_p drains]]
    set x1 [expr {[tcl::mathfunc::min {*}$drains] - $m1_reach}]
    set x2 [expr {[tcl::mathfunc::max {*}$drains] + $contact + $m1_reach}]
    if {[dict get $group riser]} {
        set riser [expr {$stub + $line + $m2_space}]
        set x2 [expr {max($x2, $riser + max($half_line, $via1_reach))}]
        set pin [list m2 [expr {$riser - $half_line}] [expr {min($drain_y1, ($drain_y1 + $drain_y2) / 2 - $via1_reach)}] [expr {$riser + $half_line}] [dict get $bands height]]
        sketch_rect {*}$pin
        sketch_square via1 $riser [expr {($drain_y1 + $drain_y2) / 2}] $via1
        lappend pins [list $drain {*}$pin]
    }
    sketch_rect m1 $x1 $drain_y1 $x2 $drain_y2

    return [dict create sketch $sketch pins $pins devices $devices drain $drain gate_p $gate_p \
        inverter [expr {$inverter ne ""}] drain_bus [list $x1 $x2] gate_bus [list $switch_x $p_right]]
}

# Spacing classes that keep sketched groups apart: layers and the space between them
proc alo::dac::switch_classes {kit} {
    set rules [switch_rules $kit {lvt_space poly_space li_space m1_space m2_space}]
    dict with rules {}
    return [list \
        active [list {ndiff pdiff ndiffc pdiffc nmos pmos nmos_lvt pmos_lvt} $lvt_space] \
        poly [list {poly polyc nmos pmos nmos_lvt pmos_lvt} $poly_space] \
        li [list {li ndiffc pdiffc polyc mcon} $li_space] \
        m1 [list {m1 mcon via1} $m1_space] \
        m2 [list {m2 via1 via2} $m2_space]]
}

# Draw one switch cell from its groups, left to right
proc alo::dac::draw_switch_cell {kit name ports groups} {
    set bands [switch_bands $kit]
    set geometry [switch_geometry $kit]
    set classes [switch_classes $kit]
    set margin [dict get $bands margin]
    set height [dict get $bands height]
    alo::net::cell $name $ports

    # Keep each class half its spacing from the side edges, and diffusion the full margin
    set edges {}
    set reached {}
    dict for {class spec} $classes {
        set space [lindex $spec 1]
        dict set edges $class [expr {$class eq "active" ? $margin : [snap_up [expr {$space / 2.0}] 5]}]
        dict set reached $class [expr {[dict get $edges $class] - $space}]
    }

    # Sketch every group and shift it clear of the ones before
    set placed {}
    foreach group $groups {
        set result [sketch_group $bands $geometry $group]
        set shift -1000000000
        set extent {}
        dict for {class spec} $classes {
            lassign $spec layers space
            set low {}
            set high {}
            foreach shape [dict get $result sketch] {
                if {[lindex $shape 0] in $layers} {
                    lassign $shape layer x1 y1 x2 y2
                    set low [expr {$low eq "" ? $x1 : min($low, $x1)}]
                    set high [expr {$high eq "" ? $x2 : max($high, $x2)}]
                }
            }
            if {$low ne ""} {
                set shift [expr {max($shift, [dict get $reached $class] + $space - $low)}]
                dict set extent $class $high
            }
        }
        set shift [snap_up $shift 5]
        dict for {class high} $extent {
            dict set reached $class [expr {$high + $shift}]
        }
        dict set result shift $shift
        lappend placed $result
    }
    set width 0
    dict for {class edge} $edges {
        set width [expr {max($width, [dict get $reached $class] + $edge)}]
    }
    set width [snap_up $width 10]

    # Bridge drain buses and PMOS gate buses between neighbours that share the net
    set shapes {}
    set previous {}
    foreach result $placed {
        set shift [dict get $result shift]
        foreach shape [dict get $result sketch] {
            lassign $shape layer x1 y1 x2 y2
            lappend shapes [list $layer [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
        }
        if {$previous ne ""} {
            set before [dict get $previous shift]
            if {[dict get $previous drain] eq [dict get $result drain]} {
                lassign [dict get $bands drain] y1 y2
                lappend shapes [list m1 [expr {[lindex [dict get $previous drain_bus] 1] + $before}] $y1 \
                    [expr {[lindex [dict get $result drain_bus] 0] + $shift}] $y2]
            }
            if {[dict get $previous gate_p] eq [dict get $result gate_p] && ![dict get $result inverter]} {
                set y [dict get $bands ppad_mid]
                set half [expr {[dict get $geometry pad] / 2}]
                lappend shapes [list poly [expr {[lindex [dict get $previous gate_bus] 1] + $before}] [expr {$y - $half}] \
                    [expr {[lindex [dict get $result gate_bus] 0] + $shift}] [expr {$y + $half}]]
            }
        }
        set previous $result
    }

    # Run the tap strips along the cell, substrate tap at the bottom and well tap at the top
    set tapc [alo::fact $kit rules tapc_enclosure]
    set li_end [dict get $geometry li_end]
    set contact_half [expr {[alo::fact $kit rules tap_size] / 2}]
    set strip_half [expr {[dict get $bands strip] / 2}]
    set tap_half [expr {[dict get $bands tap] / 2}]
    set via_half [expr {max($contact_half, [dict get $geometry mcon] / 2)}]
    set li_half [expr {max($contact_half, [dict get $geometry li_column] / 2)}]
    foreach {tap y} [list ptap [dict get $bands ptap_mid] ntap [dict get $bands ntap_mid]] {
        set x1 $margin
        set x2 [expr {$width - $margin}]
        lappend shapes [list $tap $x1 [expr {$y - $tap_half}] $x2 [expr {$y + $tap_half}]]
        lappend shapes [list ${tap}c [expr {$x1 + $tapc}] [expr {$y - $contact_half}] [expr {$x2 - $tapc}] [expr {$y + $contact_half}]]
        lappend shapes [list li [expr {$x1 + $tapc - $li_end}] [expr {$y - $li_half}] [expr {$x2 - $tapc + $li_end}] [expr {$y + $li_half}]]
        lappend shapes [list mcon [expr {$x1 + $tapc}] [expr {$y - $via_half}] [expr {$x2 - $tapc}] [expr {$y + $via_half}]]
        lappend shapes [list m1 $x1 [expr {$y - $strip_half}] $x2 [expr {$y + $strip_half}]]
    }
    lassign [dict get $bands nwell] y1 y2
    lappend shapes [list nwell 0 $y1 $width $y2]

    # Paint lower layers first, so that contacts land on what they join
    set order {nwell ptap ntap ndiff pdiff nmos pmos nmos_lvt pmos_lvt ptapc ntapc ndiffc pdiffc poly polyc li mcon m1 via1 m2 via2}
    alo::mag::start $kit $name
    foreach layer $order {
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                alo::mag::rect {*}$shape
            }
        }
    }

    # Label every port on its pin or its rail
    set pins {}
    foreach result $placed {
        foreach pin [dict get $result pins] {
            lassign $pin net layer x1 y1 x2 y2
            dict set pins $net [list $layer [expr {$x1 + [dict get $result shift]}] $y1 [expr {$x2 + [dict get $result shift]}] $y2]
        }
    }
    foreach port $ports {
        lassign $port net direction
        if {[dict exists $pins $net]} {
            alo::mag::label $net {*}[dict get $pins $net] $direction
        } elseif {[dict exists $bands rails $net]} {
            lassign [dict get $bands rails $net] y1 y2
            alo::mag::label $net m3 0 $y1 $width $y2 $direction
        } else {
            error "internal: port $net of $name has neither a pin nor a rail"
        }
    }
    magic::property FIXED_BBOX [list 0 0 [alo::mag::units $width] [alo::mag::units $height]]

    # Write one device line per finger
    foreach result $placed {
        foreach device [dict get $result devices] {
            lassign $device instance kind nets size
            alo::net::device $name $instance $kind [alo::fact $kit devices $kind model] $nets \
                [list W [expr {[dict get $size w] / 1000.0}] L [expr {[dict get $size l] / 1000.0}]]
        }
    }
    alo::write_views $kit $name
    return [list $width $height]
}

# Groups of a bit cell: vin gate, reference pair with the bot riser, vcm gate
proc alo::dac::switch_bit_groups {kit unit weight} {
    set sizes [switch_sizes $kit $unit $weight]
    set groups {}
    foreach {name input output gate_n source_n source_p nmos pmos riser} {
        vin sample sample_b sample vin vin vin_n vin_p 0
        vref p p_b n vrefn vrefp vrefn vrefp 1
        vcm m m_b m vcm vcm vcm_n vcm_p 0
    } {
        set inverter [inverter_sizes $kit [total_width [dict get $sizes $pmos]]]
        dict set inverter input $input
        lappend groups [dict create name $name inverter $inverter \
            nmos [dict get $sizes $nmos] pmos [dict get $sizes $pmos] \
            gate_n $gate_n gate_p $output source_n $source_n source_p $source_p drain bot riser $riser]
    }
    return $groups
}

# Groups of the top-plate cell: the gate at X with the sample inverter, then the gate at B
proc alo::dac::switch_top_groups {kit unit msb lsb alpha} {
    set ca [expr {$alpha * [ca_ideal $unit $lsb]}]
    set units [expr {2 ** $lsb + $ca / $unit}]
    set coupling [expr {$ca / ($ca + 2 ** $msb * $unit)}]
    set top [top_switch_sizes $kit $unit [expr {2 ** $msb}]]
    set bridge [top_switch_sizes $kit $unit $units $coupling]

    # Check the drawn gates against the sampling rule with every sampling bit's vin gates
    for {set bit $lsb} {$bit < $lsb + $msb} {incr bit} {
        set weight [bit_weight $bit $lsb]
        set vin [dict get [switch_sizes $kit $unit $weight] vin_n]
        check_sampling $kit $unit $weight $vin [dict get $top top_n] [expr {2 ** $msb}]
        check_sampling $kit $unit $weight $vin [dict get $bridge top_n] $units $coupling
    }
    set load [expr {[total_width [dict get $top top_p]] + [total_width [dict get $bridge top_p]]}]
    set inverter [inverter_sizes $kit $load]
    dict set inverter input sample
    set groups {}
    foreach {name sizes inverter} [list x $top $inverter b $bridge {}] {
        lappend groups [dict create name $name inverter $inverter \
            nmos [dict get $sizes top_n] pmos [dict get $sizes top_p] \
            gate_n sample gate_p sample_b source_n vcm source_p vcm drain $name riser 1]
    }
    return $groups
}

# Generate a bridge DAC switch cell: one bit's bottom-plate switches, or the top-plate gates
proc alo::bridge_switch {args} {
    set options [alo::options alo::bridge_switch {-bit 10 -msb 6 -lsb 5 -unit 20f -alpha 1.3} $args]
    set kit [dict get $options -kit]
    alo::kit_facts $kit
    set msb [alo::integer -msb [dict get $options -msb] 1 8]
    set lsb [alo::integer -lsb [dict get $options -lsb] 1 8]
    set unit [alo::value -unit [dict get $options -unit]]
    if {$unit <= 0} {
        error "-unit: '[dict get $options -unit]' must be a positive capacitance"
    }
    set alpha [alo::value -alpha [dict get $options -alpha]]
    if {$alpha < 1.0} {
        error "-alpha: '[dict get $options -alpha]' must be 1 or more"
    }
    set bit [dict get $options -bit]
    set last [expr {$msb + $lsb - 1}]
    if {$bit ne "top" && (![string is integer -strict $bit] || $bit < 0 || $bit > $last)} {
        error "-bit: '$bit' must be top or a whole number from 0 to $last"
    }

    # Size the devices before anything is drawn, so that a bad size ends here
    if {$bit eq "top"} {
        set groups [alo::dac::switch_top_groups $kit $unit $msb $lsb $alpha]
        set ports {{x inout} {b inout} {vcm inout} {sample in} {vdd inout} {vss inout}}
        set cell bridge_switch_top
    } else {
        set bit [expr {int($bit)}]
        set groups [alo::dac::switch_bit_groups $kit $unit [alo::dac::bit_weight $bit $lsb]]
        set ports {{bot inout} {vin inout} {vrefp inout} {vrefn inout} {vcm inout}
                   {p in} {n in} {m in} {sample in} {vdd inout} {vss inout}}
        set cell bridge_switch_b$bit
    }
    set name [dict get $options -name]
    if {$name eq ""} {
        set name $cell
    }
    alo::dispatch alo::bridge_switch $args $kit {
        alo::dac::draw_switch_cell $kit $name $ports $groups
    }
    return $name
}
