# Layout check cases
# Run from the project's root: tclsh tests/cases/layout/make_cases.tcl
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. .. tcl]
package require alocap

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alocap-layout-cases-[pid]]
file delete -force $scratch
set alo::build [file join $scratch build]
set manifest {}

# Read and write a file as a list of lines
proc lines_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trimright $text \n] \n]
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Note how a case was made
proc made {file how} {
    lappend ::manifest "$file: $how"
}

# Remove a use block by its instance name
proc drop_use {lines instance} {
    set result {}
    set skip 0
    set found 0
    foreach line $lines {
        if {[regexp {^use \S+ +(\S+)} $line -> name]} {
            set skip [expr {$name eq $instance}]
            incr found $skip
        } elseif {[string match "<<*" $line]} {
            set skip 0
        }
        if {!$skip} {
            lappend result $line
        }
    }
    if {!$found} {
        error "make_cases: no use $instance"
    }
    return $result
}

# Point a use at another cell
proc rename_use {lines instance cell} {
    set index [lsearch -regexp $lines "^use \\S+ +$instance\$"]
    if {$index < 0} {
        error "make_cases: no use $instance"
    }
    return [lreplace $lines $index $index "use $cell  $instance"]
}

# Remove every rectangle of one layer section
proc drop_section {lines layer} {
    set result {}
    set skip 0
    foreach line $lines {
        if {[string match "<<*" $line] || [string match "use *" $line]} {
            set skip [expr {$line eq "<< $layer >>"}]
        }
        if {!$skip} {
            lappend result $line
        }
    }
    return $result
}

# Rewrite a file drawn at magscale 1 1 at magscale 1 2, doubling every coordinate
proc double_scale {lines} {
    if {[lsearch -regexp $lines {^magscale }] >= 0} {
        error "make_cases: the file already has a magscale line"
    }
    set result {}
    foreach line $lines {
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            set line "rect [expr {2 * $a}] [expr {2 * $b}] [expr {2 * $c}] [expr {2 * $d}]"
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$} $line -> layer a b c d rest]} {
            set line "rlabel $layer [expr {2 * $a}] [expr {2 * $b}] [expr {2 * $c}] [expr {2 * $d}] $rest"
        }
        lappend result $line
        if {[string match "tech *" $line]} {
            lappend result "magscale 1 2"
        }
    }
    return $result
}

# Apply a command to every rectangle of some layers: it gets x1 y1 x2 y2 and returns rectangles
proc map_rects {lines layers command} {
    set result {}
    set section {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            lappend result $line
            continue
        }
        if {$section in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            foreach rect [{*}$command $a $b $c $d] {
                lappend result "rect [join $rect { }]"
            }
            continue
        }
        lappend result $line
    }
    return $result
}

# Pieces of a rectangle left after cutting a box out of it
proc cut {box a b c d} {
    lassign $box x1 y1 x2 y2
    if {$x2 <= $a || $x1 >= $c || $y2 <= $b || $y1 >= $d} {
        return [list [list $a $b $c $d]]
    }
    set pieces {}
    if {$x1 > $a} {
        lappend pieces [list $a $b $x1 $d]
    }
    if {$x2 < $c} {
        lappend pieces [list $x2 $b $c $d]
    }
    set left [expr {max($a, $x1)}]
    set right [expr {min($c, $x2)}]
    if {$y1 > $b} {
        lappend pieces [list $left $b $right $y1]
    }
    if {$y2 < $d} {
        lappend pieces [list $left $y2 $right $d]
    }
    return $pieces
}

# Move every edge at or above a line down by a distance
proc lower {line distance a b c d} {
    foreach name {b d} {
        if {[set $name] >= $line} {
            set $name [expr {[set $name] - $distance}]
        }
    }
    return [list [list $a $b $c $d]]
}

# Stretch a rectangle along its longer side, inside a box, so that it overlaps its neighbours
proc stretch {box length a b c d} {
    lassign $box x1 y1 x2 y2
    if {$c - $a >= $d - $b} {
        return [list [list [expr {max($x1, $a - $length)}] $b [expr {min($x2, $c + $length)}] $d]]
    }
    return [list [list $a [expr {max($y1, $b - $length)}] $c [expr {min($y2, $d + $length)}]]]
}

# Bounding box of the rectangles of some layers
proc layer_box {lines layers} {
    set box {}
    map_rects $lines $layers [list apply {{a b c d} {
        upvar 2 box box
        if {$box eq ""} {
            set box [list $a $b $c $d]
        } else {
            lassign $box x1 y1 x2 y2
            set box [list [expr {min($x1, $a)}] [expr {min($y1, $b)}] [expr {max($x2, $c)}] [expr {max($y2, $d)}]]
        }
        return [list [list $a $b $c $d]]
    }}]
    return $box
}

# Highest top edge of the MIMs of an array, in its parent's units, for uses without rotation
proc array_top {folder parent instance} {
    set lines [lines_of [file join $folder $parent.mag]]
    set index [lsearch -regexp $lines "^use (\\S+) +$instance\$"]
    regexp {^use (\S+)} [lindex $lines $index] -> array
    regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} [lindex $lines [expr {$index + 2}]] -> dx dy
    set top {}
    set array_lines [lines_of [file join $folder $array.mag]]
    foreach index [lsearch -all -regexp $array_lines {^use }] {
        regexp {^use (\S+)} [lindex $array_lines $index] -> unit
        regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} [lindex $array_lines [expr {$index + 2}]] -> ux uy
        set mim [lindex [layer_box [lines_of [file join $folder $unit.mag]] {mimcap mimcapcontact}] 3]
        set y [expr {$dy + $uy + $mim}]
        if {$top eq "" || $y > $top} {
            set top $y
        }
    }
    return $top
}

# Draw the clean cells with the generators
foreach kit {sky130A ihp-sg13g2} {
    puts "make_cases: drawing the 2-bit array on $kit"
    alo::kit $kit
    alo::cap_array -bits 2 -unit [expr {$kit eq "sky130A" ? "20f" : "60f"}]
    set target [file join $here $kit]
    file delete -force $target
    file mkdir $target
    foreach cell {cap_array_2b cap_unit cap_unit_dummy} {
        file copy [file join $alo::build $kit mag $cell.mag] $target
    }
    made $kit/cap_array_2b.mag "alo::cap_array -kit $kit -bits 2, with its cap_unit.mag and cap_unit_dummy.mag"
}
puts "make_cases: drawing the small DAC on sky130A"
alo::kit sky130A
alo::bridge_dac -msb 1 -lsb 1 -unit 20f -alpha 1.27 -name dac_small
set cases [file join $here sky130A]
set drawn [file join $alo::build sky130A mag]
foreach path [glob -directory $drawn *.mag] {
    if {![file exists [file join $cases [file tail $path]]]} {
        file copy $path $cases
    }
}
made sky130A/dac_small.mag "alo::bridge_dac -msb 1 -lsb 1 -unit 20f -alpha 1.27 -name dac_small, with its arrays, switches, dac_small_ca.mag and dac_small_ring.mag"

# Edit copies of the 2-bit array
set array [lines_of [file join $cases cap_array_2b.mag]]
write_lines [file join $cases array_corner.mag] [drop_use $array XU_0_0]
made sky130A/array_corner.mag "cap_array_2b.mag without the use XU_0_0, the dummy at the lower-left corner"
write_lines [file join $cases array_edge.mag] [drop_use $array XU_0_1]
made sky130A/array_edge.mag "cap_array_2b.mag without the use XU_0_1, a dummy on the bottom edge"
write_lines [file join $cases array_two_missing.mag] [drop_use [drop_use $array XU_3_3] XU_1_0]
made sky130A/array_two_missing.mag "cap_array_2b.mag without the uses XU_3_3 (upper-right corner) and XU_1_0 (left edge)"
write_lines [file join $cases cap_unit_dummy_open.mag] [drop_section [lines_of [file join $cases cap_unit_dummy.mag]] via3]
made sky130A/cap_unit_dummy_open.mag "cap_unit_dummy.mag without its via3, so its top plate is not tied to its bottom plate"
write_lines [file join $cases array_open_dummy.mag] [rename_use $array XU_3_2 cap_unit_dummy_open]
made sky130A/array_open_dummy.mag "cap_array_2b.mag with the dummy XU_3_2 on the top edge drawn as cap_unit_dummy_open"
write_lines [file join $cases array_missing_cell.mag] [rename_use $array XU_1_1 cap_unit_gone]
made sky130A/array_missing_cell.mag "cap_array_2b.mag with the use XU_1_1 naming cap_unit_gone, which has no file"
set index [expr {[lsearch -exact $array "<< metal2 >>"] + 1}]
write_lines [file join $cases array_garbled.mag] [lreplace $array $index $index [string map {0 O} [lindex $array $index]]]
made sky130A/array_garbled.mag "cap_array_2b.mag with every 0 of its first metal2 rect (line [expr {$index + 1}]) typed as the letter O"

# Edit copies of the DAC's tap ring, redrawn at magscale 1 2 so that one step is 5 nm
set ring [double_scale [lines_of [file join $cases dac_small_ring.mag]]]
set taps {psubdiff psubdiffcont}
lassign [layer_box $ring $taps] x1 y1 x2 y2
set middle [expr {($x1 + $x2) / 2}]
set inner_left $x1
map_rects $ring psubdiff [list apply {{height middle a b c d} {
    upvar 2 inner_left inner_left
    if {$d - $b > $height / 2 && $c < $middle} {
        set inner_left [expr {max($inner_left, $c)}]
    }
    return [list [list $a $b $c $d]]
}} [expr {$y2 - $y1}] $middle]
set width [expr {$inner_left - $x1}]
set dac [lines_of [file join $cases dac_small.mag]]

proc ring_case {name ring how} {
    global cases dac
    write_lines [file join $cases ${name}_ring.mag] $ring
    write_lines [file join $cases $name.mag] [rename_use $dac XGR ${name}_ring]
    made sky130A/$name.mag "dac_small.mag with its ring drawn as ${name}_ring.mag: dac_small_ring.mag at magscale 1 2, $how"
}

ring_case dac_gap [map_rects $ring $taps [list cut [list $middle [expr {$y1 - 1}] [expr {$middle + 1}] [expr {$y1 + $width + 1}]]]] \
    "with the tap and its contacts cut across the bottom side for one step (5 nm) at x = $middle"
set low [expr {$y1 + ($y2 - $y1) / 3}]
set high [expr {$y1 + 2 * ($y2 - $y1) / 3}]
set left_1 [list cut [list [expr {$x1 - 1}] $low [expr {$x1 + $width + 1}] [expr {$low + 1}]]]
set right_3 [list cut [list [expr {$x2 - $width - 1}] $high [expr {$x2 + 1}] [expr {$high + 3}]]]
ring_case dac_gaps_right [map_rects [map_rects $ring $taps $left_1] $taps $right_3] \
    "cut across the left side for one step at y = $low and across the right side for three steps at y = $high"
set left_3 [list cut [list [expr {$x1 - 1}] $low [expr {$x1 + $width + 1}] [expr {$low + 3}]]]
set right_1 [list cut [list [expr {$x2 - $width - 1}] $high [expr {$x2 + 1}] [expr {$high + 1}]]]
ring_case dac_gaps_left [map_rects [map_rects $ring $taps $left_3] $taps $right_1] \
    "cut across the left side for three steps at y = $low and across the right side for one step at y = $high"
set grown {}
foreach layer $taps {
    set grown [map_rects [expr {$grown eq "" ? $ring : $grown}] [list $layer] [list stretch [layer_box $ring [list $layer]] [expr {$width / 2}]]]
}
ring_case dac_overlap $grown "with every tap and contact rectangle stretched along its length by half the ring's width, inside the layer's box, so that the pieces overlap"

# Divide the ring's hole with a wall of tap and contacts across it, between the switches and the capacitors
set wall_y 2400
set wall [list rect $x1 $wall_y $x2 [expr {$wall_y + $width}]]
set divided {}
foreach line $ring {
    lappend divided $line
    if {$line eq "<< psubdiff >>"} {
        lappend divided [join $wall { }]
    }
    if {$line eq "<< psubdiffcont >>"} {
        lappend divided "rect $x1 [expr {$wall_y + 24}] $x2 [expr {$wall_y + 58}]"
    }
}
ring_case dac_divided $divided \
    "with a wall of tap from x = $x1 to $x2 and y = $wall_y to [expr {$wall_y + $width}], and its contacts 24 steps inside it, across the hole between the switches and the capacitors"

# Lower the top side so that its inner edge is one step below the top of the LSB array's MIMs
set lsb_top [array_top $cases dac_small XLSB]
set msb_top [array_top $cases dac_small XMSB]
if {$msb_top >= $lsb_top - 1} {
    error "make_cases: the MSB array is as high as the LSB array, so a lowered ring would cut both"
}
set inner [expr {$y2 - $width}]
set drop [expr {$inner - ($lsb_top - 1)}]
ring_case dac_outside [map_rects $ring {psubdiff psubdiffcont locali viali metal1 checkpaint} [list lower [expr {$lsb_top + 1}] $drop]] \
    "with everything above y = [expr {$lsb_top + 1}] lowered by $drop steps, so the ring's inner top edge is at [expr {$lsb_top - 1}], one step below the top of the LSB array's MIMs at $lsb_top (the MSB array's top is at $msb_top)"

# Write a parent that turns and mirrors a child, to compare the flattening with Magic's flatten
write_lines [file join $cases hand_child.mag] {
    magic {tech sky130A} {magscale 1 2} {timestamp 1} {<< metal1 >>} {rect 0 0 10 20} {rect 30 0 40 4} {<< end >>}
}
write_lines [file join $cases hand_parent.mag] {
    magic {tech sky130A} {magscale 1 2} {timestamp 1}
    {use hand_child  R} {timestamp 1} {transform 0 -1 100 1 0 50} {box 0 0 40 20}
    {use hand_child  M} {timestamp 1} {transform -1 0 300 0 1 -20} {box 0 0 40 20}
    {<< end >>}
}
made sky130A/hand_parent.mag "written out by make_cases.tcl: hand_child.mag (two metal1 rectangles) placed turned by 90 degrees as R and mirrored about the y axis as M"

# Write the list of cases
file delete -force $scratch
write_lines [file join $here cases.txt] [concat {"# Layout check cases, written by make_cases.tcl (coordinates in Magic units of 5 nm)"} [lsort $manifest]]
puts "make_cases: [llength $manifest] cases written"
