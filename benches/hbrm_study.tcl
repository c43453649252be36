# HBRM Monte Carlo study
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap

namespace eval study {
    variable variants {clamped plain raw integer default per_bit}
    variable limits {missing_codes 0 dnl_max 0.9 inl_max 2.0 reversals 0}
    variable hits 20
}

# Mismatch constants of a kit's model set
# The ngspice set scales its area and perimeter terms by the same Gaussian,
# so its relative sigma is A/sqrt(wc lc) with wc = w + m3_dw, and tol_m3 is
# zero at the typical corner.
proc study::model {kit name} {
    switch -- $name {
        combined {
            return [dict create pct [alo::fact $kit mim sigma_pct_um] edge_um [alo::fact $kit mim edge_um]]
        }
        ngspice {
            if {![dict exists [alo::kit_facts $kit] mim other_models]} {
                error "-models: $kit has no ngspice mismatch set (key mim other_models in its kit file), use -models combined"
            }
            return [dict create pct [alo::fact $kit mim other_models sigma_pct_um] edge_um [alo::fact $kit mim other_models edge_um]]
        }
        default {
            error "-models: '$name' is not a model set (known: combined, ngspice)"
        }
    }
}

# Relative sigma of one MIM drawn in nm
proc study::sigma {model width length} {
    set w [expr {$width / 1000.0 + [dict get $model edge_um]}]
    set l [expr {$length / 1000.0 + [dict get $model edge_um]}]
    return [expr {[dict get $model pct] / 100.0 / sqrt($w * $l)}]
}

# Parse the sweep as a list of values or as from:step:to
proc study::sweep {text} {
    if {[regexp {^\s*([^:]+):([^:]+):([^:]+)\s*$} $text -> from step to]} {
        foreach name {from step to} {
            if {![string is double -strict [set $name]]} {
                error "-cpb: '$text' must be from:step:to in %, or a list of values in %"
            }
        }
        if {$step <= 0 || $to < $from} {
            error "-cpb: '$text' needs a positive step and to >= from"
        }
        set count [expr {int(round(($to - $from) / $step)) + 1}]
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            lappend values [format %.6g [expr {$from + $index * $step}]]
        }
        return $values
    }
    if {[catch {llength $text}] || [llength $text] == 0} {
        error "-cpb: '$text' must be from:step:to in %, or a list of values in %"
    }
    foreach value $text {
        if {![string is double -strict $value] || $value < 0} {
            error "-cpb: '$value' is not a percentage of 0 or more"
        }
    }
    return $text
}

# Check the options and return the run's configuration
proc study::configure {arguments} {
    set options {-kit sky130A -models {} -unit {} -out {} -cpb 1.3:0.2:5.5 -samples 30 -alpha 1.308 -mismatch 1 -trace 0}
    if {[llength $arguments] % 2} {
        error "[lindex $arguments end]: no value given"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "$key: unknown option (known: [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    foreach {key example} {-models combined -unit 20f -out build/study/combined_20f} {
        if {[dict get $options $key] eq ""} {
            error "$key: missing, give one as in '$key $example'"
        }
    }

    set kit [dict get $options -kit]
    alo::kit_facts $kit
    set model [model $kit [dict get $options -models]]
    set unit [alo::value -unit [dict get $options -unit]]
    set side [alo::dac::mim_side $kit $unit -unit]
    set alpha [alo::dac::check_alpha [dict get $options -alpha]]
    set ca [expr {$alpha * [alo::dac::ca_ideal $unit 5]}]
    lassign [alo::dac::ca_shape $kit $ca $side] ca_width ca_length
    set scale [alo::value -mismatch [dict get $options -mismatch]]
    if {$scale < 0} {
        error "-mismatch: '[dict get $options -mismatch]' must be 0 or more"
    }
    return [dict create kit $kit \
        models [dict get $options -models] label [dict get $options -unit] out [dict get $options -out] \
        cpb [sweep [dict get $options -cpb]] \
        samples [alo::integer -samples [dict get $options -samples] 1 100000] \
        trace [alo::integer -trace [dict get $options -trace] 0 1] \
        unit $unit side $side alpha $alpha ca $ca ca_width $ca_width ca_length $ca_length \
        sigma_unit [expr {$scale * [sigma $model $side $side]}] \
        sigma_ca [expr {$scale * [sigma $model $ca_width $ca_length]}]]
}

# Bit weights of one die, every MIM with its own error
# Seed 0 gives the nominal DAC. The units are drawn MSB first, then the LSB
# array, the termination unit and Ca, so a seed always gives the same die.
proc study::weights {config cpb_pct seed} {
    dict with config {}
    set draw [expr {$seed > 0}]
    if {$draw} {
        expr {srand($seed)}
    }
    set arrays {}
    foreach counts {{32 16 8 4 2 1} {16 8 4 2 1} {1}} {
        set bits {}
        foreach count $counts {
            set capacitance 0.0
            for {set index 0} {$index < $count} {incr index} {
                set error [expr {$draw ? $sigma_unit * [alo::cal::gauss] : 0.0}]
                set capacitance [expr {$capacitance + $unit * (1.0 + $error)}]
            }
            lappend bits $capacitance
        }
        lappend arrays $bits
    }
    set error [expr {$draw ? $sigma_ca * [alo::cal::gauss] : 0.0}]
    set drawn_ca [expr {$ca * (1.0 + $error)}]
    set cpb [expr {$cpb_pct / 100.0 * 32.0 * $unit}]
    lassign $arrays msb lsb termination
    return [alo::cal::bridge_weights $msb $lsb [lindex $termination 0] $drawn_ca $cpb]
}

# Solve a small linear system by elimination with partial pivoting
proc study::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "per_bit: the carry equations are singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Per-MSB-bit correction from a full-scale histogram
# A uniform input over the whole span plus 0.1 LSB rms noise, seeded with the
# die's own seed, is drawn until the histogram holds m = 20 hits per hit raw
# code on average. In segment M the first and last hit codes (F and T) are
# partial, and each counts as f = its hits over the median hits of all hit
# codes, at most 1. This puts the segment's lower edge at F + 1 - f(F) and its
# upper edge at T + f(T), in LSB-array steps. The input is continuous across a
# carry, so P(M+1) - P(M) = upper(M) - lower(M+1) for M = 0 to 62, with
# P(M) = sum_j (2 m_j - 1) W_j, and the six MSB weights W_j are the least
# squares fit to these 63 differences. A raw code (M, L) is placed at
# x = P(M) + L - 31.5, clamped to the fitted edges of segment M (the midpoints
# between P(M) and its neighbours), and D = floor(32 (x - P(0) + p/2) / p)
# clamped to 0 and 2047, with the mean pitch p = (P(63) - P(0)) / 63.
proc study::per_bit {weights seed} {
    variable hits
    set half [alo::cal::half_scale $weights]
    set sigma [expr {0.1 * [alo::cal::code_width $weights 6 11]}]

    # Draw the histogram
    expr {srand($seed)}
    set total 0
    set distinct 0
    while {$total < $hits * $distinct || $distinct == 0} {
        set input [expr {-$half + 2.0 * $half * rand() + $sigma * [alo::cal::gauss]}]
        set code [alo::cal::sar_vcm $weights $input]
        if {[info exists counts($code)]} {
            incr counts($code)
        } else {
            set counts($code) 1
            incr distinct
        }
        incr total
    }
    set values [lsort -integer [lmap code [array names counts] {set counts($code)}]]
    set median [lindex $values [expr {[llength $values] / 2}]]

    # Find each segment's edges in LSB-array steps
    foreach code [lsort -integer [array names counts]] {
        set segment [expr {$code >> 6}]
        if {![info exists first($segment)]} {
            set first($segment) $code
        }
        set last($segment) $code
    }
    for {set segment 0} {$segment < 64} {incr segment} {
        if {![info exists first($segment)] || $first($segment) == $last($segment)} {
            error "per_bit: segment $segment holds fewer than two hit codes"
        }
        set fraction [expr {min(1.0, double($counts($first($segment))) / $median)}]
        set lower($segment) [expr {($first($segment) & 63) + 1 - $fraction}]
        set fraction [expr {min(1.0, double($counts($last($segment))) / $median)}]
        set upper($segment) [expr {($last($segment) & 63) + $fraction}]
    }

    # Fit the MSB weights to the carry steps
    set normal [lrepeat 6 [lrepeat 6 0.0]]
    set right [lrepeat 6 0.0]
    for {set segment 0} {$segment < 63} {incr segment} {
        set step [expr {$upper($segment) - $lower([expr {$segment + 1}])}]
        set row {}
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend row [expr {2 * ((($segment + 1) >> $bit & 1) - ($segment >> $bit & 1))}]
        }
        for {set i 0} {$i < 6} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $step}]
            for {set j 0} {$j < 6} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set fitted [solve $normal $right]

    # Tabulate the segment positions and edges
    set positions {}
    for {set segment 0} {$segment < 64} {incr segment} {
        set position 0.0
        for {set bit 0} {$bit < 6} {incr bit} {
            set position [expr {$position + (2 * ($segment >> $bit & 1) - 1) * [lindex $fitted $bit]}]
        }
        lappend positions $position
    }
    set origin [lindex $positions 0]
    set positions [lmap position $positions {expr {$position - $origin}}]
    set pitch [expr {[lindex $positions end] / 63.0}]
    set edges [list [expr {-[lindex $positions 1] / 2.0}]]
    for {set segment 1} {$segment < 64} {incr segment} {
        lappend edges [expr {([lindex $positions [expr {$segment - 1}]] + [lindex $positions $segment]) / 2.0}]
    }
    lappend edges [expr {[lindex $positions end] + ([lindex $positions end] - [lindex $positions end-1]) / 2.0}]
    return [dict create positions $positions edges $edges pitch $pitch weights $fitted draws $total]
}

# Output code of the per-bit correction, with the raw code last for map_runs
proc study::per_bit_at {table raw} {
    set segment [expr {$raw >> 6}]
    set position [expr {[lindex [dict get $table positions] $segment] + ($raw & 63) - 31.5}]
    set position [expr {min(max($position, [lindex [dict get $table edges] $segment]), [lindex [dict get $table edges] [expr {$segment + 1}]])}]
    set pitch [dict get $table pitch]
    set code [expr {int(floor(32.0 * ($position + $pitch / 2.0) / $pitch))}]
    return [expr {min(max($code, 0), 2047)}]
}

# Write a file through a temporary name
proc study::publish {path text} {
    set handle [open $path.[pid].tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.[pid].tmp $path
}

# Figures of every variant for one die
proc study::die {config cpb_pct seed default_s} {
    set weights [weights $config $cpb_pct $seed]
    set runs [alo::cal::ramp $weights 72 11]
    set calibration [alo::cal::hbrm [alo::cal::hbrm_input $weights -seed $seed]]
    set s [dict get $calibration s]
    set table [per_bit $weights $seed]
    set whole [expr {512 * round($s / 512.0)}]

    # Map the ramp through each variant
    # The ramp steps in 11-bit codes, so the 12-bit output gets about 36
    # points a code and its floor is lowered to 32.
    set mappings [list \
        clamped [list alo::cal::output_at $s 12 6 11] 64 \
        plain [list alo::cal::output_plain_at $s 12 6 11] 64 \
        raw [list alo::cal::output_at $s 12 6 12] 32 \
        integer [list alo::cal::output_at $whole 12 6 11] 64 \
        default [list alo::cal::output_at $default_s 12 6 11] 64 \
        per_bit [list study::per_bit_at $table] 64]
    set figures {}
    set traces {}
    foreach {variant mapping minimum} $mappings {
        set mapped [alo::cal::map_runs $runs $mapping]
        dict set figures $variant [dict remove [alo::cal::static_figures $mapped $minimum] dnl inl]
        if {[dict get $config trace]} {
            dict set traces $variant $mapped
        }
    }
    set q [alo::cal::unit_ratio $weights 6]
    return [dict create s $s q $q figures $figures runs $runs traces $traces per_bit $table]
}

# Tell whether a die meets every row
proc study::passes {figures} {
    variable limits
    dict for {name limit} $limits {
        if {[dict get $figures $name] > $limit} {
            return 0
        }
    }
    return 1
}

# Run the sweep of one configuration
proc study::run {config} {
    variable variants
    dict with config {}
    set tag "$kit $models $label"
    file mkdir $out
    set started [clock milliseconds]
    set points {}
    set lines [list [join {cpb_pct sample q frac_q s s_m per_bit_pitch variant missing_codes dnl_max inl_max reversals first last} \t]]
    set trace_lines {}

    set index 0
    foreach cpb_pct $cpb {
        incr index

        # Calibrate the nominal DAC for the default
        set nominal [weights $config $cpb_pct 0]
        set q [alo::cal::unit_ratio $nominal 6]
        set default_s [dict get [alo::cal::hbrm [alo::cal::hbrm_input $nominal -seed 1]] s]
        puts stderr [format "%s: point %d/%d, C_PB/C_LS %s %%, Q %.4f, default S_m %.4f" \
            $tag $index [llength $cpb] $cpb_pct $q [expr {$default_s / 512.0}]]

        # Run every die
        set worst {}
        set fails {}
        foreach variant $variants {
            dict set worst $variant {missing_codes 0 dnl_max 0.0 inl_max 0.0 reversals 0}
            dict set fails $variant 0
        }
        set sum 0.0
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set result [die $config $cpb_pct $seed $default_s]
            set sum [expr {$sum + [dict get $result s] / 512.0}]
            set failed {}
            foreach variant $variants {
                set figures [dict get $result figures $variant]
                foreach name {missing_codes dnl_max inl_max reversals} {
                    dict set worst $variant $name [expr {max([dict get $worst $variant $name], [dict get $figures $name])}]
                }
                if {![passes $figures]} {
                    dict incr fails $variant
                    lappend failed $variant
                }
                set die_q [dict get $result q]
                lappend lines [join [list $cpb_pct $seed $die_q [expr {$die_q - floor($die_q)}] \
                    [dict get $result s] [expr {[dict get $result s] / 512.0}] [dict get $result per_bit pitch] $variant \
                    {*}[lmap name {missing_codes dnl_max inl_max reversals first last} {dict get $figures $name}]] \t]
            }
            if {[dict get $config trace]} {
                dict for {variant mapped} [dict get $result traces] {
                    foreach {code count} [dict get $result runs] {output repeat} $mapped {
                        lappend trace_lines [join [list $cpb_pct $seed $variant $code $count $output] \t]
                    }
                }
            }
            set clamped [dict get $result figures clamped]
            puts stderr [format "  sample %d/%d: S_m %.4f, clamped DNL %.2f INL %.2f, fails %s" \
                $seed $samples [expr {[dict get $result s] / 512.0}] [dict get $clamped dnl_max] \
                [dict get $clamped inl_max] [expr {$failed eq "" ? "none" : [join $failed {, }]}]]
        }
        lappend points [dict create cpb $cpb_pct q $q mean_s_m [expr {$sum / $samples}] \
            default_s_m [expr {$default_s / 512.0}] worst $worst fails $fails]
    }

    # Write the tables
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text [table $config $points]
    publish [file join $out samples.tsv] [join $lines \n]\n
    if {[dict get $config trace]} {
        publish [file join $out trace.tsv] [join [list [join {cpb_pct sample variant raw count output} \t] {*}$trace_lines] \n]\n
    }
    publish [file join $out table.md] $text
    puts -nonewline $text
    puts stderr [format "%s: finished %d points of %d samples in %.1f s" $tag [llength $cpb] $samples $seconds]
}

# Markdown table of a finished sweep
proc study::table {config points} {
    variable variants
    dict with config {}
    set text "### $kit, $models models, [format %g [expr {$unit * 1e15}]] fF unit\n\n"
    append text [format "Unit %.2f um square (sigma %.3f %%), Ca %.2f fF drawn %.2f x %.2f um (sigma %.3f %%), alpha %.3f, %d samples a point.\n\n" \
        [expr {$side / 1000.0}] [expr {100.0 * $sigma_unit}] [expr {$ca * 1e15}] \
        [expr {$ca_width / 1000.0}] [expr {$ca_length / 1000.0}] [expr {100.0 * $sigma_ca}] \
        $alpha $samples]
    append text "| C_PB/C_LS (%) | Q | frac(Q) | mean S_m | 2Q | default S_m | [join $variants { | }] |\n"
    append text "|[string repeat ---:| [expr {6 + [llength $variants]}]]\n"
    foreach point $points {
        set q [dict get $point q]
        set cells [list [dict get $point cpb] [format %.3f $q] [format %.3f [expr {$q - floor($q)}]] \
            [format %.3f [dict get $point mean_s_m]] [format %.3f [expr {2.0 * $q}]] [format %.3f [dict get $point default_s_m]]]
        foreach variant $variants {
            set worst [dict get $point worst $variant]
            lappend cells [format "%d (%d, %.2f, %.2f, %d)" [dict get $point fails $variant] \
                [dict get $worst missing_codes] [dict get $worst dnl_max] [dict get $worst inl_max] [dict get $worst reversals]]
        }
        append text "| [join $cells { | }] |\n"
    }
    append text "\nEach variant gives the failing samples, then in parentheses the worst missing codes, DNL (LSB), INL (LSB) and reversals over the samples.\n"
    return $text
}

if {[catch {study::run [study::configure $argv]} message]} {
    puts stderr "hbrm_study: $message"
    exit 1
}
