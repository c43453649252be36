# HBRM calibration

namespace eval alo::cal {
    variable defaults {-bits 12 -lsb 6 -offset 10 -hits 20 -iterations 5}
}

# Check the engine's options and return them merged over the defaults
proc alo::cal::engine_options {command arguments {extra {}}} {
    variable defaults
    set options [alo::merge_options $command [dict merge $defaults $extra] $arguments]
    set bits [alo::integer -bits [dict get $options -bits] 2 30]
    alo::integer -lsb [dict get $options -lsb] 1 [expr {$bits - 1}]
    if {![string is integer -strict [dict get $options -offset]]} {
        error "-offset: '[dict get $options -offset]' must be a whole number"
    }
    alo::integer -hits [dict get $options -hits] 1 1000000
    alo::integer -iterations [dict get $options -iterations] 5 1000
    return $options
}

# Histogram window of raw codes, from start up to end (exclusive)
proc alo::cal::window {bits lsb_bits offset} {
    set size [expr {1 << $lsb_bits}]
    set start [expr {(1 << ($bits - 1)) + $offset}]
    set end [expr {$start + $size}]
    set last [expr {(1 << $bits) - 1}]
    if {$start < 0 || $end - 1 > $last} {
        error "-offset: the window $start to [expr {$end - 1}] lies outside the codes 0 to $last"
    }

    # Count the carries of the LSB part inside the window
    set carries [expr {($end - 1) / $size - $start / $size}]
    if {$carries != 1} {
        error "-offset: the window $start to [expr {$end - 1}] straddles $carries carries of the LSB part, not exactly one"
    }
    return [list $start $end]
}

# Step sum S_m from a stream of raw codes, held as a ratio of integers
# Each iteration takes the next m 2^i codes that fall in the window. A code
# with N >= m/2 hits adds 1 and a code with fewer adds N/m, so an iteration
# adds K/m with K an integer, and the mean over the iterations is
# sum(K) / (m iterations).
proc alo::cal::hbrm {codes args} {
    set options [engine_options alo::cal::hbrm $args]
    dict with options {}
    lassign [window ${-bits} ${-lsb} ${-offset}] start end
    set size [expr {$end - $start}]
    set need [expr {${-hits} * $size}]

    set position 0
    set length [llength $codes]
    set sums {}
    for {set iteration 1} {$iteration <= ${-iterations}} {incr iteration} {
        set counts [lrepeat $size 0]
        set collected 0
        while {$collected < $need && $position < $length} {
            set code [lindex $codes $position]
            incr position
            if {![string is integer -strict $code]} {
                error "hbrm: code $position of the stream is '$code', not a whole number"
            }
            if {$code >= $start && $code < $end} {
                set index [expr {$code - $start}]
                lset counts $index [expr {[lindex $counts $index] + 1}]
                incr collected
            }
        }
        if {$collected == 0 && $iteration == 1} {
            error "hbrm: the window $start to [expr {$end - 1}] is empty, no code of the $length given falls in it"
        }
        if {$collected < $need} {
            error "hbrm: iteration $iteration collected $collected codes in the window, fewer than m 2^i = $need"
        }
        set sum 0
        foreach count $counts {
            incr sum [expr {2 * $count >= ${-hits} ? ${-hits} : $count}]
        }
        lappend sums $sum
    }
    set numerator [tcl::mathop::+ {*}$sums]
    set denominator [expr {${-hits} * ${-iterations}}]
    return [dict merge [word [q79 $numerator $denominator] ${-lsb}] \
        [dict create numerator $numerator denominator $denominator sums $sums window [list $start $end]]]
}

# The Q7.9 word s with its S_m and beta
proc alo::cal::word {s lsb_bits} {
    return [dict create s $s s_m [expr {$s / 512.0}] beta [expr {(1 << $lsb_bits) * 512.0 / $s}]]
}

# Round a positive ratio of integers to unsigned Q7.9, half up
proc alo::cal::q79 {numerator denominator} {
    if {$numerator <= 0 || $denominator <= 0} {
        error "q79: S_m = $numerator/$denominator is not positive"
    }
    set s [expr {(1024 * $numerator + $denominator) / (2 * $denominator)}]
    if {$s >= 65536} {
        error "q79: S_m = $numerator/$denominator is over 127.998, the largest Q7.9 value"
    }
    return $s
}

# Output code of a raw code, referred to the segment's centre with the LSB part clamped
# s is S_m in Q7.9. The output has out_bits bits, so one MSB segment maps to
# 2 h output codes with h = 2^(out_bits - k - 1), k = bits - lsb_bits.
proc alo::cal::output {raw s {bits 12} {lsb_bits 6} {out_bits 11}} {
    set half [expr {1 << ($out_bits - $bits + $lsb_bits - 1)}]
    set upper [expr {$raw >> $lsb_bits}]
    set lower [expr {$raw & ((1 << $lsb_bits) - 1)}]
    set centred [expr {512 * (2 * $lower - (1 << $lsb_bits) + 1)}]
    set centred [expr {min(max($centred, -$s), $s)}]
    set code [expr {2 * $half * $upper + $half + ($half * $centred) / $s}]
    return [expr {min(max($code, 0), (1 << $out_bits) - 1)}]
}

# Output code of the plain mapping, D = 2h M + floor(2h L / S_m)
proc alo::cal::output_plain {raw s {bits 12} {lsb_bits 6} {out_bits 11}} {
    set double [expr {1 << ($out_bits - $bits + $lsb_bits)}]
    set upper [expr {$raw >> $lsb_bits}]
    set lower [expr {$raw & ((1 << $lsb_bits) - 1)}]
    set code [expr {$double * $upper + ($double * 512 * $lower) / $s}]
    return [expr {min(max($code, 0), (1 << $out_bits) - 1)}]
}

# Output code of the paper's normalization, fix(2^i M / beta + L) = floor(S_m M + L)
proc alo::cal::output_paper {raw s {lsb_bits 2}} {
    set upper [expr {$raw >> $lsb_bits}]
    set lower [expr {$raw & ((1 << $lsb_bits) - 1)}]
    return [expr {($s * $upper + 512 * $lower) / 512}]
}
