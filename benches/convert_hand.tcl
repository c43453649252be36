# Hand figures of the convert bench
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap

namespace eval hand {
    # Input shares of the bench's conversions, and those that are converted
    # The first and last only sample and hold, for the acquisition figure.
    variable shares {0.5 0 6/7 1 0.5}
    variable spread {1 2 3}
}

# R x W of one switch of the kit file at one temperature, in ohm um
proc hand::ohm_um {kit role celsius} {
    set table [alo::fact $kit switch ohm_um $role]
    if {![dict exists $table $celsius]} {
        error "-kit: $kit has no R x W of $role at $celsius C (it has [join [dict keys $table] {, }])"
    }
    return [dict get $table $celsius]
}

# Time to settle the MSB step to 0.5 LSB from the switches' R x W at one temperature
# The stepped plate charges through its reference switch, and the other plates
# hold X through their vcm gates. With about 32 units on each side the loop is
# one pole of tau_ref (1/2 + k) + tau_vcm / 2, where k is the plate's own
# parasitic capacitance over its MIM, which swings with it through the
# reference switch. The time constants are those of bit 10's drawn switches
# per unit.
proc hand::settle {kit unit celsius {plate_ratio 0.0}} {
    set sizes [alo::dac::switch_sizes $kit $unit 32]
    set taus {}
    foreach role [list vrefp vrefn [alo::dac::gate_of $kit vcm]] name {vrefp vrefn vcm} device {vrefp vrefn vcm_n} {
        dict set taus $name [expr {[ohm_um $kit $role $celsius] / ([alo::dac::total_width [dict get $sizes $device]] / 32.0) * $unit}]
    }
    set share [expr {0.5 + $plate_ratio}]
    set up [expr {[dict get $taus vrefp] * $share + [dict get $taus vcm] / 2.0}]
    set down [expr {[dict get $taus vrefn] * $share + [dict get $taus vcm] / 2.0}]
    set steps [expr {log(1024.0)}]
    return [dict create tau_up_ns [expr {$up * 1e9}] tau_down_ns [expr {$down * 1e9}] \
        settle_ns [expr {max($up, $down) * $steps * 1e9}]]
}

# Acquisition error of a sample after full scale, from the switches' R x W at one temperature
# Bit 10's plate follows the input through its vin gates while X is held through the gate at
# X, so the sample settles as one pole of their time constants in series, as the sizing rule
# counts it. Every MSB plate moves by half the supply, and X sees 63 units of that against the
# MSB step of 32 units from vcm to a reference, which is 512 LSB.
proc hand::acquire {kit unit celsius} {
    set vin [alo::dac::total_width [dict get [alo::dac::switch_sizes $kit $unit 32] vin_n]]
    set top [alo::dac::total_width [dict get [alo::dac::top_switch_sizes $kit $unit 64] top_n]]
    set tau [expr {[ohm_um $kit mid_gate $celsius] / ($vin / 32.0) * $unit \
        + [ohm_um $kit [alo::dac::gate_of $kit top] $celsius] / $top * 64 * $unit}]
    set sample [expr {[dict get $alo::dac::timing sample_ns] * 1e-9}]
    return [dict create tau_sample_ns [expr {$tau * 1e9}] acquire_lsb [expr {63.0 / 32.0 * 512 * exp(-$sample / $tau)}]]
}

# Capacitances of the ideal bridge DAC, node pairs with their values
# Each plate may carry a parasitic capacitance to ground, as a share of its units.
proc hand::network {unit alpha cpb_ratio {plate_ratio 0.0}} {
    set pairs {}
    for {set bit 10} {$bit >= 5} {incr bit -1} {
        lappend pairs [list p$bit x [expr {2.0 ** ($bit - 5) * $unit}]]
        lappend pairs [list p$bit ground [expr {$plate_ratio * 2.0 ** ($bit - 5) * $unit}]]
    }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend pairs [list p$bit b [expr {2.0 ** $bit * $unit}]]
        lappend pairs [list p$bit ground [expr {$plate_ratio * 2.0 ** $bit * $unit}]]
    }
    lappend pairs [list term b $unit]
    lappend pairs [list x b [expr {$alpha * 32.0 / 31.0 * $unit}]]
    lappend pairs [list b ground [expr {$cpb_ratio * 32.0 * $unit}]]
    return $pairs
}

# Move the driven nodes to new levels, solve the floating ones, and add each source's energy
# A state maps every node to {source level}, or to "float". At most two nodes float.
proc hand::move {pairs voltages state energy} {
    set old $voltages
    set floating [dict keys [dict filter $state value float]]
    dict for {node drive} $state {
        if {$drive ne "float"} {
            dict set voltages $node [lindex $drive 1]
        }
    }

    # Keep the charge of a floating node: sum of C (V_node - V_other) is unchanged
    if {[llength $floating]} {
        set matrix {}
        set right {}
        foreach node $floating {
            set row [lmap other $floating {expr 0.0}]
            set sum 0.0
            foreach pair $pairs {
                lassign $pair first second value
                if {$node ni [list $first $second]} {
                    continue
                }
                set other [expr {$first eq $node ? $second : $first}]
                set position [lsearch -exact $floating $node]
                lset row $position [expr {[lindex $row $position] + $value}]
                set sum [expr {$sum + $value * ([dict get $old $node] - [dict get $old $other])}]
                if {[set index [lsearch -exact $floating $other]] >= 0} {
                    lset row $index [expr {[lindex $row $index] - $value}]
                } else {
                    set sum [expr {$sum + $value * [dict get $voltages $other]}]
                }
            }
            lappend matrix $row
            lappend right $sum
        }
        if {[llength $floating] > 2} {
            error "hand::move solves at most two floating nodes, not [llength $floating]"
        }
        if {[llength $floating] == 1} {
            dict set voltages [lindex $floating 0] [expr {[lindex $right 0] / [lindex $matrix 0 0]}]
        } else {
            lassign [lindex $matrix 0] a b
            lassign [lindex $matrix 1] c d
            lassign $right e f
            set determinant [expr {$a * $d - $b * $c}]
            dict set voltages [lindex $floating 0] [expr {($e * $d - $b * $f) / $determinant}]
            dict set voltages [lindex $floating 1] [expr {($a * $f - $e * $c) / $determinant}]
        }
    }

    # Charge into each driven node is drawn from its source at the source's level
    foreach pair $pairs {
        lassign $pair first second value
        foreach node [list $first $second] other [list $second $first] {
            set drive [dict get $state $node]
            if {$drive eq "float"} {
                continue
            }
            set charge [expr {$value * (([dict get $voltages $node] - [dict get $voltages $other])
                - ([dict get $old $node] - [dict get $old $other]))}]
            lassign $drive source level
            set before [expr {[dict exists $energy $source] ? [dict get $energy $source] : 0.0}]
            dict set energy $source [expr {$before + $level * $charge}]
        }
    }
    return [list $voltages $energy]
}

# Mean energy from vrefp, vrefn and vcm per conversion of the bench's inputs
proc hand::energy {supply unit alpha cpb_ratio {plate_ratio 0.0}} {
    variable shares
    variable spread
    set pairs [network $unit $alpha $cpb_ratio $plate_ratio]
    set vcm [expr {$supply / 2.0}]
    set state [dict create ground {ground 0.0} term [list vcm $vcm]]
    set voltages [dict create ground 0.0 term $vcm x $vcm b $vcm]
    for {set bit 10} {$bit >= 0} {incr bit -1} {
        dict set voltages p$bit $vcm
    }
    set total 0.0
    set codes {}
    foreach share $shares conversion [lsearch -all [lrepeat [llength $shares] x] x] {
        set input [expr "$supply * $share"]
        set energy {}

        # Sample: MSB plates on the input, LSB plates on vcm, X and B on vcm
        dict set state x [list vcm $vcm]
        dict set state b [list vcm $vcm]
        for {set bit 10} {$bit >= 0} {incr bit -1} {
            dict set state p$bit [expr {$bit >= 5 ? [list vin $input] : [list vcm $vcm]}]
        }
        lassign [move $pairs $voltages $state $energy] voltages energy

        # Hold: X and B float, every plate to vcm
        dict set state x float
        dict set state b float
        for {set bit 10} {$bit >= 0} {incr bit -1} {
            dict set state p$bit [list vcm $vcm]
        }
        lassign [move $pairs $voltages $state $energy] voltages energy

        # Decide and move one bit after another, MSB first
        if {$conversion ni $spread} {
            continue
        }
        set code 0
        for {set bit 10} {$bit >= 0} {incr bit -1} {
            set decision [expr {[dict get $voltages x] < $vcm}]
            set code [expr {2 * $code + $decision}]
            dict set state p$bit [expr {$decision ? [list vrefp $supply] : [list vrefn 0.0]}]
            lassign [move $pairs $voltages $state $energy] voltages energy
        }
        lappend codes [expr {2 * $code + ([dict get $voltages x] < $vcm)}]
        foreach source {vrefp vrefn vcm} {
            if {[dict exists $energy $source]} {
                set total [expr {$total + [dict get $energy $source]}]
            }
        }
    }
    return [dict create energy_pj [expr {$total / [llength $spread] * 1e12}] codes $codes]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {
        if {[llength $argv] ni {5 6}} {
            error "usage: convert_hand.tcl KIT UNIT ALPHA CPB_RATIO SUPPLY ?PLATE_RATIO?"
        }
        lassign $argv kit unit alpha cpb_ratio supply plate_ratio
        if {$plate_ratio eq ""} {
            set plate_ratio 0.0
        }
        set unit [alo::value -unit $unit]
        foreach celsius {-40 125} {
            dict for {name value} [hand::settle $kit $unit $celsius $plate_ratio] {
                puts "$name at $celsius C = [format %.4g $value]"
            }
            dict for {name value} [hand::acquire $kit $unit $celsius] {
                puts "$name at $celsius C = [format %.4g $value]"
            }
        }
        set energy [hand::energy $supply $unit $alpha $cpb_ratio $plate_ratio]
        puts "energy_pj = [format %.4g [dict get $energy energy_pj]]"
        puts "codes = [dict get $energy codes]"
    } message]} {
        puts stderr "convert_hand: $message"
        exit 1
    }
}
