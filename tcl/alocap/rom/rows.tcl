# ROM logic rows

namespace eval alo::rom {
    variable rails {vss vdd}
    variable shapes {}
    variable order {nwell ptap ntap ndiff pdiff nmos pmos ptapc ntapc ndiffc pdiffc poly polyc li mcon m1 via1 m2 via2 m3}
}

# Shared sizes of the logic rows, in nm
proc alo::rom::row_rules {kit} {
    set rules [alo::fact $kit rules]
    dict with rules {}
    set stripe [expr {max($diffc_size, $mcon_size + 2 * $mcon_li_enclosure, $li_width)}]
    set pad [expr {$polyc_size + 2 * max($polyc_end, $li_end)}]
    set via1_m2 [alo::dac::via_enclosure $kit via1 m2]
    set track [expr {max($mcon_size + 2 * $mcon_m1_enclosure, $via1_size + 2 * $via1_enclosure, $m1_width)}]
    set trunk [expr {max($via1_size + 2 * $via1_m2, [alo::dac::via_pad $kit via2 m2], $m2_width)}]
    set tap [expr {$tap_size + 2 * $tapc_enclosure}]
    set reach [expr {$mcon_size / 2 + max($mcon_li_enclosure, $mcon_li_end)}]

    # Cover a tap strip's contacts and vias with li, its ends past both
    set tap_li [expr {max($tap_size, $mcon_size + 2 * $mcon_li_enclosure)}]
    set tap_end [expr {max($li_end, $mcon_li_end)}]

    # Space the tracks so that stripes from both sides of one column, or a stripe and a gate pad, stay a space apart
    set track_pitch [alo::dac::snap_up [expr {max($track + $m1_space, $li_space + 2 * $reach, $li_space + $reach + $pad / 2)}] 10]

    # Keep a gate pad and its contact clear of the diffusion below it
    set pad_clear [alo::dac::snap_up [expr {max($polyc_diff + $polyc_size / 2.0, $poly_diff + $pad / 2.0, $li_end - $diffc_end + $li_space + $pad / 2.0)}] 10]
    set diff_clear [alo::dac::snap_up [expr {max($diff_space, $poly_tap + $poly_endcap, $gate_tap)}] 10]
    set lmin [expr {round(max([alo::fact $kit devices nmos lmin], [alo::fact $kit devices pmos lmin]) * 1000)}]
    return [dict create lmin $lmin \
        contact $diffc_size gate_gap $diffc_gate diff_end $diffc_end diff_space $diff_space \
        stripe $stripe pad $pad polyc $polyc_size poly_space $poly_space endcap $poly_endcap \
        li_space $li_space li_end $li_end li_area $li_area mcon $mcon_size mcon_li $mcon_li_enclosure \
        mcon_li_end $mcon_li_end reach $reach track $track track_pitch $track_pitch \
        track_end [expr {max($mcon_size / 2 + $mcon_m1_end, $via1_size / 2 + $via1_end)}] \
        track_length [alo::dac::snap_up [expr {double($m1_area) / $track}] 10] m1_space $m1_space \
        trunk $trunk trunk_pitch [alo::dac::snap_up [expr {$trunk + $m2_space}] 10] \
        trunk_end [expr {$via1_size / 2 + $via1_end}] via1 $via1_size \
        tap $tap tap_size $tap_size tapc $tapc_enclosure tap_li $tap_li tap_end $tap_end rail $track \
        pad_clear $pad_clear diff_clear $diff_clear \
        nwell_pdiff $nwell_pdiff nwell_ntap $nwell_ntap]
}

# Gate column of a unit: both rows, or one of them with "-" in the other
proc alo::rom::gate {n p {l {}}} {
    return [dict create n [expr {$n eq "-" ? {- {}} : [list g $n]}] p [expr {$p eq "-" ? {- {}} : [list g $p]}] l $l]
}

# Contact column of a unit: a net per row, "." for bare diffusion, "-" for none
proc alo::rom::node {n p} {
    set column [dict create l {}]
    foreach row {n p} net [list $n $p] {
        dict set column $row [expr {$net eq "-" ? {- {}} : $net eq "." ? {d {}} : [list c $net]}]
    }
    return $column
}

# A unit: its name, columns and widths (um)
proc alo::rom::unit {name columns wn wp} {
    return [dict create name $name columns $columns wn $wn wp $wp]
}

# Inverter with a number of fingers, optionally of another length
proc alo::rom::inv {name in out wn wp {fingers 1} {l {}}} {
    set columns [list [node vss vdd]]
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend columns [gate $in $in $l] [expr {$finger % 2 ? [node $out $out] : [node vss vdd]}]
    }
    return [unit $name $columns $wn $wp]
}

# NAND gate: NMOS in series, PMOS in parallel
proc alo::rom::nand {name inputs out wn wp} {
    set columns [list [node vss vdd]]
    set index 0
    foreach input $inputs {
        incr index
        set last [expr {$index == [llength $inputs]}]
        lappend columns [gate $input $input] [node [expr {$last ? $out : "."}] [expr {$index % 2 ? $out : "vdd"}]]
    }
    return [unit $name $columns $wn $wp]
}

# Bitline precharge and 2:1 column mux of one output bit
# The NMOS pass gates sit under the precharge pair and the PMOS pass gates follow them,
# so that no column holds two different gate nets in a way that crosses in the channel.
proc alo::rom::premux {name bl0 bl1 sense pre_b sel0 sel1 wn wp} {
    set columns [list \
        [node $bl0 $bl0] [gate $sel0 $pre_b] [node $sense vdd] [gate $sel1 $pre_b] [node $bl1 $bl1] \
        [gate - $sel0] [node - $sense] [gate - $sel1] [node - $bl0]]
    return [unit $name $columns $wn $wp]
}

# Inverter with a long device on the edge it delays and a short one on the edge that resets it
# A delay stage whose output falls when its input rises draws its NMOS long, and the next
# stage its PMOS, so a chain of them passes a rising input slowly and its return quickly.
proc alo::rom::skewed {name in out wn wp ln lp} {
    set columns [list [node vss -] [gate $in - $ln] [node $out $out] [gate - $in $lp] [node - vdd]]
    return [unit $name $columns $wn $wp]
}

# Columns of a transparent latch from node in to out, open while enable is high
# A transmission gate passes in to node l, out = not l, and a clocked inverter closes
# the loop from out back to l while enable is low.
proc alo::rom::latch_columns {name in out enable enable_b} {
    set l ${name}_l
    set fb ${name}_fb
    return [list \
        [node $in $in] [gate $enable $enable_b] [node $l $l] \
        [gate $enable_b -] [node $fb $fb] [gate $out $enable] [node vss $l] \
        [gate $l -] [node $out $out] [gate - $l] [node - vdd] [gate - $out] [node - $fb]]
}

# Address latch of one bit, from the buffered input to the latched output
proc alo::rom::address_latch {name in out enable enable_b wn wp} {
    return [unit $name [latch_columns $name $in $out $enable $enable_b] $wn $wp]
}

# Sense inverter with its keeper, and output latch of one output bit
# The keeper holds the sense node, and through the mux the selected bitline, at vdd while
# it reads 1, against coupling from the bitlines beside it and against leakage. It is long,
# so a cell overpowers it. The latch passes the inverted bitline while strobe is high.
proc alo::rom::sense_latch {name sense q strobe strobe_b wn wp keeper_l} {
    set s ${name}_s
    set columns [list [node - $sense] [gate - $s $keeper_l] [node vss vdd] [gate $sense $sense] \
        {*}[latch_columns $name $s $q $strobe $strobe_b]]
    return [unit $name $columns $wn $wp]
}

# Centre distance between two neighbouring columns, in nm
proc alo::rom::column_distance {geometry a b} {
    dict with geometry {}
    set distance 0
    set la [expr {[dict get $a l] eq "" ? 0 : [dict get $a l]}]
    set lb [expr {[dict get $b l] eq "" ? 0 : [dict get $b l]}]
    foreach row {n p} {
        set ka [lindex [dict get $a $row] 0]
        set kb [lindex [dict get $b $row] 0]
        set pair $ka$kb
        if {$pair in {cg dg}} {
            set distance [expr {max($distance, $contact / 2 + $gate_gap + $lb / 2)}]
        } elseif {$pair in {gc gd}} {
            set distance [expr {max($distance, $la / 2 + $gate_gap + $contact / 2)}]
        } elseif {$pair in {cc cd dc dd}} {
            set distance [expr {max($distance, $contact + 2 * $diff_end + $diff_space)}]
        } elseif {$pair eq "gg"} {
            error "internal: two gates side by side in one diffusion row"
        }
    }

    # Keep channel stripes and pads a space apart, and a pad off a neighbouring gate's poly
    set wa [channel_width $geometry $a]
    set wb [channel_width $geometry $b]
    if {$wa > 0 && $wb > 0} {
        set distance [expr {max($distance, ($wa + $wb) / 2 + $li_space)}]
    }
    if {([is_gate $a] && [is_gate $b])} {
        set distance [expr {max($distance, max($la, $pad) / 2 + $poly_space + max($lb, $pad) / 2)}]
    }

    # Keep gate pads two columns apart a pad and a space from each other
    if {[is_gate $a] || [is_gate $b]} {
        set distance [expr {max($distance, ($pad + max($poly_space, $li_space)) / 2.0)}]
    }
    return [alo::dac::snap_up $distance 10]
}

# Whether a column holds a gate in either row
proc alo::rom::is_gate {column} {
    return [expr {[lindex [dict get $column n] 0] eq "g" || [lindex [dict get $column p] 0] eq "g"}]
}

# Widest li a column puts into the channel: a pad, a stripe or nothing
proc alo::rom::channel_width {geometry column} {
    if {[is_gate $column]} {
        return [dict get $geometry pad]
    }
    foreach row {n p} {
        lassign [dict get $column $row] kind net
        if {$kind eq "c" && ![is_rail $net]} {
            return [dict get $geometry stripe]
        }
    }
    return 0
}

# Whether a net is a supply rail
proc alo::rom::is_rail {net} {
    variable rails
    return [expr {$net in $rails}]
}

# Lay out a row's units left to right: columns with x, owning unit and widths
proc alo::rom::place_units {geometry units x0} {
    set columns {}
    foreach unit $units {
        set first 1
        foreach column [dict get $unit columns] {
            dict set column unit [dict get $unit name]
            dict set column wn [expr {round([dict get $unit wn] * 1000)}]
            dict set column wp [expr {round([dict get $unit wp] * 1000)}]
            if {[dict get $column l] ne ""} {
                dict set column l [expr {round([dict get $column l] * 1000)}]
            } elseif {[is_gate $column]} {
                dict set column l [dict get $geometry lmin]
            }

            # Share a rail column with the unit before when both are the same
            if {$first && [llength $columns] && [mergeable [lindex $columns end] $column]} {
                set first 0
                continue
            }
            set first 0
            lappend columns $column
        }
    }

    # Set each column's centre from its neighbour
    set x $x0
    set placed {}
    set previous {}
    foreach column $columns {
        if {$previous ne ""} {
            set x [expr {$x + [column_distance $geometry $previous $column]}]
        }
        dict set column x $x
        lappend placed $column
        set previous $column
    }
    return $placed
}

# Whether the last column of one unit can be the first of the next
proc alo::rom::mergeable {a b} {
    foreach row {n p} {
        lassign [dict get $a $row] kind net
        lassign [dict get $b $row] other_kind other_net
        if {$kind ne "c" || $other_kind ne "c" || $net ne $other_net || ![is_rail $net]} {
            return 0
        }
    }
    return [expr {[dict get $a wn] == [dict get $b wn] && [dict get $a wp] == [dict get $b wp]}]
}

# Channel pins of a placed row, the constraints between them, and its devices
proc alo::rom::row_netlist {kit geometry columns prefix} {
    set pins {}
    set above_of {}
    set devices {}
    set count [llength $columns]

    # Find what each column brings into the channel from below and from above
    set index 0
    foreach column $columns {
        set x [dict get $column x]
        lassign [dict get $column n] nkind nnet
        lassign [dict get $column p] pkind pnet
        set below {}
        set above {}
        if {$nkind eq "g"} {
            set below [list $nnet pad]
        } elseif {$nkind eq "c" && ![is_rail $nnet]} {
            set below [list $nnet stripe]
        } elseif {$nkind eq "c" && $nnet ne "vss"} {
            error "internal: an NMOS contact of $prefix is on $nnet"
        }
        if {$pkind eq "g" && !($nkind eq "g" && $nnet eq $pnet)} {
            set above [list $pnet pad]
        } elseif {$pkind eq "c" && ![is_rail $pnet]} {
            set above [list $pnet stripe]
        } elseif {$pkind eq "c" && $pnet ne "vdd"} {
            error "internal: a PMOS contact of $prefix is on $pnet"
        }
        if {$below ne "" && $above ne "" && [lindex $below 0] eq [lindex $above 0]} {
            lappend pins [list [lindex $below 0] $x through $index]
        } else {
            if {$below ne ""} {
                lappend pins [list [lindex $below 0] $x below $index]
            }
            if {$above ne ""} {
                lappend pins [list [lindex $above 0] $x above $index]
            }
            if {$below ne "" && $above ne ""} {
                dict lappend above_of [lindex $below 0] [lindex $above 0]
            }
        }
        incr index
    }

    # Write one device per gate, between the nodes on either side of it
    foreach row {n p} kind {nmos pmos} bulk {vss vdd} {
        for {set index 0} {$index < $count} {incr index} {
            set column [lindex $columns $index]
            lassign [dict get $column $row] what gate_net
            if {$what ne "g"} {
                continue
            }
            set nodes {}
            foreach side [list [expr {$index - 1}] [expr {$index + 1}]] {
                set side_kind -
                if {$side >= 0 && $side < $count} {
                    lassign [dict get [lindex $columns $side] $row] side_kind side_net
                }
                if {$side_kind ni {c d}} {
                    error "internal: gate $gate_net of [dict get $column unit] has no diffusion on both sides"
                }
                lappend nodes [expr {$side_kind eq "c" ? $side_net : "${prefix}_$row$side"}]
            }
            set width [expr {[dict get $column w$row] / 1000.0}]
            set length [expr {[dict get $column l] eq "" ? [alo::fact $kit devices $kind lmin] : [dict get $column l] / 1000.0}]
            lappend devices [list X[dict get $column unit]_$row$index $kind \
                [list [lindex $nodes 1] $gate_net [lindex $nodes 0] $bulk] [list W $width L $length]]
        }
    }
    return [dict create pins $pins above_of $above_of devices $devices]
}

# Assign nets to channel tracks, lowest first, keeping each column's lower net below its upper net
proc alo::rom::route_channel {geometry spans above_of} {
    dict with geometry {}
    set levels {}
    set placed {}
    set waiting [dict keys $spans]
    set level 0
    while {[llength $waiting]} {
        # Take the nets whose lower neighbours all sit on lower tracks, leftmost first
        set ready {}
        foreach net $waiting {
            set free 1
            dict for {lower uppers} $above_of {
                if {$net in $uppers && $lower ne $net && ![dict exists $placed $lower]} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend ready [list $net {*}[dict get $spans $net]]
            }
        }
        if {![llength $ready]} {
            error "internal: the channel constraints of nets [join $waiting {, }] form a loop"
        }
        set end -1000000000
        set taken {}
        foreach item [lsort -integer -index 1 $ready] {
            lassign $item net x1 x2
            if {$x1 >= $end + $m1_space} {
                dict set levels $net $level
                lappend taken $net
                set end $x2
            }
        }
        foreach net $taken {
            dict set placed $net $level
        }
        set waiting [lmap net $waiting {expr {$net in $taken ? [continue] : $net}}]
        incr level
    }
    return $levels
}

# Metal1 extent of a track holding landings from x1 to x2
proc alo::rom::track_span {geometry x1 x2} {
    dict with geometry {}
    set x1 [expr {$x1 - $track_end}]
    set x2 [expr {$x2 + $track_end}]
    if {$x2 - $x1 < $track_length} {
        set grow [alo::dac::snap_up [expr {($track_length - ($x2 - $x1)) / 2.0}] 5]
        set x1 [expr {$x1 - $grow}]
        set x2 [expr {$x2 + $grow}]
    }
    return [list $x1 $x2]
}

# Heights of a row with a number of channel levels and its widest devices, in nm from its vss rail
proc alo::rom::row_heights {geometry levels wn wp} {
    dict with geometry {}
    set n_bottom [expr {$tap / 2 + $diff_clear}]
    set n_top [expr {$n_bottom + $wn}]
    set low [expr {$n_top + $pad_clear}]
    set high [expr {$low + max($levels - 1, 2) * $track_pitch}]
    set p_bottom [expr {$high + $pad_clear}]
    set p_top [expr {$p_bottom + $wp}]
    set height [expr {$p_top + $diff_clear + $tap / 2}]
    return [dict create n_bottom $n_bottom n_top $n_top low $low high $high \
        p_bottom $p_bottom p_top $p_top height $height]
}

# Rows of a block in the frame of the block: base y and whether the row is mirrored
# The top row is always mirrored, so that the block's top rail is vss.
proc alo::rom::stack_rows {heights} {
    set y 0
    set frames {}
    set index 0
    foreach height $heights {
        lappend frames [dict create base $y height $height flip [expr {([llength $heights] - $index) % 2}]]
        set y [expr {$y + $height}]
        incr index
    }
    return $frames
}

# Keep a rectangle given in a row's own frame, for painting in layer order
proc alo::rom::row_rect {frame layer x1 y1 x2 y2} {
    set low [row_y $frame $y1]
    set high [row_y $frame $y2]
    shape $layer $x1 [expr {min($low, $high)}] $x2 [expr {max($low, $high)}]
}

# Keep a rectangle given in the cell's frame
proc alo::rom::shape {layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

# Keep a square centred on a point
proc alo::rom::square {layer x y side} {
    set half [expr {$side / 2}]
    shape $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint every kept rectangle, lower layers first, so that contacts land on what they join
proc alo::rom::paint_shapes {} {
    variable shapes
    variable order
    foreach layer $order {
        foreach item $shapes {
            if {[lindex $item 0] eq $layer} {
                alo::mag::rect {*}$item
            }
        }
    }
    foreach item $shapes {
        if {[lindex $item 0] ni $order} {
            error "internal: no paint order for layer [lindex $item 0]"
        }
    }
    set shapes {}
}

# Block y of a height in a row's own frame
proc alo::rom::row_y {frame y} {
    if {[dict get $frame flip]} {
        return [expr {[dict get $frame base] + [dict get $frame height] - $y}]
    }
    return [expr {[dict get $frame base] + $y}]
}

# Choose the x of every trunk, keeping trunks that share a row a pitch apart
# A trunk is a metal2 line that joins a net's tracks in several rows, or runs to an edge.
proc alo::rom::place_trunks {geometry nets exits low high} {
    set pitch [dict get $geometry trunk_pitch]
    set taken {}
    set result {}

    # Place fixed trunks first, then those with a side, then the longest
    set order {}
    dict for {net facts} $nets {
        set rank 2
        if {[dict exists $exits $net x]} {
            set rank 0
        } elseif {[dict exists $exits $net within]} {
            set rank 1
        }
        lappend order [list $net $rank [expr {-([dict get $facts top] - [dict get $facts bottom])}]]
    }
    foreach item [lsort -index 1 -integer [lsort -index 2 -integer [lsort -index 0 $order]]] {
        set net [lindex $item 0]
        set facts [dict get $nets $net]
        set bottom [dict get $facts bottom]
        set top [dict get $facts top]
        set xs [lsort -integer [dict get $facts xs]]
        set least $low
        set most $high
        if {[dict exists $exits $net within]} {
            lassign [dict get $exits $net within] least most
            set least [expr {max($least, $low)}]
            set most [expr {min($most, $high)}]
        }
        if {[dict exists $exits $net x]} {
            set candidates [list [dict get $exits $net x]]
        } else {
            # Try the pins nearest the middle first, then sweep out from the middle
            set middle [lindex $xs [expr {[llength $xs] / 2}]]
            set middle [expr {min(max($middle, $least), $most)}]
            set candidates [lsort -command [list alo::rom::nearer $middle] $xs]
            for {set step 10} {$step <= $high - $low} {incr step 10} {
                lappend candidates [expr {$middle - $step}] [expr {$middle + $step}]
            }
        }
        set chosen {}
        foreach x $candidates {
            if {$x < $least || $x > $most} {
                continue
            }
            set clear 1
            foreach other $taken {
                lassign $other other_x other_bottom other_top
                if {abs($x - $other_x) < $pitch && $bottom <= $other_top && $other_bottom <= $top} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set chosen $x
                break
            }
        }
        if {$chosen eq ""} {
            error "internal: no room for the trunk of net $net"
        }
        lappend taken [list $chosen $bottom $top]
        dict set result $net $chosen
    }
    return $result
}

# Order two x values by their distance to a point
proc alo::rom::nearer {point a b} {
    set da [expr {abs($a - $point)}]
    set db [expr {abs($b - $point)}]
    return [expr {$da < $db ? -1 : $da > $db ? 1 : $a - $b}]
}

# Draw a block of logic rows, bottom row first, with its nets routed
# The exit command is given the block's width and returns a dict that maps a net to
# {edge top|bottom}, optionally with x (fixed) or within {x1 x2}.
proc alo::rom::draw_block {kit name ports rows exit_command} {
    set geometry [row_rules $kit]
    dict with geometry {}
    set x0 [expr {2 * $trunk_pitch + $contact / 2 + $diff_end + $diff_space}]

    # Place every row and collect its pins and devices
    set placed {}
    set netlists {}
    set width 0
    set index 0
    foreach units $rows {
        set columns [place_units $geometry $units $x0]
        lappend placed $columns
        lappend netlists [row_netlist $kit $geometry $columns r$index]
        set right [expr {[dict get [lindex $columns end] x] + $contact / 2 + $diff_end + $diff_space}]
        set width [expr {max($width, $right)}]
        incr index
    }
    set width [alo::dac::snap_up [expr {$width + 2 * $trunk_pitch}] 10]
    set count [llength $rows]
    set exits [{*}$exit_command $width]

    # Gather each net's pins per row
    set nets {}
    set index 0
    foreach netlist $netlists {
        foreach pin [dict get $netlist pins] {
            lassign $pin net x side
            dict lappend nets $net [list $index $x $side]
        }
        incr index
    }
    dict for {net facts} $exits {
        if {![dict exists $nets $net]} {
            error "internal: exit $net of $name has no pin in any row"
        }
    }

    # Find the nets that need a trunk: several rows, or an exit
    set trunk_nets {}
    dict for {net pins} $nets {
        set touched [lsort -unique -integer [lmap pin $pins {lindex $pin 0}]]
        set bottom [lindex $touched 0]
        set top [lindex $touched end]
        if {[dict exists $exits $net]} {
            if {[dict get $exits $net edge] eq "top"} {
                set top $count
            } else {
                set bottom -1
            }
        }
        if {$top > $bottom} {
            dict set trunk_nets $net [dict create bottom $bottom top $top xs [lmap pin $pins {lindex $pin 1}]]
        } elseif {[llength $pins] == 1 && [lindex $pins 0 2] ne "through"} {
            error "internal: net $net of $name has one pin and goes nowhere"
        }
    }
    set trunks [place_trunks $geometry $trunk_nets $exits [expr {$trunk_pitch + $trunk / 2}] [expr {$width - $trunk_pitch - $trunk / 2}]]

    # Route each row's channel over its pins and trunk landings
    set heights {}
    set levels {}
    set index 0
    foreach netlist $netlists columns $placed {
        set spans {}
        dict for {net pins} $nets {
            set xs [lmap pin $pins {expr {[lindex $pin 0] == $index ? [lindex $pin 1] : [continue]}}]
            if {![llength $xs]} {
                continue
            }
            set mine [lmap pin $pins {expr {[lindex $pin 0] == $index ? $pin : [continue]}}]
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
            } elseif {[llength $mine] == 1 && [lindex $mine 0 2] eq "through"} {
                continue
            }
            dict set spans $net [track_span $geometry [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set row_levels [route_channel $geometry $spans [dict get $netlist above_of]]
        lappend levels $row_levels
        set used [expr {[dict size $row_levels] ? [tcl::mathfunc::max {*}[dict values $row_levels]] + 1 : 1}]
        set wn [tcl::mathfunc::max {*}[lmap column $columns {dict get $column wn}]]
        set wp [tcl::mathfunc::max {*}[lmap column $columns {dict get $column wp}]]
        lappend heights [row_heights $geometry $used $wn $wp]
        incr index
    }
    set frames [stack_rows [lmap height $heights {dict get $height height}]]

    # Describe the netlist
    alo::net::cell $name $ports
    foreach netlist $netlists {
        foreach device [dict get $netlist devices] {
            lassign $device instance kind nets_of params
            alo::net::device $name $instance $kind [alo::fact $kit devices $kind model] $nets_of $params
        }
    }

    # Paint the rows, then the trunks, then the supply straps
    variable shapes
    set shapes {}
    alo::mag::start $kit $name
    set landings {}
    set index 0
    foreach columns $placed netlist $netlists height $heights frame $frames row_levels $levels {
        foreach landing [draw_row $kit $geometry $columns $netlist $height $frame $row_levels $trunks $width] {
            lappend landings $landing
        }
        incr index
    }
    set bottom_edge [expr {-max($tap, $track) / 2}]
    set last [lindex $frames end]
    set top_edge [expr {[dict get $last base] + [dict get $last height] + max($tap, $track) / 2}]
    set pins {}
    dict for {net x} $trunks {
        set ys [lmap landing $landings {expr {[lindex $landing 0] eq $net ? [lindex $landing 2] : [continue]}}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $trunk_end}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $trunk_end}]
        if {[dict exists $exits $net]} {
            if {[dict get $exits $net edge] eq "top"} {
                set y2 $top_edge
                dict set pins $net [list [expr {$x - $trunk / 2}] [expr {$y2 - $trunk}] [expr {$x + $trunk / 2}] $y2]
            } else {
                set y1 $bottom_edge
                dict set pins $net [list [expr {$x - $trunk / 2}] $y1 [expr {$x + $trunk / 2}] [expr {$y1 + $trunk}]]
            }
        }
        shape m2 [expr {$x - $trunk / 2}] $y1 [expr {$x + $trunk / 2}] $y2
    }
    foreach landing $landings {
        lassign $landing net x y
        square via1 $x $y $via1
    }
    set straps [list vss [expr {$trunk / 2}] vdd [expr {$width - $trunk / 2}]]
    set rail_ys {}
    foreach frame $frames {
        dict lappend rail_ys vss [row_y $frame 0]
        dict lappend rail_ys vdd [row_y $frame [dict get $frame height]]
    }
    dict for {net x} $straps {
        set ys [lsort -unique -integer [dict get $rail_ys $net]]
        shape m2 [expr {$x - $trunk / 2}] [expr {[lindex $ys 0] - $trunk / 2}] [expr {$x + $trunk / 2}] [expr {[lindex $ys end] + $trunk / 2}]
        foreach y $ys {
            square via1 $x $y $via1
        }
        # The whole strap is the pin, so that a router can reach the supply anywhere along the edge
        dict set pins $net [list [expr {$x - $trunk / 2}] [expr {[lindex $ys 0] - $trunk / 2}] [expr {$x + $trunk / 2}] [expr {[lindex $ys end] + $trunk / 2}]]
    }

    paint_shapes

    # Label every port on metal2
    foreach port $ports {
        lassign $port net direction
        if {![dict exists $pins $net]} {
            error "internal: port $net of $name has no trunk to the edge"
        }
        alo::mag::label $net m2 {*}[dict get $pins $net] $direction
    }
    magic::property FIXED_BBOX [list 0 [alo::mag::units $bottom_edge] [alo::mag::units $width] [alo::mag::units $top_edge]]
    alo::write_views $kit $name
    return [dict create width $width bottom $bottom_edge top $top_edge trunks $trunks]
}

# Paint one row: rails, taps, well, devices, channel li, tracks; return its trunk landings
proc alo::rom::draw_row {kit geometry columns netlist heights frame levels trunks width} {
    dict with geometry {}
    dict with heights {}
    set row_height $height
    set landings {}

    # Run the tap strips and metal1 rails along both edges, the taps inside the well's ends
    set inset $nwell_ntap
    foreach {tap_layer y} [list ptap 0 ntap $row_height] {
        set half_tap [expr {$tap / 2}]
        set half_contact [expr {$tap_size / 2}]
        set half_mcon [expr {$mcon / 2}]
        set half_li [expr {$tap_li / 2}]
        row_rect $frame $tap_layer $inset [expr {$y - $half_tap}] [expr {$width - $inset}] [expr {$y + $half_tap}]
        row_rect $frame ${tap_layer}c [expr {$inset + $tapc}] [expr {$y - $half_contact}] [expr {$width - $inset - $tapc}] [expr {$y + $half_contact}]
        row_rect $frame li [expr {$inset + $tapc - $tap_end}] [expr {$y - $half_li}] [expr {$width - $inset - $tapc + $tap_end}] [expr {$y + $half_li}]
        row_rect $frame mcon [expr {$inset + $tapc}] [expr {$y - $half_mcon}] [expr {$width - $inset - $tapc}] [expr {$y + $half_mcon}]
        row_rect $frame m1 0 [expr {$y - $rail / 2}] $width [expr {$y + $rail / 2}]
    }
    row_rect $frame nwell 0 [expr {$p_bottom - $nwell_pdiff}] $width [expr {$row_height + $tap / 2 + $nwell_ntap}]

    # Draw the diffusion runs of both rows
    set count [llength $columns]
    foreach row {n p} diff {ndiff pdiff} {
        set start {}
        for {set index 0} {$index <= $count} {incr index} {
            set kind [expr {$index < $count ? [lindex [dict get [lindex $columns $index] $row] 0] : "-"}]
            if {$start eq "" && $kind eq "c"} {
                set start $index
            } elseif {$start ne "" && ($kind eq "-" || ($kind eq "c" && [lindex [dict get [lindex $columns [expr {$index - 1}]] $row] 0] ne "g"))} {
                set first [lindex $columns $start]
                set last [lindex $columns [expr {$index - 1}]]
                set w [dict get $first w$row]
                set x1 [expr {[dict get $first x] - $contact / 2 - $diff_end}]
                set x2 [expr {[dict get $last x] + $contact / 2 + $diff_end}]
                if {$row eq "n"} {
                    row_rect $frame $diff $x1 $n_bottom $x2 [expr {$n_bottom + $w}]
                } else {
                    row_rect $frame $diff $x1 [expr {$p_top - $w}] $x2 $p_top
                }
                set start [expr {$kind eq "c" ? $index : ""}]
            }
        }
    }

    # Draw contacts, gates and the li that brings each pin into the channel
    set pin_of {}
    foreach pin [dict get $netlist pins] {
        lassign $pin net x side index
        dict lappend pin_of $index [list $net $side]
    }
    set index 0
    foreach column $columns {
        set x [dict get $column x]
        set half_stripe [expr {$stripe / 2}]
        lassign [dict get $column n] nkind nnet
        lassign [dict get $column p] pkind pnet
        set wn [dict get $column wn]
        set wp [dict get $column wp]
        set length [expr {[dict get $column l] eq "" ? [dict get $geometry lmin] : [dict get $column l]}]
        set half_l [expr {$length / 2}]

        # Contacts on the diffusion, with li to the rail where the net is a supply
        foreach row {n p} kind [list $nkind $pkind] net [list $nnet $pnet] {
            if {$kind ne "c"} {
                continue
            }
            if {$row eq "n"} {
                set y1 [expr {$n_bottom + $diff_end}]
                set y2 [expr {$n_bottom + $wn - $diff_end}]
                set layer ndiffc
            } else {
                set y1 [expr {$p_top - $wp + $diff_end}]
                set y2 [expr {$p_top - $diff_end}]
                set layer pdiffc
            }
            row_rect $frame $layer [expr {$x - $contact / 2}] $y1 [expr {$x + $contact / 2}] $y2
            set li1 [expr {$y1 - $li_end}]
            set li2 [expr {$y2 + $li_end}]
            if {$net eq "vss"} {
                set li1 0
            } elseif {$net eq "vdd"} {
                set li2 $row_height
            }
            row_rect $frame li [expr {$x - $half_stripe}] $li1 [expr {$x + $half_stripe}] $li2
        }

        # Gates: poly over each channel, and a pad at the channel's lower or upper edge
        set n_gate [expr {$nkind eq "g"}]
        set p_gate [expr {$pkind eq "g"}]
        set shared [expr {$n_gate && $p_gate && $nnet eq $pnet}]
        if {$n_gate} {
            row_rect $frame poly [expr {$x - $half_l}] [expr {$n_bottom - $endcap}] [expr {$x + $half_l}] $n_bottom
            row_rect $frame nmos [expr {$x - $half_l}] $n_bottom [expr {$x + $half_l}] [expr {$n_bottom + $wn}]
            set top [expr {$shared ? $p_top - $wp : $low}]
            row_rect $frame poly [expr {$x - $half_l}] [expr {$n_bottom + $wn}] [expr {$x + $half_l}] $top
            draw_pad $frame $geometry $x $low
        }
        if {$p_gate} {
            set bottom [expr {$shared ? $p_top - $wp : $high}]
            if {!$shared} {
                row_rect $frame poly [expr {$x - $half_l}] $bottom [expr {$x + $half_l}] [expr {$p_top - $wp}]
                draw_pad $frame $geometry $x $high
            }
            row_rect $frame pmos [expr {$x - $half_l}] [expr {$p_top - $wp}] [expr {$x + $half_l}] $p_top
            row_rect $frame poly [expr {$x - $half_l}] $p_top [expr {$x + $half_l}] [expr {$p_top + $endcap}]
        }

        # Bring every pin of this column to its track
        if {[dict exists $pin_of $index]} {
            foreach item [dict get $pin_of $index] {
                lassign $item net side
                if {$side eq "through"} {
                    set y1 [expr {$n_bottom + $diff_end - $li_end}]
                    set y2 [expr {$p_top - $diff_end + $li_end}]
                    row_rect $frame li [expr {$x - $half_stripe}] $y1 [expr {$x + $half_stripe}] $y2
                }
                if {![dict exists $levels $net]} {
                    continue
                }
                set y [expr {$low + [dict get $levels $net] * $track_pitch}]
                if {$side eq "below"} {
                    set from [expr {$nkind eq "g" ? $low : $n_bottom + $wn - $diff_end}]
                    row_rect $frame li [expr {$x - $half_stripe}] $from [expr {$x + $half_stripe}] [expr {max($from, $y) + $reach}]
                } elseif {$side eq "above"} {
                    set from [expr {$pkind eq "g" ? $high : $p_top - $wp + $diff_end}]
                    row_rect $frame li [expr {$x - $half_stripe}] [expr {min($from, $y) - $reach}] [expr {$x + $half_stripe}] $from
                }
                row_rect $frame mcon [expr {$x - $mcon / 2}] [expr {$y - $mcon / 2}] [expr {$x + $mcon / 2}] [expr {$y + $mcon / 2}]
            }
        }
        incr index
    }

    # Lay each net's track over its pins and its trunk landing
    set xs_of {}
    foreach pin [dict get $netlist pins] {
        lassign $pin net x
        dict lappend xs_of $net $x
    }
    dict for {net level} $levels {
        set xs [dict get $xs_of $net]
        set y [expr {$low + $level * $track_pitch}]
        if {[dict exists $trunks $net]} {
            lappend xs [dict get $trunks $net]
            lappend landings [list $net [dict get $trunks $net] [row_y $frame $y]]
        }
        lassign [track_span $geometry [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] x1 x2
        row_rect $frame m1 $x1 [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]
    }
    return $landings
}

# Gate pad: poly square, contact and li square, centred on a point of the row
proc alo::rom::draw_pad {frame geometry x y} {
    set pad [dict get $geometry pad]
    set polyc [dict get $geometry polyc]
    foreach {layer side} [list poly $pad polyc $polyc li $pad] {
        set half [expr {$side / 2}]
        row_rect $frame $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
