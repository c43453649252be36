# DAC sizing

namespace eval alo::dac {
    variable timing {bits 11 settle_ns 5.0 sample_ns 20.0 margin 1.5 sample_margin 1.2 vin_share 0.4}
}

# Ideal attenuation capacitor for an LSB array of i bits
proc alo::dac::ca_ideal {unit lsb_bits} {
    set steps [expr {2.0 ** $lsb_bits}]
    return [expr {$steps / ($steps - 1.0) * $unit}]
}

# Drawn Ca against the ideal one
proc alo::dac::alpha {ca unit lsb_bits} {
    return [expr {double($ca) / [ca_ideal $unit $lsb_bits]}]
}

# Check an -alpha value and return it as a number
proc alo::dac::check_alpha {text} {
    set value [alo::value -alpha $text]
    if {$value < 1.0} {
        error "-alpha: '$text' must be 1 or more, because below 1 the LSB array can't span one MSB unit step"
    }
    return $value
}

# Ratio margin r from the capacitances
proc alo::dac::margin_exact {lsb_bits ca c_ls c_pb} {
    return [expr {2.0 ** $lsb_bits * $ca / ($ca + $c_ls + $c_pb)}]
}

# Ratio margin r to first order in C_PB/C_LS
proc alo::dac::margin_first_order {alpha cpb_ratio} {
    return [expr {double($alpha) / (1.0 + $cpb_ratio)}]
}

# MSB-array unit step over LSB-array unit step
proc alo::dac::step_ratio {lsb_bits alpha cpb_ratio} {
    set steps [expr {2.0 ** $lsb_bits}]
    return [expr {1.0 + ($steps - 1.0) * (1.0 + $cpb_ratio) / $alpha}]
}

# Ca over the unit by the kit's MIM model at a given edge term
proc alo::dac::ca_ratio {width length unit_side edge_um} {
    set w [expr {$width / 1000.0 + $edge_um}]
    set l [expr {$length / 1000.0 + $edge_um}]
    set s [expr {$unit_side / 1000.0 + $edge_um}]
    return [expr {$w * $l / ($s * $s)}]
}

# Drawn Ca rectangle with the unit's perimeter-to-area ratio
proc alo::dac::ca_shape {kit ca unit_side_nm} {
    set density [alo::fact $kit mim density_f_um2]
    set edge [alo::fact $kit mim edge_um]
    set low [alo::fact $kit mim side_min_um]
    set high [alo::fact $kit mim side_max_um]
    set femto [format %.2f [expr {$ca * 1e15}]]

    # Solve for the model sides W = w + edge and L = l + edge
    set area [expr {$ca / $density}]
    set side [expr {$unit_side_nm / 1000.0 + $edge}]
    set sum [expr {2.0 * $area / $side}]
    set discriminant [expr {$sum * $sum - 4.0 * $area}]
    if {$discriminant < 0} {
        error "-alpha: Ca of $femto fF is below the unit, so no rectangle has the unit's perimeter-to-area ratio"
    }
    set short [expr {($sum - sqrt($discriminant)) / 2.0 - $edge}]

    # Clamp the short side and give the area to the long side
    set width [snap [expr {max($short, $low) * 1000.0}]]
    set length [snap [expr {($area / ($width / 1000.0 + $edge) - $edge) * 1000.0}]]
    if {$length < $width} {
        error "-alpha: Ca of $femto fF needs a side under the kit's $low um minimum"
    }
    if {$length > $high * 1000.0} {
        error "-alpha: Ca of $femto fF needs a [expr {$length / 1000.0}] um side, over the kit's $high um maximum"
    }

    # Report d(Ca/C)/d(edge) over Ca/C, per um
    set w [expr {$width / 1000.0 + $edge}]
    set l [expr {$length / 1000.0 + $edge}]
    set drift [expr {1.0 / $w + 1.0 / $l - 2.0 / $side}]
    return [list $width $length $drift]
}

# Worst R x W of a switch over the recorded corners, in ohm um
proc alo::dac::switch_ohm_um {kit role} {
    if {![dict exists [alo::kit_facts $kit] switch ohm_um $role]} {
        error "-kit: $kit has no measured switch resistance '$role' (key switch ohm_um in its kit file)"
    }
    set table [alo::fact $kit switch ohm_um $role]
    if {[llength $table] == 0 || [llength $table] % 2} {
        error "-kit: switch resistance '$role' of $kit must be pairs of temperature and R x W, not '$table'"
    }
    set worst 0.0
    foreach {celsius value} $table {
        if {![string is double -strict $celsius] || ![string is double -strict $value] || $value <= 0} {
            error "-kit: switch resistance '$role' of $kit at '$celsius' C is '$value', not a positive R x W in ohm um"
        }
        set worst [expr {max($worst, $value)}]
    }
    return $worst
}

# Gate of the kit file that draws a role: the vin gates are the mid-supply gate
# (mid_gate), and the vcm and top-plate gates, which pass vcm only, are the kit's
# vcm_gate where it names one and the mid-supply gate where it does not
proc alo::dac::gate_of {kit role} {
    switch -- $role {
        vin { return mid_gate }
        vcm - top {
            if {[dict exists [alo::kit_facts $kit] switch vcm_gate]} {
                return vcm_gate
            }
            return mid_gate
        }
        default { error "internal: '$role' is not a gate (known: vin, vcm, top)" }
    }
}

# Drawn lengths of a gate pair of the kit file (mid_gate or vcm_gate), by device kind, in um
proc alo::dac::gate_lengths {kit gate} {
    set pair [alo::fact $kit switch $gate]
    set label [dict get {mid_gate mid-supply vcm_gate vcm} $gate]
    set lengths {}
    foreach key {ln lp} side {nmos pmos} {
        if {![dict exists $pair $key]} {
            error "-kit: $kit has no length of the $label [dict get $pair $side] (key switch $gate $key in its kit file)"
        }
        set length [dict get $pair $key]
        set least [alo::fact $kit devices [dict get $pair $side] lmin]
        if {![string is double -strict $length] || $length < $least} {
            error "-kit: $label gate length $key of $kit is '$length', not a length of at least $least um"
        }
        dict set lengths $side $length
    }
    return $lengths
}

# Time constants to settle a step to 0.5 LSB, with the share of the error that reaches X
proc alo::dac::settle_steps {bits {coupling 1.0}} {
    return [expr {log(2.0 ** ($bits + 1) * $coupling)}]
}

# Split a total width into fingers no wider than the maximum, at the kind's least length unless one is given
proc alo::dac::fingers {kit kind total {length {}}} {
    set finger_max_um [alo::fact $kit switch finger_max_um]
    set wmin [alo::fact $kit devices $kind wmin]
    set total [expr {max($wmin, $total)}]
    set count [expr {int(ceil($total / $finger_max_um - 1e-9))}]

    # Round each finger up so that the drawn total never falls short
    set width [expr {ceil($total / $count * 100.0 - 1e-6) / 100.0}]
    set width [expr {max($wmin, $width)}]
    if {$length eq ""} {
        set length [alo::fact $kit devices $kind lmin]
    }
    return [dict create kind $kind w $width l $length fingers $count]
}

# Per-unit widths of the bottom-plate switches, in um
proc alo::dac::unit_widths {kit unit} {
    variable timing
    set steps [settle_steps [dict get $timing bits]]
    set margin [dict get $timing margin]
    set settle_ns [dict get $timing settle_ns]
    set sample_ns [dict get $timing sample_ns]
    set sample_margin [dict get $timing sample_margin]
    set vin_share [dict get $timing vin_share]

    # Every switch in the step loop gets the same per-unit resistance, so every bit has the same time constant
    set step_ohm [expr {$settle_ns * 1e-9 / ($steps * $margin * $unit)}]
    set sample_ohm [expr {$vin_share * $sample_ns * 1e-9 / ($steps * $sample_margin * $unit)}]
    return [dict create \
        vin [expr {[switch_ohm_um $kit mid_gate] / $sample_ohm}] \
        vcm [expr {[switch_ohm_um $kit [gate_of $kit vcm]] / $step_ohm}] \
        vrefp [expr {[switch_ohm_um $kit vrefp] / $step_ohm}] \
        vrefn [expr {[switch_ohm_um $kit vrefn] / $step_ohm}]]
}

# Capacitance on a bit's bottom plate besides its MIM, from the switch widths drawn on it
# The kit's two figures are a fit to the plates of an extracted DAC: a load per um of
# switch width (junction, overlap and the wiring of the fingers) and the route's own.
proc alo::dac::plate_load {kit sizes} {
    if {![dict exists [alo::kit_facts $kit] switch plate width_f_um] || ![dict exists [alo::kit_facts $kit] switch plate route_f]} {
        error "-kit: $kit has no bottom-plate load (keys switch plate width_f_um and route_f in its kit file)"
    }
    set per_um [alo::fact $kit switch plate width_f_um]
    set route [alo::fact $kit switch plate route_f]
    set width 0.0
    dict for {device size} $sizes {
        set width [expr {$width + [total_width $size]}]
    }
    return [expr {$per_um * 1e-15 * $width + $route}]
}

# Widening of each reference switch over the settling rule, from the kit file's switch hold
# A plate held at a reference loses the off current of its vin and vcm gates through
# that reference's switch, and at the fast corner the drop makes its step from vcm
# differ from the other reference's (doc/study.md, section Holding a plate at its
# reference), so a kit whose off current is large widens that switch.
proc alo::dac::hold_factors {kit} {
    if {![dict exists [alo::kit_facts $kit] switch hold]} {
        error "-kit: $kit has no widening of its reference switches (key switch hold in its kit file)"
    }
    set hold [alo::fact $kit switch hold]
    set factors {}
    foreach reference {vrefp vrefn} {
        if {![dict exists $hold $reference]} {
            error "-kit: $kit has no widening of its $reference switch (key switch hold $reference in its kit file)"
        }
        set factor [dict get $hold $reference]
        if {![string is double -strict $factor] || $factor < 1.0} {
            error "-kit: widening of the $reference switch of $kit is '$factor', not a number of 1 or more"
        }
        dict set factors $reference $factor
    }
    return $factors
}

# Switch devices of one bit for a plate load of ratio times its MIM
# The reference switch swings the plate's load with the bit, so its width is raised
# by 1 + 2 ratio, which keeps its part of the step's time constant, and then by the
# kit's widening for the hold (hold_factors).
proc alo::dac::bit_sizes {kit unit weight ratio} {
    if {![string is double -strict $ratio] || $ratio < 0} {
        error "bit_sizes: plate load ratio '$ratio' must be a number of 0 or more"
    }
    set widths [unit_widths $kit $unit]
    set hold [hold_factors $kit]
    set reference [expr {1.0 + 2.0 * $ratio}]
    set devices {}
    foreach role {vin vcm} {
        set gate [gate_of $kit $role]
        set lengths [gate_lengths $kit $gate]
        foreach side {nmos pmos} suffix {n p} {
            lappend devices ${role}_$suffix [alo::fact $kit switch $gate $side] [dict get $lengths $side] $role 1.0
        }
    }
    set sizes {}
    foreach {device kind length role scale} [list {*}$devices \
        vrefp pmos {} vrefp [expr {$reference * [dict get $hold vrefp]}] \
        vrefn nmos {} vrefn [expr {$reference * [dict get $hold vrefn]}]] {
        dict set sizes $device [fingers $kit $kind [expr {[dict get $widths $role] * $weight * $scale}] $length]
    }
    return $sizes
}

# Plate load ratio and switch devices of one bit, sized against each other
# The reference switches add to the load they are sized for, so the sizing is
# repeated from a ratio of 0 until the drawn devices stop changing.
proc alo::dac::plate_sizing {kit unit weight} {
    set sizes [bit_sizes $kit $unit $weight 0.0]
    for {set pass 0} {$pass < 50} {incr pass} {
        set ratio [expr {[plate_load $kit $sizes] / ($weight * $unit)}]
        set next [bit_sizes $kit $unit $weight $ratio]
        if {$next eq $sizes} {
            return [dict create ratio $ratio sizes $sizes]
        }
        set sizes $next
    }
    error "internal: the switch sizing of weight $weight did not settle in 50 passes"
}

# Switch devices of one bit, scaled by its weight in units
proc alo::dac::switch_sizes {kit unit weight} {
    return [dict get [plate_sizing $kit $unit $weight] sizes]
}

# Top-plate gate of a node that carries a number of units
proc alo::dac::top_switch_sizes {kit unit units {coupling 1.0}} {
    variable timing
    set bits [dict get $timing bits]
    set margin [dict get $timing sample_margin]
    set sample_ns [dict get $timing sample_ns]
    set vin_share [dict get $timing vin_share]

    # Give the node what is left of the sampling time after the vin gates
    set tau [expr {$sample_ns * 1e-9 / ([settle_steps $bits $coupling] * $margin)}]
    set vin_tau [expr {$vin_share * $sample_ns * 1e-9 / ([settle_steps $bits] * $margin)}]
    if {$tau <= $vin_tau} {
        error "top_switch_sizes: the vin gates use the whole sampling time"
    }
    set ohm [expr {($tau - $vin_tau) / ($units * $unit)}]
    set gate [gate_of $kit top]
    set total [expr {[switch_ohm_um $kit $gate] / $ohm}]
    set lengths [gate_lengths $kit $gate]
    set sizes {}
    foreach device {top_n top_p} side {nmos pmos} {
        set kind [alo::fact $kit switch $gate $side]
        dict set sizes $device [fingers $kit $kind $total [dict get $lengths $side]]
    }
    return $sizes
}

# Sampling margin of one plate's vin gates in series with the top-plate gate of a node
# The node of some units settles through its top-plate gate after the plate's vin gates
# of one weight, with the share of its error that reaches X, as the sizing rule counts it.
proc alo::dac::sample_margin {kit unit weight vin_n top_n units {coupling 1.0}} {
    variable timing
    foreach {name size} [list vin $vin_n top $top_n] {
        if {![dict exists $size w] || ![dict exists $size fingers] || [total_width $size] <= 0} {
            error "sample_margin: the $name gate '$size' has no positive drawn width"
        }
    }
    set vin_tau [expr {[switch_ohm_um $kit mid_gate] / ([total_width $vin_n] / $weight) * $unit}]
    set top_tau [expr {[switch_ohm_um $kit [gate_of $kit top]] / [total_width $top_n] * $units * $unit}]
    set steps [settle_steps [dict get $timing bits] $coupling]
    return [expr {[dict get $timing sample_ns] * 1e-9 / ($steps * ($vin_tau + $top_tau))}]
}

# Fail when a plate's vin gates and a node's top-plate gate miss the sampling rule's margin
proc alo::dac::check_sampling {kit unit weight vin_n top_n units {coupling 1.0}} {
    variable timing
    set margin [sample_margin $kit $unit $weight $vin_n $top_n $units $coupling]
    set least [dict get $timing sample_margin]
    if {$margin < $least * (1.0 - 1e-9)} {
        error [format "the vin gates of weight %s and the top-plate gate of %s units settle the sample with a margin of %.3f, below %s" \
            $weight $units $margin $least]
    }
    return $margin
}
