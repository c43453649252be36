# Linearity figures from measured weights

namespace eval alo::cal {}

# Read the weights, the carry codes and the steps that the linearity bench writes
# Every line is "name = number" or a comment that begins with #. The file must
# hold weight_10 to weight_0, all positive, and carry_low and carry_high, each once.
# The bench also writes each bit's step up to vrefp (up_10 to up_0) and down to
# vrefn (down_10 to down_0), returned as up and down where the file holds all of
# them; files of earlier runs hold none.
proc alo::cal::read_weights {path {count 11}} {
    if {![file readable $path]} {
        error "weights: no readable file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "weights: line $number of $path is not 'name = number': '$line'"
        }
        if {[dict exists $values $name]} {
            error "weights: $name is given twice in $path"
        }
        dict set values $name $value
    }

    set weights {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        if {![dict exists $values weight_$bit]} {
            error "weights: $path lacks weight_$bit"
        }
        set weight [dict get $values weight_$bit]
        if {$weight <= 0} {
            error "weights: weight_$bit in $path is $weight, not positive"
        }
        lappend weights $weight
    }
    foreach name {carry_low carry_high} {
        if {![dict exists $values $name]} {
            error "weights: $path lacks $name"
        }
    }
    set result [dict create weights $weights carry_low [dict get $values carry_low] \
        carry_high [dict get $values carry_high]]
    set given [llength [lsearch -all -regexp [dict keys $values] {^(up|down)_[0-9]+$}]]
    if {$given == 0} {
        return $result
    }
    foreach side {up down} {
        set steps {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            if {![dict exists $values ${side}_$bit]} {
                error "weights: $path holds steps but lacks ${side}_$bit"
            }
            set step [dict get $values ${side}_$bit]
            if {$step <= 0} {
                error "weights: ${side}_$bit in $path is $step, not positive"
            }
            lappend steps $step
        }
        dict set result $side $steps
    }
    if {$given != 2 * $count} {
        error "weights: $path holds steps of bits other than $count to 0"
    }
    return $result
}

# Weights of flips from vrefn to vrefp, the mean of each bit's steps up and down
proc alo::cal::flip_weights {up down} {
    if {[llength $up] != [llength $down]} {
        error "flip_weights: [llength $up] steps up against [llength $down] steps down"
    }
    return [lmap step_up $up step_down $down {expr {($step_up + $step_down) / 2.0}}]
}

# Mid-scale carry step, measured and as the single-bit weights predict it, in output codes
# At M = 31 the MSB bit sits at vrefn and the other MSB-array bits at vrefp,
# and M = 32 swaps every one of them, so the weights predict a step of
# 2 (w_MSB - the sum of the other MSB-array weights).
proc alo::cal::carry_step {weights carry_low carry_high {lsb_bits 6}} {
    set msb [msb_weights $weights $lsb_bits]
    set predicted [expr {2.0 * ([lindex $msb 0] - [tcl::mathop::+ 0.0 {*}[lrange $msb 1 end]])}]
    set measured [expr {$carry_high - $carry_low}]
    set width [code_width $weights $lsb_bits]
    return [dict create measured [expr {$measured / $width}] predicted [expr {$predicted / $width}] \
        error [expr {abs($measured - $predicted) / $width}]]
}

# HBRM and the static figures of the calibrated output for one set of weights
# A stored Q7.9 word given as -stored replaces the die's own HBRM. With -down,
# weights are the steps to vrefp and -down the steps to vrefn, and the loop
# takes each decision's own step; frac(Q) comes from their mean, the flips.
proc alo::cal::evaluate {weights args} {
    set options [engine_options alo::cal::evaluate $args {-seed 1 -noise 0.1 -mapping clamped -out_bits 11 -stored {} -down {}}]
    set stored [dict get $options -stored]
    set down [dict get $options -down]
    set options [dict remove $options -stored -down]
    set flips $weights
    if {$down ne ""} {
        set flips [flip_weights $weights $down]
    }
    if {$stored eq ""} {
        set engine [dict remove $options -seed -noise -mapping -out_bits]
        set calibration [hbrm [hbrm_input $weights {*}[dict remove $options -mapping] -down $down] {*}$engine]
    } else {
        set calibration [word [alo::integer -stored $stored 1 65535] [dict get $options -lsb]]
    }
    set s [dict get $calibration s]
    set bits [dict get $options -bits]
    set lsb_bits [dict get $options -lsb]
    set out_bits [dict get $options -out_bits]
    switch -- [dict get $options -mapping] {
        clamped { set mapping [list alo::cal::output_at $s $bits $lsb_bits $out_bits] }
        plain { set mapping [list alo::cal::output_plain_at $s $bits $lsb_bits $out_bits] }
        default { error "-mapping: '[dict get $options -mapping]' is not a mapping (known: clamped, plain)" }
    }
    set figures [static_figures [map_runs [ramp $weights 72 $out_bits $down] $mapping]]
    set q [unit_ratio $flips $lsb_bits]
    return [dict merge $figures $calibration [dict create q $q frac_q [expr {$q - floor($q)}]]]
}

# Mappings with the raw code last, for map_runs
proc alo::cal::output_at {s bits lsb_bits out_bits raw} {
    return [output $raw $s $bits $lsb_bits $out_bits]
}
proc alo::cal::output_plain_at {s bits lsb_bits out_bits raw} {
    return [output_plain $raw $s $bits $lsb_bits $out_bits]
}
