# One DAC on both kits
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] netlist_compare.tcl]

# Reduce each cell of a netlist to kit-neutral devices: name without its finger number, kind and nets
proc neutral_cells {kit path} {
    set kinds [dict create [alo::fact $kit mim model] mim]
    dict for {kind facts} [alo::fact $kit devices] {
        dict set kinds [dict get $facts model] [expr {[string match n* $kind] ? "nmos" : "pmos"}]
    }
    set result {}
    dict for {cell circuit} [netlist_read $path] {
        set devices {}
        dict for {name element} [dict get $circuit elements] {
            set model [dict get $element model]
            if {[dict exists $kinds $model]} {
                lappend devices [list [regsub {\d+$} $name ""] [dict get $kinds $model] [dict get $element nets]]
            } else {
                lappend devices [list $name cell $model [dict get $element nets]]
            }
        }
        dict set result $cell [dict create ports [dict get $circuit ports] devices [lsort -unique $devices]]
    }
    return $result
}

# List what differs between the neutral cells of two kits, empty when they agree
proc kit_differences {first second} {
    set found {}
    foreach cell [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        if {![dict exists $first $cell] || ![dict exists $second $cell]} {
            lappend found "$cell: drawn on one kit only"
            continue
        }
        if {[dict get $first $cell ports] ne [dict get $second $cell ports]} {
            lappend found "$cell: ports differ"
        }
        set a [dict get $first $cell devices]
        set b [dict get $second $cell devices]
        foreach device $a {
            if {$device ni $b} {
                lappend found "$cell: [lindex $device 0] ([lrange $device 1 end]) only on the first kit"
            }
        }
        foreach device $b {
            if {$device ni $a} {
                lappend found "$cell: [lindex $device 0] ([lrange $device 1 end]) only on the second kit"
            }
        }
    }
    return $found
}

# Draw the whole DAC on each kit with one call
set folder [test_folder kits]
set netlists {}
foreach {kit unit} {sky130A 20f ihp-sg13g2 60f} {
    puts "kits: drawing bridge_dac on $kit with a $unit unit"
    alo::bridge_dac -kit $kit -msb 6 -lsb 5 -unit $unit -alpha 1.3
    dict set netlists $kit [file join $alo::build $kit spice bridge_dac.spice]
}
set sky [neutral_cells sky130A [dict get $netlists sky130A]]
set ihp [neutral_cells ihp-sg13g2 [dict get $netlists ihp-sg13g2]]

test same-cells "both kits draw the same cells" -body {
    list [lsort [dict keys $sky]] [expr {[dict size $sky] >= 19}]
} -result [list [lsort [dict keys $ihp]] 1]

test same-devices "every cell holds the same devices on the same nets on both kits" -body {
    kit_differences $sky $ihp
} -result {}

test every-bit "each of the eleven bits has its own switch cell with four switch groups" -body {
    set missing {}
    for {set bit 0} {$bit <= 10} {incr bit} {
        set groups [lsort -unique [lmap device [dict get $ihp bridge_switch_b$bit devices] {lindex [split [lindex $device 0] _] 0}]]
        if {$groups ne {Xvcm Xvin Xvref}} {
            lappend missing b$bit:$groups
        }
    }
    set missing
} -result {}

test sizes-differ "the kits keep their own device names and sizes" -body {
    set circuits [netlist_read [dict get $netlists ihp-sg13g2]]
    set models [lsort -unique [lmap {name element} [dict get $circuits bridge_switch_b10 elements] {dict get $element model}]]
    set sky_circuits [netlist_read [dict get $netlists sky130A]]
    set fingers [dict size [dict get $circuits bridge_switch_b10 elements]]
    set sky_fingers [dict size [dict get $sky_circuits bridge_switch_b10 elements]]
    list $models [expr {$fingers != $sky_fingers}]
} -result {{sg13_lv_nmos sg13_lv_pmos} 1}

# Each case edits a copy of the ihp-sg13g2 netlist and must be told apart
set source [open [dict get $netlists ihp-sg13g2]]
set text [read $source]
close $source
foreach {case cell from to} {
    swapped-references bridge_switch_b3 {Xvref_n1 bot n vrefn vss} {Xvref_n1 bot n vrefp vss}
    moved-unit cap_array_6b {top bot[5] cap_unit} {top bot[4] cap_unit}
} {
    test changed-$case "a netlist with a $case is told apart, in that cell alone" -body {
        set copy [file join $folder $case.spice]
        set handle [open $copy w]
        set at [string first $from $text [string first "\n.subckt $cell " $text]]
        puts -nonewline $handle [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
        close $handle
        set found [kit_differences $sky [neutral_cells ihp-sg13g2 $copy]]
        list [llength $found] [llength [lsearch -all -glob $found "$cell: * only on the first kit"]] \
            [llength [lsearch -all -glob $found "$cell: * only on the second kit"]]
    } -result {2 1 1}
}

# Draw the trim ROM on each kit with one call and one content file
set content [file join $repository tests cases beta.hex]
foreach kit {sky130A ihp-sg13g2} {
    puts "kits: drawing rom on $kit"
    alo::rom -kit $kit -code $content
    dict set rom_netlists $kit [file join $alo::build $kit spice rom.spice]
}
set sky_rom [neutral_cells sky130A [dict get $rom_netlists sky130A]]
set ihp_rom [neutral_cells ihp-sg13g2 [dict get $rom_netlists ihp-sg13g2]]

test rom-cells "both kits draw the array, the read path and the whole ROM" -body {
    list [lsort [dict keys $sky_rom]] [lsort [dict keys $ihp_rom]]
} -result {{rom rom_array rom_read} {rom rom_array rom_read}}

test rom-devices "every ROM cell holds the same devices on the same nets on both kits" -body {
    kit_differences $sky_rom $ihp_rom
} -result {}

test rom-sizes "the ROM keeps each kit's devices and cell width" -body {
    set widths {}
    foreach kit {sky130A ihp-sg13g2} {
        set element [dict get [netlist_read [dict get $rom_netlists $kit]] rom_array elements XC0_0]
        lappend widths [dict get $element model] [dict get $element params]
    }
    set widths
} -result {sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} sg13_lv_nmos {w 0.48u l 0.13u}}

# A cell moved off its bitline on one kit must be told apart
test changed-rom-via "a ROM cell without its via on one kit is told apart, in the array alone" -body {
    set source [open [dict get $rom_netlists ihp-sg13g2]]
    set text [read $source]
    close $source
    set copy [file join $folder rom_via.spice]
    set handle [open $copy w]
    puts -nonewline $handle [string map {"XC0_0 bl\[0\] " "XC0_0 open_0_0 "} $text]
    close $handle
    set found [kit_differences $sky_rom [neutral_cells ihp-sg13g2 $copy]]
    list [llength $found] [llength [lsearch -all -glob $found "rom_array: * only on the first kit"]] \
        [llength [lsearch -all -glob $found "rom_array: * only on the second kit"]]
} -result {2 1 1}

test missing-netlist "a missing netlist ends with an error" -body {
    list [catch {neutral_cells ihp-sg13g2 [file join $folder none.spice]}] 
} -result 1

test garbled-netlist "a garbled line ends with an error" -body {
    set copy [file join $folder garbled.spice]
    set handle [open $copy w]
    puts $handle ".subckt cell a b\nXM1 a w=1u b sg13_lv_nmos\n.ends cell"
    close $handle
    list [catch {neutral_cells ihp-sg13g2 $copy} message] $message
} -result {1 {unparsed line: XM1 a w=1u b sg13_lv_nmos}}

# Drawing in tclsh must follow the kit that alo::kit sets
test current-kit "a generator called without -kit draws on the current kit" -body {
    alo::kit ihp-sg13g2
    alo::cap_unit -c 60f -name cap_current
    alo::kit sky130A
    list [file exists [file join $alo::build ihp-sg13g2 mag cap_current.mag]] \
        [file exists [file join $alo::build sky130A mag cap_current.mag]]
} -result {1 0}

# Read a generated file without the timestamps that Magic writes
proc view_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regsub -all -line {^timestamp \d+$} $text {}]
}

# Drawing in Magic with the kit's magicrc must give the files that tclsh gives
foreach kit {sky130A ihp-sg13g2} {
    test magic-shell-$kit "a switch cell drawn inside Magic on $kit equals the one drawn from tclsh" -body {
        set shell [file join $folder shell_$kit]
        set script [file join $folder shell_$kit.tcl]
        set handle [open $script w]
        puts $handle [list lappend ::auto_path [file join $repository tcl]]
        puts $handle "package require alocap"
        puts $handle [list set alo::build $shell]
        puts $handle [list alo::kit $kit]
        puts $handle "alo::bridge_switch -bit 3 -unit 40f -name shell_switch"
        puts $handle "quit -noprompt"
        close $handle
        puts "kits: drawing a switch cell inside Magic on $kit"
        exec magic -dnull -noconsole -rcfile [file join [alo::fact $kit pdk_path] [alo::fact $kit magic rcfile_rel]] $script 2>@1
        alo::bridge_switch -kit $kit -bit 3 -unit 40f -name shell_switch
        set differ {}
        foreach view {mag/shell_switch.mag spice/shell_switch.spice xschem/shell_switch.sch} {
            if {[view_text [file join $shell $kit $view]] ne [view_text [file join $alo::build $kit $view]]} {
                lappend differ $view
            }
        }
        set differ
    } -result {}
}

file delete -force $folder
cleanupTests
