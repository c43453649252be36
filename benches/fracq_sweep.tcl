# Sweep of frac(Q) on the measured weights of extracted dies
# Reads weights.txt of every sample folder of one or more linearity runs,
# scales each die's LSB array as a change of Ca would scale it, and runs the
# 12-decision loop, HBRM and the clamped output mapping on every die, as the
# linearity post script does. The window of a row is the range of the
# mid-scale carry (M = 31 to 32, in codes of D) inside which a die meets it,
# found on the mean die by moving its MSB weight alone.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap
source [file join [file dirname [file normalize [info script]]] mc_summary.tcl]

namespace eval fracq {
    variable rows {missing_codes {max 0} dnl_max {max 0.9} inl_max {max 2.0} reversals {max 0}}
    variable lsb_bits 6
    variable span 4.0
    variable steps 14
}

# Read the dies of the sample folders of the runs, in the order of their numbers
# A die is CORNER_sample_N, drawn and calibrated with seed N as the post
# script takes it from SIGNOFF_SEED.
proc fracq::dies {runs corner} {
    set dies {}
    foreach run $runs {
        if {![file isdirectory $run]} {
            error "no run folder $run"
        }
        set found [mc::sample_folders $run $corner]
        if {![dict size $found]} {
            error "no sample folder ${corner}_sample_N in $run"
        }
        foreach seed [lsort -integer [dict keys $found]] {
            set measured [alo::cal::read_weights [file join [dict get $found $seed] weights.txt]]
            lappend dies [dict merge $measured [dict create name [file tail [dict get $found $seed]] seed $seed]]
        }
    }
    return $dies
}

# Measured alpha of a run folder, from its bench log
proc fracq::nominal_alpha {folder} {
    set figures [mc::read_log [file join $folder run.log] bench]
    if {![dict exists $figures alpha]} {
        error "[file join $folder run.log] prints no alpha"
    }
    return [dict get $figures alpha]
}

# The nominal die of a run folder: its weights, Q and measured alpha
proc fracq::nominal {folder} {
    variable lsb_bits
    set measured [alo::cal::read_weights [file join $folder weights.txt]]
    set weights [dict get $measured weights]
    return [dict merge $measured [dict create name [file tail $folder] seed 1 \
        q [alo::cal::unit_ratio $weights $lsb_bits] alpha [nominal_alpha $folder]]]
}

# Ratio of the new Ca to the drawn one that takes the nominal Q to q
# Q - 1 = (C_LS + C_PB) / Ca, so the ratio is (Q_nominal - 1) / (q - 1).
proc fracq::ca_ratio {q_nominal q} {
    if {$q <= 1.0 || $q_nominal <= 1.0} {
        error "ca_ratio: Q must be above 1 (nominal $q_nominal, asked $q)"
    }
    return [expr {($q_nominal - 1.0) / ($q - 1.0)}]
}

# A die's weights with Ca multiplied by ratio
# The die's own Q - 1 is divided by the ratio, so its LSB array is scaled by
# Q_die / Q_new, and the MSB array is left as it is.
proc fracq::scaled {weights ratio} {
    variable lsb_bits
    set count [llength [alo::cal::msb_weights $weights $lsb_bits]]
    set q [alo::cal::unit_ratio $weights $lsb_bits]
    set factor [expr {$q / (1.0 + ($q - 1.0) / $ratio)}]
    set result [lrange $weights 0 [expr {$count - 1}]]
    foreach weight [lrange $weights $count end] {
        lappend result [expr {$weight * $factor}]
    }
    return $result
}

# Drawn alpha that multiplies Ca by ratio
# The measured alpha holds the wiring beside Ca, which does not scale, so the
# drawn alpha moves by the change of the measured one.
proc fracq::drawn_alpha {drawn measured ratio} {
    return [expr {$drawn + $measured * ($ratio - 1.0)}]
}

# Ratio of Ca that drawing alpha instead of drawn gives, the inverse of drawn_alpha
proc fracq::alpha_ratio {drawn measured alpha} {
    set ratio [expr {1.0 + ($alpha - $drawn) / $measured}]
    if {$ratio <= 0} {
        error "alpha_ratio: alpha $alpha leaves no Ca (drawn $drawn, measured $measured)"
    }
    return $ratio
}

# Mid-scale carry that the weights predict, 2 (w_MSB - the other MSB weights), in codes of D
proc fracq::carry {weights} {
    variable lsb_bits
    return [dict get [alo::cal::carry_step $weights 0.0 0.0 $lsb_bits] predicted]
}

# The weights with the MSB weight set so that the carry is c codes of D
# With S the other MSB weights and u the mean MSB unit, (w + S) / u is the
# unit count U, and a code of D is 2 u / 2^(out_bits - msb_bits), so
# c = 2 (w - S) D / (w + S) with D = 2^(out_bits - msb_bits) U / 2, which gives w.
proc fracq::with_carry {weights c {out_bits 11}} {
    variable lsb_bits
    set msb [alo::cal::msb_weights $weights $lsb_bits]
    set others [tcl::mathop::+ 0.0 {*}[lrange $msb 1 end]]
    set units [expr {(1 << [llength $msb]) - 1}]
    set per [expr {(1 << ($out_bits - [llength $msb])) * $units / 2.0}]
    set ratio [expr {$c / (2.0 * $per)}]
    if {$ratio >= 1.0} {
        error "with_carry: a carry of $c codes is past the MSB array"
    }
    return [lreplace $weights 0 0 [expr {$others * (1.0 + $ratio) / (1.0 - $ratio)}]]
}

# Figures of one die after HBRM with the clamped mapping
proc fracq::judge {weights seed} {
    variable rows
    set figures [alo::cal::evaluate $weights -seed $seed]
    set result {}
    dict for {name limit} $rows {
        dict set result $name [dict get $figures $name]
    }
    return [dict merge $result [dict create s_m [dict get $figures s_m] frac_q [dict get $figures frac_q]]]
}

# Tell whether a figure meets its row
proc fracq::meets {name value} {
    variable rows
    return [expr {$value <= [dict get $rows $name max]}]
}

# Edges of each row's window on one die, by bisection on the carry
# Each side is searched from the die's nominal carry of 2^(out_bits - msb_bits)
# codes out to span codes. A row that the die misses at the nominal carry
# fails, and a side on which the row is met at the far end gets no edge.
proc fracq::edges {weights seed} {
    variable rows
    variable span
    variable steps
    set middle 32.0
    set centre [judge [with_carry $weights $middle] $seed]
    set result {}
    dict for {name limit} $rows {
        if {![meets $name [dict get $centre $name]]} {
            error "edges: the die misses $name with a carry of $middle codes ([dict get $centre $name])"
        }
        foreach {side sign} {short -1 long 1} {
            set far [expr {$middle + $sign * $span}]
            if {[meets $name [dict get [judge [with_carry $weights $far] $seed] $name]]} {
                dict set result $name $side {}
                continue
            }
            set inside $middle
            set outside $far
            for {set step 0} {$step < $steps} {incr step} {
                set probe [expr {($inside + $outside) / 2.0}]
                if {[meets $name [dict get [judge [with_carry $weights $probe] $seed] $name]]} {
                    set inside $probe
                } else {
                    set outside $probe
                }
            }
            dict set result $name $side [expr {($inside + $outside) / 2.0}]
        }
    }
    return $result
}

# A number in a format, or "none" for an empty one
proc fracq::shown {value pattern} {
    if {$value eq ""} {
        return none
    }
    return [format $pattern $value]
}

# Share of a Gaussian below x sigma
proc fracq::below {x} {
    return [expr {0.5 * (1.0 + [erf [expr {$x / sqrt(2.0)}]])}]
}

# Error function, Abramowitz and Stegun 7.1.26 (error under 1.5e-7)
proc fracq::erf {x} {
    set sign [expr {$x < 0 ? -1.0 : 1.0}]
    set x [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741 + $t * (-1.453152027 + $t * 1.061405429))))}]
    return [expr {$sign * (1.0 - $poly * exp(-$x * $x))}]
}

# Estimated share of dies inside a window, from the carry's mean and sigma
proc fracq::estimate {short long mean sigma} {
    set low [expr {$short eq "" ? 0.0 : [below [expr {($short - $mean) / $sigma}]]}]
    set high [expr {$long eq "" ? 1.0 : [below [expr {($long - $mean) / $sigma}]]}]
    return [expr {$high - $low}]
}

# Mean die of a list of dies: the mean of each weight
proc fracq::mean_weights {dies} {
    set sums {}
    foreach die $dies {
        set index 0
        foreach weight [dict get $die weights] {
            if {[llength $sums] <= $index} {
                lappend sums 0.0
            }
            lset sums $index [expr {[lindex $sums $index] + $weight}]
            incr index
        }
    }
    return [lmap sum $sums {expr {$sum / [llength $dies]}}]
}

# Run one point: every die with Ca scaled to give frac, and the windows of the mean die
proc fracq::point {options} {
    variable rows
    variable steps
    set steps [alo::integer -steps [dict get $options -steps] 1 40]
    set nominal [nominal [dict get $options -nominal]]
    set dies [dies [dict get $options -runs] [dict get $options -corner]]
    set frac [alo::value -frac [dict get $options -frac]]
    if {$frac < 0 || $frac >= 1} {
        error "-frac: '[dict get $options -frac]' must be from 0 up to 1"
    }
    set drawn [alo::value -drawn [dict get $options -drawn]]
    set q [expr {floor([dict get $nominal q]) + $frac}]
    set ratio [ca_ratio [dict get $nominal q] $q]
    set alpha [drawn_alpha $drawn [dict get $nominal alpha] $ratio]

    # Every die at this point
    set text "# frac(Q) sweep point, written by benches/fracq_sweep.tcl point\n"
    append text "frac\t$frac\nq\t$q\nca_ratio\t$ratio\nalpha_drawn\t$alpha\ndies\t[llength $dies]\n"
    append text "die\tseed\tcarry\tfrac_q\ts_m\t[join [dict keys $rows] \t]\n"
    set carries {}
    foreach die $dies {
        set weights [scaled [dict get $die weights] $ratio]
        set figures [judge $weights [dict get $die seed]]
        lappend carries [carry $weights]
        append text "[dict get $die name]\t[dict get $die seed]\t[format %.4f [lindex $carries end]]\t"
        append text "[format %.4f [dict get $figures frac_q]]\t[format %.6f [dict get $figures s_m]]"
        dict for {name limit} $rows {
            append text "\t[format %.4f [dict get $figures $name]]"
        }
        append text \n
    }

    # The windows of the mean die, calibrated with seed 1
    set mean [scaled [mean_weights $dies] $ratio]
    dict for {name sides} [edges $mean 1] {
        dict for {side value} $sides {
            append text "edge\t$name\t$side\t[shown $value %.4f]\n"
        }
    }
    mc::write_file [dict get $options -out] $text
}

# Read a point file back
proc fracq::read_point {path} {
    variable rows
    if {![file readable $path]} {
        error "no readable point file $path"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set point [dict create records {} edges {}]
    set header [list die seed carry frac_q s_m {*}[dict keys $rows]]
    set index 0
    foreach line $lines {
        incr index
        set fields [split $line \t]
        if {[string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $fields 0]
        if {$key in {frac q ca_ratio alpha_drawn dies} && [llength $fields] == 2 && [string is double -strict [lindex $fields 1]]} {
            dict set point $key [lindex $fields 1]
        } elseif {$fields eq $header} {
            continue
        } elseif {$key eq "edge" && [llength $fields] == 4 && [dict exists $rows [lindex $fields 1]]
                && [lindex $fields 2] in {short long}
                && ([lindex $fields 3] eq "none" || [string is double -strict [lindex $fields 3]])} {
            dict set point edges [lindex $fields 1] [lindex $fields 2] [expr {[lindex $fields 3] eq "none" ? "" : [lindex $fields 3]}]
        } elseif {[regexp {_sample_[0-9]+$} $key] && [llength $fields] == [llength $header]
                && [llength [lmap field [lrange $fields 1 end] {expr {[string is double -strict $field] ? $field : [continue]}}]] == [llength $header] - 1} {
            dict lappend point records [lrange $fields 1 end]
        } else {
            error "$path:$index: cannot read '$line'"
        }
    }
    foreach key {frac q ca_ratio alpha_drawn dies} {
        if {![dict exists $point $key]} {
            error "$path lacks the line $key"
        }
    }
    if {[llength [dict get $point records]] != [dict get $point dies]} {
        error "$path holds [llength [dict get $point records]] dies, its header says [dict get $point dies]"
    }
    dict for {name limit} $rows {
        foreach side {short long} {
            if {![dict exists $point edges $name $side]} {
                error "$path lacks the $side edge of $name"
            }
        }
    }
    return $point
}

# Table of the points: yields counted over the dies and estimated from the carry
proc fracq::report {options} {
    variable rows
    set points [lsort -real -index 0 [lmap path [dict get $options -points] {
        set point [read_point $path]
        list [dict get $point frac] $point
    }]]
    if {![llength $points]} {
        error "-points: no point file given"
    }
    set text "# frac(Q) sweep of [dict get $options -title]\n\n"
    append text "Written by benches/fracq_sweep.tcl report from [llength $points] point files. "
    append text "Each die's LSB array is scaled as a change of Ca would scale it, and the die is run through the 12-decision loop, "
    append text "its own HBRM (the seed of its run) and the clamped mapping. Yield counts the dies that meet a row. "
    append text "The short and long edges are the carries from M = 31 to 32, in codes of D, at which the mean die first misses the row, "
    append text "and the margin is each edge's distance from the dies' mean carry in the dies' carry sigma. "
    append text "The estimate is the share of a Gaussian carry inside the row's edges.\n\n"
    append text "| frac(Q) | Q | alpha drawn | S_m mean | carry mean | sigma |"
    set columns "|---:|---:|---:|---:|---:|---:|"
    dict for {name limit} $rows {
        append text " $name yield | worst | estimate | short edge | long edge | margin short, long |"
        append columns "---:|---:|---:|---:|---:|---:|"
    }
    append text "\n$columns\n"
    foreach entry $points {
        set point [lindex $entry 1]
        set dies [dict get $point records]
        if {[llength $dies] < 2} {
            error "[dict get $point frac]: [llength $dies] dies, the carry's sigma needs two"
        }
        lassign [mc::spread [lmap die $dies {lindex $die 1}]] mean sigma
        set s_m [lindex [mc::spread [lmap die $dies {lindex $die 3}]] 0]
        append text [format "| %.3f | %.3f | %.4f | %.3f | %.3f | %.3f |" [dict get $point frac] [dict get $point q] \
            [dict get $point alpha_drawn] $s_m $mean $sigma]
        set column 4
        dict for {name limit} $rows {
            set met 0
            set values [lmap die $dies {lindex $die $column}]
            foreach value $values {
                incr met [meets $name $value]
            }
            incr column
            set short [dict get $point edges $name short]
            set long [dict get $point edges $name long]
            set margins [list [shown [expr {$short eq "" ? "" : ($mean - $short) / $sigma}] %.2f] \
                [shown [expr {$long eq "" ? "" : ($long - $mean) / $sigma}] %.2f]]
            append text [format " %d/%d | %.4g | %.4f | %s | %s | %s |" $met [llength $dies] [tcl::mathfunc::max {*}$values] \
                [estimate $short $long $mean $sigma] \
                [shown $short %.3f] [shown $long %.3f] [join $margins {, }]]
        }
        append text \n
    }
    mc::write_file [dict get $options -out] $text
    puts -nonewline $text
}

# Figures that the nominal die predicts for a DAC drawn at another alpha
proc fracq::predict {options} {
    variable lsb_bits
    set nominal [nominal [dict get $options -nominal]]
    set drawn [alo::value -drawn [dict get $options -drawn]]
    set alpha [alo::dac::check_alpha [dict get $options -alpha]]
    set ratio [alpha_ratio $drawn [dict get $nominal alpha] $alpha]
    set weights [scaled [dict get $nominal weights] $ratio]
    set figures [judge $weights 1]
    set q [alo::cal::unit_ratio $weights $lsb_bits]
    set text "# Figures of [dict get $options -nominal] with Ca scaled from drawn alpha $drawn to $alpha, written by benches/fracq_sweep.tcl predict\n"
    foreach {name value} [list ca_ratio [format %.6f $ratio] q [format %.4f $q] frac_q [format %.4f [dict get $figures frac_q]] \
            margin [format %.4f [expr {32.0 / $q}]] s_m [format %.6f [dict get $figures s_m]] \
            missing_codes [dict get $figures missing_codes] dnl_max [format %.4f [dict get $figures dnl_max]] \
            inl_max [format %.4f [dict get $figures inl_max]] reversals [dict get $figures reversals] \
            carry_lsb [format %.4f [carry $weights]]] {
        append text "$name = $value\n"
    }
    puts -nonewline $text
}

# Windows of each folder's own die at its own Q, for the corners
proc fracq::corners {options} {
    variable rows
    set sigma [alo::value -sigma [dict get $options -sigma]]
    if {$sigma <= 0} {
        error "-sigma: '[dict get $options -sigma]' must be positive"
    }
    set text "| corner | frac(Q) | carry |"
    set columns "|---|---:|---:|"
    dict for {name limit} $rows {
        append text " $name short, long edge | margin short, long |"
        append columns "---:|---:|"
    }
    append text "\n$columns\n"
    foreach folder [dict get $options -runs] {
        set die [nominal $folder]
        set weights [dict get $die weights]
        set figures [judge $weights 1]
        set carry [carry $weights]
        append text [format "| %s | %.3f | %.3f |" [file tail $folder] [dict get $figures frac_q] $carry]
        dict for {name sides} [edges $weights 1] {
            set edges {}
            set margins {}
            dict for {side value} $sides {
                lappend edges [shown $value %.3f]
                lappend margins [shown [expr {$value eq "" ? "" : abs($value - $carry) / $sigma}] %.2f]
            }
            append text " [join $edges {, }] | [join $margins {, }] |"
        }
        append text \n
    }
    mc::write_file [dict get $options -out] $text
    puts -nonewline $text
}

# Run one step: a point of the sweep, the report of the points, or the corners
proc fracq::main {arguments} {
    set step [lindex $arguments 0]
    switch -- $step {
        point {
            point [mc::options point [lrange $arguments 1 end] {-runs {} -corner tt -nominal {} -frac {} -drawn {} -steps 14 -out {}}]
        }
        report {
            report [mc::options report [lrange $arguments 1 end] {-points {} -title {} -out {}}]
        }
        predict {
            predict [mc::options predict [lrange $arguments 1 end] {-nominal {} -drawn {} -alpha {}}]
        }
        corners {
            corners [mc::options corners [lrange $arguments 1 end] {-runs {} -sigma {} -out {}}]
        }
        default {
            error "the first word must be point, report, predict or corners, not '$step'"
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {fracq::main $argv} message]} {
        puts stderr "fracq_sweep: $message"
        exit 1
    }
}
