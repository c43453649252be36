# Behavioural converter loop

namespace eval alo::cal {}

# Gaussian sample from the interpreter's generator
proc alo::cal::gauss {} {
    return [expr {sqrt(-2.0 * log(rand())) * cos(6.283185307179586 * rand())}]
}

# Lowest input whose raw code reaches a given code, by bisection on the monotonic loop
# down gives the steps to vrefn where they differ from the weights (sar_vcm).
proc alo::cal::input_at {weights code {down {}}} {
    set low [expr {-1.1 * [half_scale $weights]}]
    set high [expr {-$low}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[sar_vcm $weights $middle $down] >= $code} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Raw codes of a uniform random input with Gaussian noise, for HBRM
# The input is drawn over the window's span with a margin of four output codes
# and eight noise sigmas on each side, so inside the window it is the same as a
# full-scale uniform input. The stream stops once it holds enough codes in the
# window for every iteration.
# With -down, weights are the steps to vrefp and -down the steps to vrefn (sar_vcm).
proc alo::cal::hbrm_input {weights args} {
    set options [engine_options alo::cal::hbrm_input $args {-seed 1 -noise 0.1 -out_bits 11 -down {}}]
    dict with options {}
    alo::integer -seed ${-seed} 1 2147483646
    set noise [alo::value -noise ${-noise}]
    lassign [window ${-bits} ${-lsb} ${-offset}] start end

    set flips $weights
    if {${-down} ne ""} {
        set flips [flip_weights $weights ${-down}]
    }
    set width [code_width $flips ${-lsb} ${-out_bits}]
    set sigma [expr {$noise * $width}]
    set margin [expr {4.0 * $width + 8.0 * $sigma}]
    set low [expr {[input_at $weights $start ${-down}] - $margin}]
    set high [expr {[input_at $weights $end ${-down}] + $margin}]

    expr {srand(${-seed})}
    set need [expr {${-hits} * ${-iterations} * ($end - $start)}]
    set codes {}
    set inside 0
    while {$inside < $need} {
        set input [expr {$low + rand() * ($high - $low) + $sigma * [gauss]}]
        set code [sar_vcm $weights $input ${-down}]
        lappend codes $code
        if {$code >= $start && $code < $end} {
            incr inside
        }
    }
    return $codes
}
