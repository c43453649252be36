# Linearity bench
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tests netlist_compare.tcl]

set kit sky130A
set netlist [file join $repository build $kit spice bridge_dac.spice]
set symbols [file join $repository build $kit xschem]
set schematic [file join $repository benches linearity.sch]
set folder [test_folder linearity]

# Junction and overlap capacitance of an off switch at B, per um of width
# These are hand estimates from the tt parameters of the kit's LVT models,
# with B at vcm (0.9 V) and the gate off, so every junction is 0.9 V reverse.
#   nfet_01v8_lvt (fF/um): cgdo 0.2393, LDD overlap cgdl 0.0231 x (1 - 1/sqrt(1 + 4 x 0.9/0.6)) = 0.0144,
#     gate-edge junction cjswgs 0.1795 x (1 + 0.9/0.7964)^-0.8 = 0.0980, in all 0.352 fF/um
#   pfet_01v8_lvt (fF/um): cgdo 0.0200, cgdl 0,
#     gate-edge junction cjswgs 0.2400 x (1 + 0.9/1.4338)^-0.9274 = 0.1528, in all 0.173 fF/um
#   drain area, when the netlist gives it: 1.21 x (1 + 0.9/0.7477)^-0.422 = 0.867 fF/um2 (n),
#     0.771 x (1 + 0.9/0.6587)^-0.336 = 0.577 fF/um2 (p)
#   drain sidewall away from the gate: 0.0322 fF/um (n), 0.0744 fF/um (p)
# The standard-Vt PMOS of the top-plate gates, from the tt parameters of
# sky130_fd_pr__pfet_01v8 (sw_func_psd_nw_cj = 0.0007408 / 7.3802e-4 = 1.0038):
#   cgdo 0.0525, cgdl 0.00955 x (1 - 1/sqrt(1 + 4 x 0.9/0.6)) = 0.0059,
#     cjswgs 0.2392 x 1.0038 x (1 + 0.9/1.4338)^-0.9274 = 0.1528, in all 0.211 fF/um
#   drain area 0.7408 x (1 + 0.9/0.6587)^-0.3463 = 0.550 fF/um2,
#     sidewall 0.0989 x 1.0038 x (1 + 0.9/0.7418)^-0.2978 = 0.0783 fF/um
set junctions {
    sky130_fd_pr__nfet_01v8_lvt {edge 0.3517 area 0.8669 side 0.0322}
    sky130_fd_pr__pfet_01v8_lvt {edge 0.1728 area 0.5772 side 0.0744}
    sky130_fd_pr__pfet_01v8 {edge 0.2112 area 0.5497 side 0.0783}
}

# Flatten a subcircuit into its kit devices, with nets named from the top
proc flatten {circuits cell nets prefix} {
    set map {}
    foreach port [dict get $circuits $cell ports] net $nets {
        dict set map $port $net
    }
    set devices {}
    dict for {name element} [dict get $circuits $cell elements] {
        set mapped [lmap net [dict get $element nets] {
            expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}
        }]
        set model [dict get $element model]
        if {[dict exists $circuits $model]} {
            lappend devices {*}[flatten $circuits $model $mapped "$prefix$name."]
        } else {
            lappend devices [dict create name $prefix$name model $model nets $mapped params [dict get $element params]]
        }
    }
    return $devices
}

# Take a device's multiplier, 1 when absent
proc multiplier {params} {
    set value 1.0
    foreach key {m mult mf} {
        if {[dict exists $params $key]} {
            set value [expr {$value * [dict get $params $key]}]
        }
    }
    return $value
}

# Compute the hand formula: Ca, C, C_PB and the margin from the schematic netlist
proc hand_figures {kit path} {
    global junctions
    if {![file exists $path]} {
        error "no schematic netlist at $path, build it with make"
    }
    set circuits [netlist_read $path]
    set devices [flatten $circuits bridge_dac [dict get $circuits bridge_dac ports] {}]

    # Size every MIM from the model's own formula
    set mim [alo::fact $kit mim model]
    set density [expr {[alo::fact $kit mim density_f_um2] * 1e15}]
    set edge [alo::fact $kit mim edge_um]
    set ca 0.0
    set units {top {} bridge {}}
    foreach device $devices {
        if {[dict get $device model] ne $mim} {
            continue
        }
        set params [dict get $device params]
        set value [expr {$density * ([dict get $params w] + $edge) * ([dict get $params l] + $edge) \
            * [multiplier $params]}]
        set plates [lsort [dict get $device nets]]
        if {$plates eq {bridge top}} {
            set ca [expr {$ca + $value}]
        } elseif {[lindex [dict get $device nets] 0] in {top bridge}} {
            dict lappend units [lindex [dict get $device nets] 0] $value
        }
    }
    set all [concat [dict get $units top] [dict get $units bridge]]
    if {![llength $all] || $ca == 0} {
        error "no MIM unit or no Ca found at X and B"
    }
    set unit [tcl::mathfunc::min {*}$all]
    if {[tcl::mathfunc::max {*}$all] - $unit > 1e-9 * $unit} {
        error "the units at X and B are not all the same size"
    }

    # Add the switch capacitance at B
    set cpb 0.0
    foreach device $devices {
        if {[dict get $device model] eq $mim} {
            continue
        }
        lassign [dict get $device nets] drain gate source
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            if {$net ne "bridge"} {
                continue
            }
            set model [dict get $device model]
            if {![dict exists $junctions $model]} {
                error "[dict get $device name] ($model) touches B and has no junction estimate"
            }
            set params [dict get $device params]
            set width [dict get $params w]
            set value [expr {[dict get $junctions $model edge] * $width}]
            if {[dict exists $params $area]} {
                set value [expr {$value + [dict get $junctions $model area] * [dict get $params $area]}]
            }
            if {[dict exists $params $perimeter]} {
                set value [expr {$value + [dict get $junctions $model side] * max([dict get $params $perimeter] - $width, 0)}]
            }
            set cpb [expr {$cpb + $value * [multiplier $params]}]
        }
    }

    set c_ls [expr {32 * $unit}]
    return [dict create unit $unit ca $ca cpb $cpb c_ls $c_ls \
        units_x [llength [dict get $units top]] units_b [llength [dict get $units bridge]] \
        alpha [expr {$ca / [alo::dac::ca_ideal $unit 5]}] cpb_ratio [expr {$cpb / $c_ls}] \
        margin [alo::dac::margin_exact 5 $ca $c_ls $cpb]]
}

# Netlist the bench schematic with xschem
proc netlist_bench {kit schematic symbols folder} {
    set rcfile [file join [alo::fact $kit pdk_path] [alo::fact $kit xschem rcfile_rel]]
    file mkdir [file join $::env(HOME) .xschem]
    file delete [file join $folder linearity.spice]
    exec env XSCHEM_USER_LIBRARY_PATH=$symbols \
        xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
        -o $folder --netlist_filename linearity.spice $schematic 2>@1
    return [file join $folder linearity.spice]
}

# Write the run deck: title, tt header, the DAC netlist, then the bench
# The xschem copy of bridge_dac is dropped, as signoff drops it, so that the
# included netlist is the one simulated.
proc run_deck {kit bench netlist folder} {
    if {![file exists $netlist]} {
        error "no schematic netlist at $netlist, build it with make"
    }
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle

    set lib [file join [alo::fact $kit pdk_path] [alo::fact $kit models lib]]
    set deck [list [lindex $lines 0] \
        ".lib $lib [alo::fact $kit models typical]" \
        ".param vdd=[alo::fact $kit supply nominal]" \
        ".temp 27" \
        ".include $netlist"]
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".subckt"} {
            set inside 1
        }
        if {!$inside} {
            lappend deck $line
        }
        if {$word eq ".ends"} {
            set inside 0
        }
    }

    set path [file join $folder run.spice]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    return $path
}

# Run ngspice in the deck's folder and return its log
proc simulate {deck} {
    set here [pwd]
    cd [file dirname $deck]
    try {
        catch {exec ngspice -b [file tail $deck] 2>@1} log
    } finally {
        cd $here
    }
    set handle [open [file join [file dirname $deck] run.log] w]
    puts $handle $log
    close $handle
    return $log
}

# Read one figure printed as "name = number", which must appear exactly once
proc figure {log name} {
    set values [regexp -all -inline -line "^$name\\s*=\\s*(.*)$" $log]
    if {![llength $values]} {
        error "$name is not printed"
    }
    if {[llength $values] > 2} {
        error "$name is printed [expr {[llength $values] / 2}] times"
    }
    set value [string trim [lindex $values 1]]
    if {![string is double -strict $value]} {
        error "$name is printed as '$value', not a number"
    }
    return $value
}

# Compare a figure with the hand value, failing outside a relative tolerance
proc agree {name value expected tolerance} {
    set deviation [expr {$value / $expected - 1.0}]
    if {abs($deviation) > $tolerance} {
        error [format "%s %.6g is %+.2f%% from the hand value %.6g, outside %g%%" \
            $name $value [expr {100 * $deviation}] $expected [expr {100 * $tolerance}]]
    }
    return 1
}

# Hand figures from the drawn sizes
puts "linearity: reading $netlist"
test netlist-1.1 {the schematic netlist of bridge_dac is built} -body {
    file exists $netlist
} -result 1

test netlist-1.2 {a missing schematic netlist ends with an error} -body {
    hand_figures $kit [file join $folder no_such.spice]
} -returnCodes error -match glob -result {no schematic netlist at *}

test hand-1.1 {X holds 64 units, B holds 32, and Ca joins them} -body {
    set hand [hand_figures $kit $netlist]
    puts [format "linearity: C %.3f fF, Ca %.3f fF, C_PB %.2f fF (%.3f%% of C_LS), alpha %.4f, margin %.5f" \
        [dict get $hand unit] [dict get $hand ca] [dict get $hand cpb] \
        [expr {100 * [dict get $hand cpb_ratio]}] [dict get $hand alpha] [dict get $hand margin]]
    list [dict get $hand units_x] [dict get $hand units_b] [expr {[dict get $hand ca] > 0}]
} -result {64 32 1}

# Bench deck at tt
puts "linearity: netlisting $schematic"
test deck-1.1 {xschem netlists the bench with bridge_dac as xdut} -body {
    set bench [netlist_bench $kit $schematic $symbols $folder]
    set handle [open $bench]
    set text [read $handle]
    close $handle
    regexp -line {^xdut top vin vrefp vrefn vcm sample p\[10\] } $text
} -result 1

test deck-1.2 {the deck runs at tt without an ngspice error} -body {
    set deck [run_deck $kit $bench $netlist $folder]
    puts "linearity: running $deck"
    set start [clock milliseconds]
    set log [simulate $deck]
    puts [format "linearity: the deck ran in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    regexp -all -line -inline {^.*(?:[Ee]rror|aborted|too small).*$} $log
} -result {}

test deck-1.3 {margin, cpb_ratio and alpha are printed once each} -body {
    foreach name {margin cpb_ratio alpha} {
        dict set measured $name [figure $log $name]
    }
    puts "linearity: measured $measured"
    dict size $measured
} -result 3

test deck-1.4 {weights.txt holds eleven weights, bit 10 first, the two carry codes and each bit's steps up and down} -body {
    set handle [open [file join $folder weights.txt]]
    set text [read $handle]
    close $handle
    set names [regexp -all -inline -line {^\w+(?= =)} $text]
    set values [lmap line [split [string trim $text] \n] {string is double -strict [lindex $line 2]}]
    list $names [lsort -unique $values]
} -result [list [concat [lmap bit {10 9 8 7 6 5 4 3 2 1 0} {set bit weight_$bit}] carry_low carry_high \
    [lmap bit {10 9 8 7 6 5 4 3 2 1 0} {set bit up_$bit}] [lmap bit {10 9 8 7 6 5 4 3 2 1 0} {set bit down_$bit}]] 1]

# The steps are taken against X with every plate at vcm and the flips against the
# bit's own state at vrefn, so their mean equals the flip only if both readings agree
test deck-1.6 {each bit's steps up and down average to its flip within 0.01%} -body {
    set stepped [alo::cal::read_weights [file join $folder weights.txt]]
    set worst 0.0
    foreach flip [dict get $stepped weights] mean [alo::cal::flip_weights [dict get $stepped up] [dict get $stepped down]] {
        set worst [expr {max($worst, abs($mean / $flip - 1.0))}]
    }
    puts [format "linearity: steps against flips within %.2e" $worst]
    expr {$worst < 1e-4}
} -result 1

test deck-1.7 {at tt each bit's step up is its step down within 0.1%} -body {
    set worst 0.0
    foreach up [dict get $stepped up] down [dict get $stepped down] {
        set worst [expr {max($worst, abs($up / $down - 1.0))}]
    }
    puts [format "linearity: steps up against down at tt within %.2e" $worst]
    expr {$worst < 1e-3}
} -result 1

test deck-1.5 {the post script prints each code figure once} -body {
    set post [exec tclsh [file join $repository benches linearity_post.tcl] $folder 2>@1]
    puts $post
    foreach name {missing_codes dnl_max inl_max reversals s_m frac_q carry_lsb carry_step_lsb} {
        dict set coded $name [figure $post $name]
    }
    list [dict get $coded missing_codes] [dict get $coded reversals]
} -result {0 0}

# Measured against the hand formula
test margin-1.1 {margin agrees with 32 Ca/(Ca + C_LS + C_PB) within 1%} -body {
    agree margin [dict get $measured margin] [dict get $hand margin] 0.01
} -result 1

test margin-1.2 {a hand value 1.1% higher fails the 1% check} -body {
    agree margin [dict get $measured margin] [expr {[dict get $hand margin] * 1.011}] 0.01
} -returnCodes error -match glob -result {margin * outside 1%}

test alpha-1.1 {alpha agrees with drawn Ca over Ca_ideal within 1%} -body {
    agree alpha [dict get $measured alpha] [dict get $hand alpha] 0.01
} -result 1

test cpb-1.1 {cpb_ratio agrees with the hand junction estimate within 10%} -body {
    agree cpb_ratio [dict get $measured cpb_ratio] [dict get $hand cpb_ratio] 0.1
} -result 1

# Every MSB unit of the schematic is the same capacitor, so two unit steps,
# the mid-scale carry, are 32 output codes whatever C_PA and C_PB are.
test carry-1.1 {the carry step from M = 31 to M = 32 agrees with 32 LSB within 1%} -body {
    agree carry_lsb [dict get $coded carry_lsb] 32.0 0.01
} -result 1

test carry-1.2 {a hand value 2% lower fails the 1% check} -body {
    agree carry_lsb [dict get $coded carry_lsb] [expr {32.0 * 0.98}] 0.01
} -returnCodes error -match glob -result {carry_lsb * outside 1%}

test carry-1.3 {the single-bit weights predict that step within 0.25 LSB} -body {
    expr {[dict get $coded carry_step_lsb] <= 0.25}
} -result 1

# Figure reading
test figure-1.1 {a missing margin line fails} -body {
    figure "cpb_ratio = 5.9e-03\nalpha = 1.3" margin
} -returnCodes error -result {margin is not printed}

test figure-1.2 {a garbled margin line fails} -body {
    figure "margin = 1.28.2\nalpha = 1.3" margin
} -returnCodes error -result {margin is printed as '1.28.2', not a number}

test figure-1.3 {a margin printed twice fails} -body {
    figure "margin = 1.28\nmargin = 1.27" margin
} -returnCodes error -result {margin is printed 2 times}

cleanupTests
