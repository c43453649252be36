# Layout check of dummy and tap rings

namespace eval alo::check {
    variable bucket 4000
}

# Layer name that Magic writes in a .mag file for a generic layer of a kit
proc alo::check::saved {kit layer} {
    set saved [alo::fact $kit magic saved]
    if {[dict exists $saved $layer]} {
        return [dict get $saved $layer]
    }
    return [dict get [alo::fact $kit magic types] $layer]
}

# Read one .mag file: its tech, nm per unit, rectangles by layer and uses
proc alo::check::read_mag {path kit} {
    if {![file exists $path]} {
        error "layout: $path is missing"
    }
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "layout: $path can't be read, because it is not a readable file"
    }
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "layout: $path:1: not a Magic layout (first line '[lindex $lines 0]')"
    }

    # Walk the file's sections, keeping rectangles of paint layers and the uses
    set tech {}
    set scale {1 1}
    set section header
    set rects {}
    set uses {}
    set use {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path:$number"
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$section eq "end"} {
                error "layout: $where: a section after << end >>"
            }
            if {$section eq "use"} {
                lappend uses [finish_use $use $where]
            }
            set section $name
            continue
        }
        if {[regexp {^use (\S+) +(\S+)(?: +(\S+))?$} $line -> cell instance folder]} {
            if {$section eq "use"} {
                lappend uses [finish_use $use $where]
            } elseif {$section in {labels properties end}} {
                error "layout: $where: a use in the $section section"
            }
            set section use
            set use [dict create cell $cell instance $instance folder $folder line $number]
            continue
        }
        switch -- $section {
            header {
                if {[regexp {^tech (\S+)$} $line -> tech]} {
                    continue
                }
                if {[regexp {^magscale ([1-9]\d*) ([1-9]\d*)$} $line -> up down]} {
                    set scale [list $up $down]
                    continue
                }
                if {[regexp {^timestamp \d+$} $line]} {
                    continue
                }
            }
            use {
                if {[regexp {^timestamp \d+$} $line]} {
                    continue
                }
                if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
                    dict set use transform [list $a $b $c $d $e $f]
                    continue
                }
                if {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line]} {
                    continue
                }
                if {[regexp {^array } $line]} {
                    error "layout: $where: the arrayed use [dict get $use instance] can't be read by this check"
                }
            }
            labels {
                if {[regexp {^rlabel \S+ (?:s )?-?\d+ -?\d+ -?\d+ -?\d+ -?\d+ \S} $line]
                        || [regexp {^flabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ } $line]
                        || [regexp {^port \d+ \S} $line]} {
                    continue
                }
            }
            properties {
                if {[regexp {^string \S+} $line]} {
                    continue
                }
            }
            end {
                if {[string trim $line] eq ""} {
                    continue
                }
            }
            default {
                if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                    if {$x2 <= $x1 || $y2 <= $y1} {
                        error "layout: $where: empty rectangle '$line'"
                    }
                    if {$section ne "checkpaint"} {
                        dict lappend rects $section [list $x1 $y1 $x2 $y2]
                    }
                    continue
                }
            }
        }
        error "layout: $where: can't parse '$line'"
    }
    if {$section ne "end"} {
        error "layout: $path ends without << end >>"
    }

    # Convert to nm, where the kit's internal unit is for magscale 1 2
    set wanted [alo::fact $kit magic tech]
    if {$tech ne $wanted} {
        error "layout: $path is drawn in tech '$tech', not in $wanted of kit $kit"
    }
    lassign $scale up down
    set numerator [expr {2 * [alo::fact $kit magic internal_nm] * $up}]
    if {$numerator % $down} {
        error "layout: $path: magscale $up $down is off the kit's nm grid"
    }
    set unit [expr {$numerator / $down}]
    set scaled {}
    dict for {layer list} $rects {
        dict set scaled $layer [lmap rect $list {lmap value $rect {expr {$value * $unit}}}]
    }
    foreach use $uses {
        lassign [dict get $use transform] a b c d e f
        dict set use transform [list $a $b [expr {$c * $unit}] $d $e [expr {$f * $unit}]]
        lappend converted $use
    }
    return [dict create path $path rects $scaled uses [expr {[info exists converted] ? $converted : {}}]]
}

# Check that a use block has a transform that rotates or mirrors only
proc alo::check::finish_use {use where} {
    if {![dict exists $use transform]} {
        error "layout: $where: use [dict get $use instance] has no transform"
    }
    lassign [dict get $use transform] a b c d e f
    if {!(($a == 0 && $e == 0 && abs($b) == 1 && abs($d) == 1) || ($b == 0 && $d == 0 && abs($a) == 1 && abs($e) == 1))} {
        error "layout: $where: use [dict get $use instance] has a transform that is not a rotation or a mirror"
    }
    return $use
}

# Compose two transforms {a b c d e f}, the outer one applied last
proc alo::check::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

# Flatten a cell and its subcells into rectangles in nm, each with the index of its instance path
proc alo::check::flatten {top kit} {
    set flat [dict create rects {} paths {} cells {} uses 0]
    set cache {}
    flatten_cell $top $kit {1 0 0 0 1 0} {} {} flat cache
    return $flat
}

# Add one cell's rectangles under a transform, then those of its uses
proc alo::check::flatten_cell {path kit transform trail names flatName cacheName} {
    upvar 1 $flatName flat $cacheName cache
    set cell [file rootname [file tail $path]]
    if {$cell in $names} {
        error "layout: cell $cell uses itself through [join $trail /]"
    }
    if {![dict exists $cache $path]} {
        dict set cache $path [read_mag $path $kit]
        dict lappend flat cells $cell
    }
    set data [dict get $cache $path]
    set owner [llength [dict get $flat paths]]
    dict lappend flat paths [list [join $trail /] [concat $names [list $cell]]]
    lassign $transform a b c d e f
    dict for {layer list} [dict get $data rects] {
        set out {}
        foreach rect $list {
            lassign $rect x1 y1 x2 y2
            set u1 [expr {$a * $x1 + $b * $y1 + $c}]
            set v1 [expr {$d * $x1 + $e * $y1 + $f}]
            set u2 [expr {$a * $x2 + $b * $y2 + $c}]
            set v2 [expr {$d * $x2 + $e * $y2 + $f}]
            lappend out [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}] $owner
        }
        dict set flat rects $layer [concat [expr {[dict exists $flat rects $layer] ? [dict get $flat rects $layer] : {}}] $out]
    }
    foreach use [dict get $data uses] {
        set folder [file dirname $path]
        if {[dict get $use folder] ne ""} {
            set folder [file join $folder [dict get $use folder]]
        }
        set child [file join $folder [dict get $use cell].mag]
        if {![file exists $child]} {
            error "layout: $cell uses [dict get $use cell] as [dict get $use instance], but $child is missing"
        }
        dict incr flat uses
        flatten_cell $child $kit [compose $transform [dict get $use transform]] \
            [concat $trail [list [dict get $use instance]]] [concat $names [list $cell]] flat cache
    }
}

# Rectangles of some layers as a list of {x1 y1 x2 y2 owner}
proc alo::check::gather {flat layers} {
    set result {}
    foreach layer $layers {
        if {[dict exists $flat rects $layer]} {
            foreach {x1 y1 x2 y2 owner} [dict get $flat rects $layer] {
                lappend result [list $x1 $y1 $x2 $y2 $owner]
            }
        }
    }
    return $result
}

# Tell whether two rectangles share area or an edge (a shared corner does not connect)
proc alo::check::touch {r s} {
    set dx [expr {min([lindex $r 2], [lindex $s 2]) - max([lindex $r 0], [lindex $s 0])}]
    set dy [expr {min([lindex $r 3], [lindex $s 3]) - max([lindex $r 1], [lindex $s 1])}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

# Union-find over node numbers held in an array
proc alo::check::find {parentName node} {
    upvar 1 $parentName parent
    set root $node
    while {$parent($root) != $root} {
        set root $parent($root)
    }
    while {$parent($node) != $root} {
        set next $parent($node)
        set parent($node) $root
        set node $next
    }
    return $root
}

# Join every pair of touching rectangles among members {node rect}
proc alo::check::join_touching {parentName members} {
    upvar 1 $parentName parent
    variable bucket
    array set buckets {}
    foreach member $members {
        lassign $member node rect
        lassign $rect x1 y1 x2 y2
        for {set i [expr {$x1 / $bucket}]} {$i <= $x2 / $bucket} {incr i} {
            for {set j [expr {$y1 / $bucket}]} {$j <= $y2 / $bucket} {incr j} {
                lappend buckets($i,$j) $member
            }
        }
    }
    foreach key [array names buckets] {
        set list $buckets($key)
        set count [llength $list]
        for {set m 0} {$m < $count} {incr m} {
            lassign [lindex $list $m] node rect
            for {set n [expr {$m + 1}]} {$n < $count} {incr n} {
                lassign [lindex $list $n] other rect2
                if {[touch $rect $rect2]} {
                    set a [find parent $node]
                    set b [find parent $other]
                    if {$a != $b} {
                        set parent($a) $b
                    }
                }
            }
        }
    }
}

# Nets of the metal ladder: returns node rectangles by layer and the net of every node
proc alo::check::nets {flat kit} {
    set ladder $alo::dac::ladder
    set contacts [lmap layer {ndiffc pdiffc ptapc ntapc polyc} {saved $kit $layer}]
    set cap_contact [saved $kit mimcc]
    set top [alo::fact $kit mim top]
    set nodes {}
    set layer_nodes {}
    foreach layer [concat [lmap name $ladder {saved $kit $name}] $contacts [list $cap_contact]] {
        if {[dict exists $layer_nodes $layer]} {
            continue
        }
        foreach rect [gather $flat [list $layer]] {
            dict lappend layer_nodes $layer [llength $nodes]
            lappend nodes [lrange $rect 0 3]
        }
    }
    array set parent {}
    for {set node 0} {$node < [llength $nodes]} {incr node} {
        set parent($node) $node
    }

    # Each metal touches its own rectangles, the vias above and below it and, for li, the device contacts
    for {set index 0} {$index < [llength $ladder]} {incr index 2} {
        set metal [lindex $ladder $index]
        set layers [list [saved $kit $metal]]
        if {$index > 0} {
            lappend layers [saved $kit [lindex $ladder [expr {$index - 1}]]]
        }
        if {$index + 1 < [llength $ladder]} {
            lappend layers [saved $kit [lindex $ladder [expr {$index + 1}]]]
        }
        if {$metal eq "li"} {
            lappend layers {*}$contacts
        }
        if {$metal eq $top} {
            lappend layers $cap_contact
        }
        set members {}
        foreach layer [lsort -unique $layers] {
            if {[dict exists $layer_nodes $layer]} {
                foreach node [dict get $layer_nodes $layer] {
                    lappend members [list $node [lindex $nodes $node]]
                }
            }
        }
        join_touching parent $members
    }
    set net {}
    for {set node 0} {$node < [llength $nodes]} {incr node} {
        lappend net [find parent $node]
    }
    return [dict create nodes $nodes layer_nodes $layer_nodes net $net]
}

# Area shared by two rectangles
proc alo::check::overlap {r s} {
    set dx [expr {min([lindex $r 2], [lindex $s 2]) - max([lindex $r 0], [lindex $s 0])}]
    set dy [expr {min([lindex $r 3], [lindex $s 3]) - max([lindex $r 1], [lindex $s 1])}]
    return [expr {$dx > 0 && $dy > 0 ? wide($dx) * $dy : 0}]
}

# Net of the largest area of some layers under a rectangle, or {} where there is none
proc alo::check::net_under {nets layers box} {
    set area {}
    foreach layer $layers {
        if {![dict exists $nets layer_nodes $layer]} {
            continue
        }
        foreach node [dict get $nets layer_nodes $layer] {
            set shared [overlap [lindex [dict get $nets nodes] $node] $box]
            if {$shared > 0} {
                dict incr area [lindex [dict get $nets net] $node] $shared
            }
        }
    }
    return [greatest $area]
}

# Key of the greatest value of a dict, or {} for an empty one
proc alo::check::greatest {values} {
    set best {}
    set most {}
    dict for {key value} $values {
        if {$most eq "" || $value > $most} {
            set best $key
            set most $value
        }
    }
    return $best
}

# MIM devices: the joined rectangles of the capacitor and its contact, with their owner
proc alo::check::devices {flat kit} {
    set cap [saved $kit mim]
    set contact [saved $kit mimcc]
    set caps [gather $flat [list $cap]]
    set rects [concat $caps [gather $flat [list $contact]]]
    array set parent {}
    set members {}
    for {set node 0} {$node < [llength $rects]} {incr node} {
        set parent($node) $node
        lappend members [list $node [lrange [lindex $rects $node] 0 3]]
    }
    join_touching parent $members
    set groups {}
    for {set node 0} {$node < [llength $rects]} {incr node} {
        dict lappend groups [find parent $node] $node
    }
    set result {}
    dict for {root members} $groups {
        set box {}
        set contacts {}
        set owner {}
        foreach node $members {
            lassign [lindex $rects $node] x1 y1 x2 y2 owner
            set box [grow $box [list $x1 $y1 $x2 $y2]]
            if {$node >= [llength $caps]} {
                lappend contacts [list $x1 $y1 $x2 $y2]
            }
        }
        lappend result [dict create box $box contacts $contacts owner $owner]
    }
    return [lsort -command alo::check::by_place $result]
}

# Order devices by their lower-left corner, bottom row first
proc alo::check::by_place {a b} {
    lassign [dict get $a box] ax ay
    lassign [dict get $b box] bx by
    if {$ay != $by} {
        return [expr {$ay < $by ? -1 : 1}]
    }
    return [expr {$ax < $bx ? -1 : ($ax > $bx ? 1 : 0)}]
}

# Group devices of equal size that sit closer than their own size into arrays
proc alo::check::cluster {devices} {
    array set parent {}
    set count [llength $devices]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [dict get [lindex $devices $i] box] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [dict get [lindex $devices $j] box] bx1 by1 bx2 by2
            set width [expr {$ax2 - $ax1}]
            set height [expr {$ay2 - $ay1}]
            if {$bx2 - $bx1 != $width || $by2 - $by1 != $height} {
                continue
            }
            if {abs($bx1 - $ax1) < 2 * $width && abs($by1 - $ay1) < 2 * $height} {
                set a [find parent $i]
                set b [find parent $j]
                if {$a != $b} {
                    set parent($a) $b
                }
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find parent $i] $i
    }
    return [dict values $groups]
}

# Instance path and cell shared by all devices of a group
proc alo::check::owner_cell {flat devices} {
    set common {}
    set first 1
    foreach device $devices {
        lassign [lindex [dict get $flat paths] [dict get $device owner]] path names
        set parts [concat [list {}] [split $path /]]
        set pairs {}
        foreach part $parts name $names {
            lappend pairs [list $part $name]
        }
        if {$first} {
            set common $pairs
            set first 0
            continue
        }
        set keep 0
        while {$keep < [llength $common] && $keep < [llength $pairs] && [lindex $common $keep] eq [lindex $pairs $keep]} {
            incr keep
        }
        set common [lrange $common 0 [expr {$keep - 1}]]
    }
    set path [join [lmap pair [lrange $common 1 end] {lindex $pair 0}] /]
    set cell [lindex $common end 1]
    return [expr {$path eq "" ? $cell : "$cell ($path)"}]
}

# Format nm as um
proc alo::check::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Judge one array: its grid, its active units and the dummy ring around them
proc alo::check::judge_array {flat kit nets group name} {
    set bottom_layers [list [saved $kit [alo::fact $kit mim bottom]]]
    set below {}
    foreach layer $alo::dac::ladder {
        if {$layer eq [alo::fact $kit mim bottom]} {
            break
        }
        lappend below [saved $kit $layer]
    }
    set failures {}

    # Find each device's plates and the array's extent
    set box {}
    foreach device $group {
        set contacts [dict get $device contacts]
        dict set device top [expr {[llength $contacts] ? [net_under $nets [list [saved $kit mimcc]] [lindex $contacts 0]] : ""}]
        dict set device bottom [net_under $nets $bottom_layers [dict get $device box]]
        lappend placed $device
        set box [grow $box [dict get $device box]]
    }
    set group $placed
    set shield [net_under $nets $below $box]
    if {$shield eq ""} {
        return [dict create box $box failures [list "$name: no shield metal under the array at [place_text $box], so its dummies have no shield net"]]
    }

    # Take the active units as those on the commonest top-plate net other than the shield
    set counts {}
    foreach device $group {
        set net [dict get $device top]
        if {$net ne "" && $net ne $shield} {
            dict incr counts $net
        }
    }
    if {![dict size $counts]} {
        return [dict create box $box failures [list "$name: no active unit in the array at [place_text $box]"]]
    }
    set active_net [greatest $counts]

    # Put the devices on the grid, in doubled nm so that centres stay whole
    lassign [dict get [lindex $group 0] box] fx1 fy1 fx2 fy2
    set width [expr {$fx2 - $fx1}]
    set height [expr {$fy2 - $fy1}]
    set xs {}
    set ys {}
    foreach device $group {
        lassign [dict get $device box] x1 y1 x2 y2
        lappend xs [expr {$x1 + $x2}]
        lappend ys [expr {$y1 + $y2}]
    }
    set pitch_x [least_step $xs $ys]
    set pitch_y [least_step $ys $xs]
    if {$pitch_x eq "" && $pitch_y eq ""} {
        return [dict create box $box failures [list "$name: the devices at [place_text $box] share no row or column, so they are on no grid"]]
    }
    if {$pitch_x eq ""} {
        set pitch_x [expr {$pitch_y - 2 * $height + 2 * $width}]
    }
    if {$pitch_y eq ""} {
        set pitch_y [expr {$pitch_x - 2 * $width + 2 * $height}]
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set y0 [tcl::mathfunc::min {*}$ys]
    set places {}
    foreach device $group x $xs y $ys {
        if {($x - $x0) % $pitch_x || ($y - $y0) % $pitch_y} {
            lappend failures "$name: the device at [point_text [expr {$x / 2.0}] [expr {$y / 2.0}]] is off the array's grid of [um [expr {$pitch_x / 2.0}]] x [um [expr {$pitch_y / 2.0}]] um"
            continue
        }
        set key [list [expr {($y - $y0) / $pitch_y}] [expr {($x - $x0) / $pitch_x}]]
        if {[dict exists $places $key]} {
            lappend failures "$name: two devices at [point_text [expr {$x / 2.0}] [expr {$y / 2.0}]]"
            continue
        }
        dict set places $key $device
    }

    # Every grid place next to an active unit, corners included, must hold a dummy on the shield net
    set active {}
    dict for {key device} $places {
        if {[dict get $device top] eq $active_net} {
            dict set active $key 1
        }
    }
    set rows [lmap key [dict keys $active] {lindex $key 0}]
    set cols [lmap key [dict keys $active] {lindex $key 1}]
    set row_base [expr {[tcl::mathfunc::min {*}$rows] - 1}]
    set col_base [expr {[tcl::mathfunc::min {*}$cols] - 1}]
    set ring {}
    foreach key [dict keys $active] {
        lassign $key row col
        foreach dr {-1 0 1} {
            foreach dc {-1 0 1} {
                set next [list [expr {$row + $dr}] [expr {$col + $dc}]]
                if {![dict exists $active $next]} {
                    dict set ring $next 1
                }
            }
        }
    }
    set dummies 0
    foreach key [lsort -dictionary [dict keys [dict merge $ring [dict filter $places script {key device} {expr {![dict exists $active $key]}}]]]] {
        lassign $key row col
        set label "row [expr {$row - $row_base}] col [expr {$col - $col_base}], centre [point_text [expr {($x0 + $col * $pitch_x) / 2.0}] [expr {($y0 + $row * $pitch_y) / 2.0}]]"
        if {![dict exists $places $key]} {
            lappend failures "$name: missing dummy at $label"
            continue
        }
        set device [dict get $places $key]
        set wrong {}
        foreach plate {top bottom} {
            if {[dict get $device $plate] ne $shield} {
                lappend wrong $plate
            }
        }
        if {[llength $wrong]} {
            lappend failures "$name: the dummy at $label has its [join $wrong { and }] plate[expr {[llength $wrong] > 1 ? "s" : ""}] off the shield net"
            continue
        }
        incr dummies
    }
    return [dict create box $box failures $failures active [dict size $active] dummies $dummies \
        places [dict size $places] pitch [list [expr {$pitch_x / 2.0}] [expr {$pitch_y / 2.0}]]]
}

# Least positive step between values that share the other coordinate
proc alo::check::least_step {values others} {
    set lines {}
    foreach value $values other $others {
        dict lappend lines $other $value
    }
    set least {}
    dict for {other list} $lines {
        set list [lsort -integer -unique $list]
        for {set i 1} {$i < [llength $list]} {incr i} {
            set step [expr {[lindex $list $i] - [lindex $list [expr {$i - 1}]]}]
            if {$least eq "" || $step < $least} {
                set least $step
            }
        }
    }
    return $least
}

proc alo::check::point_text {x y} {
    return "([um $x], [um $y]) um"
}

proc alo::check::place_text {box} {
    lassign $box x1 y1 x2 y2
    return "([um $x1], [um $y1]) to ([um $x2], [um $y2]) um"
}

# Judge a tap loop on some layers around target boxes {name box}
proc alo::check::judge_ring {flat layers targets what} {
    set rects [gather $flat $layers]
    if {![llength $rects]} {
        return [dict create failures [list "no $what around the arrays and switches: the cell has none"]]
    }

    # Cut the plane into cells at every edge of the tap and of the targets
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    foreach target $targets {
        lassign [lindex $target 1] x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1000}] $xs [expr {[lindex $xs end] + 1000}]]
    set ys [concat [expr {[lindex $ys 0] - 1000}] $ys [expr {[lindex $ys end] + 1000}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set index_x {}
    set index_y {}
    for {set i 0} {$i < [llength $xs]} {incr i} {
        dict set index_x [lindex $xs $i] $i
    }
    for {set j 0} {$j < [llength $ys]} {incr j} {
        dict set index_y [lindex $ys $j] $j
    }
    array set tap {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $index_x $x1]} {$i < [dict get $index_x $x2]} {incr i} {
            for {set j [dict get $index_y $y1]} {$j < [dict get $index_y $y2]} {incr j} {
                set tap($i,$j) 1
            }
        }
    }

    # Flood the open plane from outside; a shared corner lets it through
    array set outside {}
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend queue $i 0 $i [expr {$ny - 1}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend queue 0 $j [expr {$nx - 1}] $j
    }
    flood outside tap $queue $nx $ny {}

    # The ring is the tap joined by edges to what the outside reaches; what it holds is enclosed
    array set ring {}
    set seeds [string map {, " "} [array names outside]]
    for {set k 0} {$k < [llength $seeds]} {incr k 2} {
        set i [lindex $seeds $k]
        set j [lindex $seeds [expr {$k + 1}]]
        foreach {di dj} {-1 0 1 0 0 -1 0 1} {
            set key [expr {$i + $di}],[expr {$j + $dj}]
            if {[info exists tap($key)] && ![info exists ring($key)]} {
                set ring($key) 1
                lappend seeds [expr {$i + $di}] [expr {$j + $dj}]
            }
        }
    }
    set ring_box {}
    foreach cell [array names ring] {
        lassign [split $cell ,] i j
        set ring_box [grow $ring_box [list [lindex $xs $i] [lindex $ys $j] [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]]
    }

    # A target is inside when none of its cells is outside or on the ring
    set failures {}
    set open {}
    set first {}
    foreach target $targets {
        lassign $target label box
        lassign $box x1 y1 x2 y2
        set out 0
        set cells {}
        lappend first [dict get $index_x $x1] [dict get $index_y $y1]
        for {set i [dict get $index_x $x1]} {$i < [dict get $index_x $x2]} {incr i} {
            for {set j [dict get $index_y $y1]} {$j < [dict get $index_y $y2]} {incr j} {
                if {[info exists outside($i,$j)] || [info exists ring($i,$j)]} {
                    set out 1
                }
                lappend cells $i $j
            }
        }
        if {$out} {
            lappend open [list $label $box $cells]
        }
    }
    if {![llength $open]} {
        return [dict create failures [one_hole $targets $first outside ring $nx $ny $what] box $ring_box]
    }

    # An enclosed hole means the loop is closed and a target reaches past it
    array set hole {}
    set enclosed 0
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {![info exists outside($i,$j)] && ![info exists ring($i,$j)]} {
                set hole($i,$j) 1
                incr enclosed
            }
        }
    }
    if {$enclosed && $ring_box ne ""} {
        set hole_box {}
        foreach cell [array names hole] {
            lassign [split $cell ,] i j
            set hole_box [grow $hole_box [list [lindex $xs $i] [lindex $ys $j] [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]]
        }
        foreach item $open {
            lassign $item label box
            set past [reach_past $box $hole_box]
            if {$past > 0} {
                lappend failures "$what: $label at [place_text $box] reaches [um $past] um past the inner edge of the ring at [place_text $hole_box]"
            } else {
                lappend failures "$what: $label at [place_text $box] is partly outside the ring"
            }
        }
        return [dict create failures $failures box $ring_box]
    }

    # Otherwise the loop is open: flood from the targets inside the ring's box to find where it leaks
    if {$ring_box eq ""} {
        return [dict create failures [list "$what: no loop encloses the arrays and switches"]]
    }
    lassign $ring_box rx1 ry1 rx2 ry2
    set limits [list [dict get $index_x $rx1] [dict get $index_y $ry1] [dict get $index_x $rx2] [dict get $index_y $ry2]]
    array set inside {}
    set queue {}
    foreach item $open {
        foreach {i j} [lindex $item 2] {
            lappend queue $i $j
        }
    }
    flood inside ring $queue $nx $ny $limits
    lassign $limits i1 j1 i2 j2
    set edges {}
    foreach cell [array names inside] {
        lassign [split $cell ,] i j
        foreach {side hit along} [list bottom [expr {$j == $j1}] i top [expr {$j == $j2 - 1}] i left [expr {$i == $i1}] j right [expr {$i == $i2 - 1}] j] {
            if {$hit} {
                dict lappend edges $side [expr {$along eq "i" ? $i : $j}]
            }
        }
    }
    set gaps {}
    dict for {side list} $edges {
        set list [lsort -integer -unique $list]
        set start [lindex $list 0]
        set last $start
        foreach index [concat [lrange $list 1 end] [list {}]] {
            if {$index ne "" && $index == $last + 1} {
                set last $index
                continue
            }
            if {$side in {bottom top}} {
                set from [lindex $xs $start]
                set to [lindex $xs [expr {$last + 1}]]
                set y [expr {$side eq "bottom" ? $ry1 : $ry2}]
                lappend gaps [list [expr {$to - $from}] "$side side from [point_text $from $y] to [point_text $to $y]"]
            } else {
                set from [lindex $ys $start]
                set to [lindex $ys [expr {$last + 1}]]
                set x [expr {$side eq "left" ? $rx1 : $rx2}]
                lappend gaps [list [expr {$to - $from}] "$side side from [point_text $x $from] to [point_text $x $to]"]
            }
            set start $index
            set last $index
        }
    }
    if {![llength $gaps]} {
        return [dict create failures [list "$what: the loop at [place_text $ring_box] does not enclose [lindex $open 0 0]"] box $ring_box]
    }
    set gaps [lsort -real -decreasing -index 0 $gaps]
    foreach gap $gaps {
        lappend failures "$what: gap of [um [lindex $gap 0]] um on the [lindex $gap 1]"
    }
    return [dict create failures $failures box $ring_box gaps $gaps]
}

# Targets that are enclosed but not in the hole of the first one, as failures
proc alo::check::one_hole {targets first outsideName ringName nx ny what} {
    upvar 1 $outsideName outside $ringName ring
    array set wall [array get outside]
    array set wall [array get ring]
    array set hole {}
    flood hole wall [lrange $first 0 1] $nx $ny {}
    set failures {}
    foreach target $targets {i j} $first {
        if {![info exists hole($i,$j)]} {
            lappend failures "$what: [lindex $target 0] at [place_text [lindex $target 1]] is enclosed apart from [lindex $targets 0 0], so one loop does not hold them all"
        }
    }
    return $failures
}

# Greatest distance by which a box reaches past the sides of another
proc alo::check::reach_past {box limit} {
    lassign $box x1 y1 x2 y2
    lassign $limit lx1 ly1 lx2 ly2
    return [expr {max($lx1 - $x1, $ly1 - $y1, $x2 - $lx2, $y2 - $ly2)}]
}

# Grow a box to hold another
proc alo::check::grow {box other} {
    if {$box eq ""} {
        return $other
    }
    lassign $box a b c d
    lassign $other e f g h
    return [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
}

# Flood cells from a queue of i j pairs, never into blocked cells, 8-connected
proc alo::check::flood {reachedName blockedName queue nx ny limits} {
    upvar 1 $reachedName reached $blockedName blocked
    if {$limits eq ""} {
        set limits [list 0 0 $nx $ny]
    }
    lassign $limits i1 j1 i2 j2
    set next {}
    foreach {i j} $queue {
        if {![info exists blocked($i,$j)] && ![info exists reached($i,$j)]} {
            set reached($i,$j) 1
            lappend next $i $j
        }
    }
    while {[llength $next]} {
        set queue $next
        set next {}
        foreach {i j} $queue {
            foreach di {-1 0 1} {
                set u [expr {$i + $di}]
                if {$u < $i1 || $u >= $i2} {
                    continue
                }
                foreach dj {-1 0 1} {
                    set v [expr {$j + $dj}]
                    if {$v < $j1 || $v >= $j2 || [info exists reached($u,$v)] || [info exists blocked($u,$v)]} {
                        continue
                    }
                    set reached($u,$v) 1
                    lappend next $u $v
                }
            }
        }
    }
}

# Check a cell's dummy rings and, where it holds switches, its tap ring
proc alo::check::layout {path args} {
    set options [alo::merge_options alo::check::layout {-kit {}} $args]
    set kit [dict get $options -kit]
    if {$kit eq ""} {
        set kit [alo::kit]
    }
    alo::kit_facts $kit
    set top [file rootname [file tail $path]]
    set flat [flatten $path $kit]
    set nets [nets $flat $kit]

    # Sort the MIM devices into arrays and single capacitors
    set devices [devices $flat $kit]
    set arrays {}
    set singles {}
    foreach group [cluster $devices] {
        set members [lmap index $group {lindex $devices $index}]
        if {[llength $members] == 1} {
            lappend singles [lindex $members 0]
        } else {
            lappend arrays $members
        }
    }
    if {![llength $arrays]} {
        error "layout: $top holds no capacitor array (MIM devices: [llength $devices])"
    }
    set failures {}
    set judged {}
    set targets {}
    foreach members $arrays {
        set name [owner_cell $flat $members]
        set result [judge_array $flat $kit $nets $members $name]
        dict set result name $name
        lappend judged $result
        lappend failures {*}[dict get $result failures]
        lappend targets [list "array $name" [dict get $result box]]
    }
    foreach device $singles {
        lappend targets [list "capacitor [owner_cell $flat [list $device]]" [dict get $device box]]
    }

    # Hold the switches, if any, and the arrays inside one loop of tap and one of its contacts
    set gate_layers {}
    foreach layer {nmos pmos nmos_lvt pmos_lvt} {
        if {[dict exists [alo::fact $kit magic types] $layer]} {
            lappend gate_layers [saved $kit $layer]
        }
    }
    set gates [gather $flat [lsort -unique $gate_layers]]
    set rings {}
    set switch_box {}
    if {[llength $gates]} {
        set box {}
        set diffusion [gather $flat [lmap layer {ndiff pdiff ndiffc pdiffc} {saved $kit $layer}]]
        foreach rect [concat $gates $diffusion] {
            set box [grow $box [lrange $rect 0 3]]
        }
        lappend targets [list "switches" $box]
        set switch_box $box
        foreach {what layers} [list "tap ring" [list [saved $kit ptap] [saved $kit ptapc]] "tap contact ring" [list [saved $kit ptapc]]] {
            set result [judge_ring $flat $layers $targets $what]
            dict set result what $what
            lappend rings $result
            lappend failures {*}[dict get $result failures]
        }
    }
    return [dict create cell $top kit $kit cells [llength [dict get $flat cells]] uses [dict get $flat uses] \
        arrays $judged singles [llength $singles] switches $switch_box rings $rings failures $failures]
}

# Lines that say what the check looked at and what it found
proc alo::check::layout_lines {report} {
    set lines [list "layout: [dict get $report cell] on [dict get $report kit], [dict get $report cells] cells, [dict get $report uses] uses"]
    foreach array [dict get $report arrays] {
        if {[dict exists $array active]} {
            lassign [dict get $array pitch] px py
            lappend lines "layout: array [dict get $array name]: [dict get $array active] active units, [dict get $array dummies] dummies on the shield net, pitch [um $px] x [um $py] um"
        }
    }
    lappend lines "layout: [dict get $report singles] capacitors outside arrays"
    if {[dict get $report switches] ne ""} {
        lappend lines "layout: switches at [place_text [dict get $report switches]]"
    }
    foreach ring [dict get $report rings] {
        if {[dict exists $ring box] && [dict get $ring box] ne ""} {
            lassign [dict get $ring box] x1 y1 x2 y2
            lappend lines "layout: [dict get $ring what] [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um, [um [expr {2 * ($x2 - $x1 + $y2 - $y1)}]] um round its outer edge"
        }
    }
    if {[dict get $report switches] eq ""} {
        lappend lines "layout: no switches, so no tap ring is required"
    }
    foreach failure [dict get $report failures] {
        lappend lines "layout: FAIL $failure"
    }
    return $lines
}
