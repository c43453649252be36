# SAR decision loops

namespace eval alo::cal {}

# Raw code of the Vcm-based sequence, one decision more than there are weights
# The residue is the sampled input less the DAC moves so far, in the units of
# the weights, and a decision of 1 moves the next bit to vrefp. A list down
# gives each bit's step to vrefn where it differs from its step to vrefp.
proc alo::cal::sar_vcm {weights input {down {}}} {
    if {$down eq ""} {
        set down $weights
    } elseif {[llength $down] != [llength $weights]} {
        error "sar_vcm: [llength $weights] steps up against [llength $down] steps down"
    }
    set code 0
    set residue $input
    foreach up $weights step $down {
        if {$residue > 0} {
            set code [expr {($code << 1) | 1}]
            set residue [expr {$residue - $up}]
        } else {
            set code [expr {$code << 1}]
            set residue [expr {$residue + $step}]
        }
    }
    return [expr {($code << 1) | ($residue > 0)}]
}

# Raw code of conventional switching, one decision per weight
proc alo::cal::sar_conventional {weights input} {
    set code 0
    set residue $input
    foreach weight $weights {
        set code [expr {$code << 1}]
        if {$residue >= $weight} {
            set code [expr {$code | 1}]
            set residue [expr {$residue - $weight}]
        }
    }
    return $code
}

# Weights at X per volt of each bottom plate, MSB first, from the capacitances
# msb and lsb hold one capacitance per bit, MSB first. The termination unit
# counts in C_LS, C_PB sits at B and C_PA at X.
proc alo::cal::bridge_weights {msb lsb termination ca cpb {cpa 0.0}} {
    set c_ms [tcl::mathop::+ 0.0 {*}$msb]
    set c_ls [expr {[tcl::mathop::+ 0.0 {*}$lsb] + $termination}]
    set node_x [expr {$c_ms + $cpa + $ca}]
    set node_b [expr {$c_ls + $cpb + $ca}]
    set determinant [expr {$node_x * $node_b - $ca * $ca}]
    if {$determinant <= 0} {
        error "bridge_weights: the capacitances give no solution (determinant $determinant)"
    }
    set weights {}
    foreach capacitance $msb {
        lappend weights [expr {$capacitance * $node_b / $determinant}]
    }
    foreach capacitance $lsb {
        lappend weights [expr {$capacitance * $ca / $determinant}]
    }
    return $weights
}

# Weights of the MSB array, the first of the list; the last lsb_bits - 1 are the LSB array's
proc alo::cal::msb_weights {weights lsb_bits} {
    return [lrange $weights 0 end-[expr {$lsb_bits - 1}]]
}

# MSB unit over LSB-array unit, from the mean unit weight of each array
proc alo::cal::unit_ratio {weights lsb_bits} {
    set msb [msb_weights $weights $lsb_bits]
    set lsb [lrange $weights [llength $msb] end]
    set msb_units [expr {(1 << [llength $msb]) - 1}]
    set lsb_units [expr {(1 << [llength $lsb]) - 1}]
    return [expr {[tcl::mathop::+ 0.0 {*}$msb] / $msb_units / ([tcl::mathop::+ 0.0 {*}$lsb] / $lsb_units)}]
}

# Width of one output code in the units of the weights: an MSB segment holds
# two MSB-unit steps and maps to 2^(n-1-k) output codes
proc alo::cal::code_width {weights lsb_bits {out_bits 11}} {
    set msb [msb_weights $weights $lsb_bits]
    set msb_bits [llength $msb]
    set unit [expr {[tcl::mathop::+ 0.0 {*}$msb] / ((1 << $msb_bits) - 1)}]
    return [expr {2.0 * $unit / (1 << ($out_bits - $msb_bits))}]
}
