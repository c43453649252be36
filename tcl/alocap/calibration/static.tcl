# Static linearity of the calibrated output

namespace eval alo::cal {}

# Input span of the raw codes: the sum of the weights plus the last one
proc alo::cal::half_scale {weights} {
    return [expr {[tcl::mathop::+ 0.0 {*}$weights] + [lindex $weights end]}]
}

# Raw codes along a rising ramp, as runs {code count code count ...}
# The ramp runs 2% past either end of the input span in steps of one
# nominal output code over points. down gives the steps to vrefn where they
# differ from the weights (sar_vcm).
proc alo::cal::ramp {weights {points 72} {out_bits 11} {down {}}} {
    set half [half_scale $weights]
    if {$down ne ""} {
        set half [expr {max($half, [half_scale $down])}]
    }
    set step [expr {2.0 * $half / ((1 << $out_bits) * $points)}]
    set start [expr {-1.02 * $half}]
    set total [expr {int(ceil(2.04 * $half / $step))}]
    set runs {}
    set previous -1
    set count 0
    for {set point 0} {$point < $total} {incr point} {
        set code [sar_vcm $weights [expr {$start + ($point + 0.5) * $step}] $down]
        if {$code == $previous} {
            incr count
            continue
        }
        if {$count} {
            lappend runs $previous $count
        }
        set previous $code
        set count 1
    }
    lappend runs $previous $count
    return $runs
}

# Map the raw codes of runs through a mapping command that takes the raw code last
proc alo::cal::map_runs {runs mapping} {
    set mapped {}
    foreach {code count} $runs {
        lappend mapped [{*}$mapping $code] $count
    }
    return $mapped
}

# Largest magnitude of a list of numbers
proc alo::cal::largest {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# Missing codes, DNL, INL and reversals of an output code along a rising ramp
# DNL is in units of the mean width of the codes between the first and the
# last, and INL is the sum of DNL up to each transition, which puts both end
# transitions on zero.
proc alo::cal::static_figures {runs {minimum 64}} {
    if {[llength $runs] < 6 || [llength $runs] % 2} {
        error "static_figures: the ramp gives fewer than three codes"
    }
    set reversals 0
    set previous {}
    foreach {code count} $runs {
        if {$previous ne "" && $code < $previous} {
            incr reversals
        }
        set previous $code
        dict incr widths $code $count
    }
    set codes [lsort -integer [dict keys $widths]]
    set first [lindex $codes 0]
    set last [lindex $codes end]
    if {$last - $first < 2} {
        error "static_figures: the ramp gives fewer than three codes"
    }

    set inner 0
    for {set code [expr {$first + 1}]} {$code < $last} {incr code} {
        if {[dict exists $widths $code]} {
            incr inner [dict get $widths $code]
        }
    }
    set mean [expr {double($inner) / ($last - $first - 1)}]
    if {$mean < $minimum} {
        error [format "static_figures: the ramp gives %.1f points per code, fewer than %d" $mean $minimum]
    }

    set missing 0
    set dnl {}
    set inl {0.0}
    set sum 0.0
    for {set code [expr {$first + 1}]} {$code < $last} {incr code} {
        set width [expr {[dict exists $widths $code] ? [dict get $widths $code] : 0}]
        if {$width == 0} {
            incr missing
        }
        set step [expr {$width / $mean - 1.0}]
        lappend dnl $step
        set sum [expr {$sum + $step}]
        lappend inl $sum
    }
    return [dict create missing_codes $missing dnl_max [largest $dnl] inl_max [largest $inl] \
        reversals $reversals first $first last $last points $mean dnl $dnl inl $inl]
}
