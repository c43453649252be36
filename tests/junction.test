# Capacitance at the bridge node
source [file join [file dirname [file normalize [info script]]] common.tcl]
set runner [file join $repository benches junction.tcl]
set kit ihp-sg13g2

# PSP cards of sg13g2_moslv_parm.lib at mos_tt (every multiplier 1.0), in SI units.
# The overlap is eps0 3.9 lov / toxov per metre of width and cfrw is per um of width.
set cards {
    nmos {cjorbot 0.97636e-3 cjorsti 2.5279e-11 cjorgat 3.0e-11
          vbirbot 0.70829 vbirsti 0.79368 vbirgat 2.0
          pbot 0.31309 psti 0.27362 pgat 0.5424
          lov 29.423e-9 toxov 2.2404e-9 cfrw 2.0e-16}
    pmos {cjorbot 0.86306e-3 cjorsti 3.1915e-11 cjorgat 2.7474e-11
          vbirbot 0.7686 vbirsti 1.7036 vbirgat 1.399
          pbot 0.3618 psti 0.2548 pgat 0.6475
          lov 25.254e-9 toxov 1.9704e-9 cfrw 1.0e-16}
}

# Drain length z1 that sg13_lv_nmos and sg13_lv_pmos assume when a line carries no ad
set default_length 0.34e-6

# Run the runner in a tclsh of its own and return its exit code and output
proc run_runner {args} {
    set code [catch {exec [info nameofexecutable] $::runner {*}$args 2>@1} output]
    return [list $code $output]
}

# Take the runner's own message from a failed run
proc last_line {output} {
    set lines [split [string trim [string map {"child process exited abnormally" ""} $output]] \n]
    return [lindex $lines end]
}

# Read the fingers on b of one kind: count and width in metres
proc bridge_fingers {path kind} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set letter [string index $kind 0]
    set widths {}
    foreach line [split $text \n] {
        if {![regexp "^Xb_${letter}\\d+ b " $line]} {
            continue
        }
        if {[regexp -nocase {\m(ad|pd)=} $line]} {
            error "'$line' carries its own drain geometry, the hand figure assumes the model default"
        }
        if {![regexp {\mw=([0-9.]+)u\M} $line -> width]} {
            error "unparsed device line '$line'"
        }
        lappend widths $width
    }
    if {[llength $widths] == 0 || [llength [lsort -unique $widths]] != 1} {
        error "$path has no uniform Xb_$letter fingers ($widths)"
    }
    return [list [llength $widths] [expr {[lindex $widths 0] * 1e-6}]]
}

# Junction capacitance at a reverse bias, from area, STI-edge and gate-edge lengths
proc junction_capacitance {card area sti gate reverse} {
    dict with card {}
    set bottom [expr {$cjorbot * $area * (1 + $reverse / $vbirbot) ** -$pbot}]
    set side [expr {$cjorsti * $sti * (1 + $reverse / $vbirsti) ** -$psti}]
    set edge [expr {$cjorgat * $gate * (1 + $reverse / $vbirgat) ** -$pgat}]
    return [expr {$bottom + $side + $edge}]
}

# Overlap and outer fringe of the drain side at full oxide capacitance
proc overlap_capacitance {card width} {
    dict with card {}
    return [expr {8.854e-12 * 3.9 * $lov / $toxov * $width + $cfrw * $width / 1e-6}]
}

# Hand figures of one kind in fF: junction with the default geometry, junction as drawn, overlap
proc hand_figures {kind fingers width reverse} {
    set card [dict get $::cards $kind]

    # Apply the model default of one unshared drain per finger.
    # With swjuncap 3 the model takes pd less the gate edge as the STI edge.
    set length $::default_length
    set default [expr {$fingers * [junction_capacitance $card [expr {$width * $length}] \
        [expr {$width + 2 * $length}] $width $reverse]}]

    # Add up the drawn drains, shared ones inside the row and the last one at its end
    set rules [alo::fact $::kit rules]
    set inner [expr {([dict get $rules diffc_size] + 2 * [dict get $rules diffc_gate]) * 1e-9}]
    set outer [expr {([dict get $rules diffc_end] + [dict get $rules diffc_size] + [dict get $rules diffc_gate]) * 1e-9}]
    set drains [expr {($fingers + 1) / 2}]
    set ends [expr {$fingers % 2}]
    set shared [expr {$drains - $ends}]
    set area [expr {$width * ($shared * $inner + $ends * $outer)}]
    set sti [expr {$shared * 2 * $inner + $ends * (2 * $outer + $width)}]
    set drawn [junction_capacitance $card $area $sti [expr {$fingers * $width}] $reverse]

    set overlap [expr {$fingers * [overlap_capacitance $card $width]}]
    return [list default [expr {$default * 1e15}] drawn [expr {$drawn * 1e15}] overlap [expr {$overlap * 1e15}]]
}

# The hand figure takes the overlap at its full oxide value, while the model
# depletes the n+ and p+ overlap at the off-state bias, so the hand figure lands
# about 12% above the simulation. A 30% band leaves room for that and still
# fails a figure twice or half as large (100% over or 50% under).
proc agrees {simulated hand} {
    return [expr {abs($simulated / $hand - 1) < 0.30}]
}

set folder [test_folder junction]

# Draw the top-plate cell at the 60 fF unit of ihp-sg13g2
puts "junction: drawing bridge_switch_top on $kit"
alo::bridge_switch -kit $kit -bit top -unit 60f -alpha 1.3
set netlist [file join $alo::build $kit spice bridge_switch_top.spice]

test $kit-hand "$kit: c_b_ff at tt agrees with the hand figure within 30%" -body {
    puts "junction: simulating $kit at tt"
    set output [exec [info nameofexecutable] $runner $kit -corner tt -out [file join $folder $kit] -netlist $netlist 2>@stderr]
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(c_[bx]_ff) = ([0-9.]+)$} $line -> node value]} {
            error "unparsed runner line '$line'"
        }
        dict set figures $node $value
    }
    if {![dict exists $figures c_b_ff]} {
        error "no c_b_ff line in '$output'"
    }
    set simulated [dict get $figures c_b_ff]

    # Reverse-bias both drains by vcm, which is as far below vdd as above vss
    set reverse [expr {[alo::fact $kit supply nominal] / 2.0}]
    set totals {default 0 drawn 0 overlap 0}
    foreach kind {nmos pmos} {
        lassign [bridge_fingers $netlist $kind] fingers width
        set parts [hand_figures $kind $fingers $width $reverse]
        puts "junction: $kind $fingers x [format %.2f [expr {$width * 1e6}]] um, junction [format %.1f [dict get $parts default]] fF (drawn [format %.1f [dict get $parts drawn]] fF), overlap [format %.1f [dict get $parts overlap]] fF"
        foreach part {default drawn overlap} {
            dict set totals $part [expr {[dict get $totals $part] + [dict get $parts $part]}]
        }
    }
    set hand [expr {[dict get $totals default] + [dict get $totals overlap]}]
    set drawn [expr {[dict get $totals drawn] + [dict get $totals overlap]}]
    puts "junction: c_b_ff simulated $simulated fF, hand [format %.1f $hand] fF ([format %+.1f [expr {100 * ($simulated / $hand - 1)}]]%)"
    puts "junction: with the drawn drains the hand figure is [format %.1f $drawn] fF, the default junction is [format %.2f [expr {[dict get $totals default] / [dict get $totals drawn]}]] times the drawn one"
    agrees $simulated $hand
} -result 1

test $kit-hand-bound "$kit: a c_b_ff twice or half as large would be caught" -body {
    list [agrees [expr {2 * $simulated}] $hand] [agrees [expr {$simulated / 2}] $hand]
} -result {0 0}

test $kit-missing-netlist "$kit: a netlist that does not exist fails the runner" -body {
    lassign [run_runner $kit -out [file join $folder missing] -netlist [file join $folder no_such_netlist.spice]] code output
    puts "junction: $kit without a netlist: [last_line $output]"
    list $code [string match "*no_such_netlist.spice does not exist*" $output]
} -result {1 1}

test unknown-kit "a kit name that does not exist fails the runner and is named" -body {
    lassign [run_runner nokit -out [file join $folder nokit]] code output
    puts "junction: nokit: [last_line $output]"
    list $code [string match "*'nokit'*" $output]
} -result {1 1}

file delete -force $folder
cleanupTests
