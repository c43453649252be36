# Convert post script
source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval convert {
    namespace import ::waves::*

    # The long sample comes first, then the converted inputs and the short sample
    variable long 0

    # The MSB step is 512 codes of the 11-bit output
    variable msb_codes 512
}

# Time after start at which a wave last leaves a band about its value at stop
# Returns zero when the wave is inside the band from the first point on.
proc convert::settle_time {times values start stop band} {
    set final [value_at $times $values $stop]
    set first [expr {[index_at $times $start] + 1}]
    set last [index_at $times $stop]
    set outside -1
    for {set index $last} {$index >= $first} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        return 0.0
    }

    # Interpolate the band crossing between the last point outside and the next one
    # The error decays as an exponential between the simulator's wide steps in a
    # settling tail, so its logarithm is interpolated when it falls.
    set t0 [lindex $times $outside]
    set t1 [lindex $times [expr {$outside + 1}]]
    set e0 [expr {abs([lindex $values $outside] - $final)}]
    set e1 [expr {abs([lindex $values [expr {$outside + 1}]] - $final)}]
    if {$e1 > 0 && $e1 < $e0} {
        set crossing [expr {$t0 + ($t1 - $t0) * log($e0 / $band) / log($e0 / $e1)}]
    } else {
        set crossing [expr {$e0 == $e1 ? $t1 : $t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
    }
    return [expr {max(0.0, $crossing - $start)}]
}

# Integral of a wave between two times, by the trapezoid rule
proc convert::integral {times values from to} {
    set first [expr {[index_at $times $from] + 1}]
    set last [index_at $times $to]
    set sum 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $times $values $to]
    return [expr {$sum + 0.5 * ($value + $previous_value) * ($to - $previous_time)}]
}

# Figures of one run folder
proc convert::figures {folder} {
    variable msb_codes
    variable long
    set schedule [read_schedule [file join $folder schedule.txt]]
    set waves [read_waves [file join $folder convert.dat] {v(top) i(vrefp) i(vrefn) i(vcm)}]
    set times [dict get $waves time]
    set top [dict get $waves v(top)]
    set edge [entry $schedule edge_time]
    set supply [entry $schedule vrefp_level]

    # Time every converted input and average its energy, and take the short sample after them
    set count [entry $schedule conversions]
    if {$count != round($count) || $count < 2} {
        error "the schedule's conversions = [format %g $count] is not a whole number of 2 or more"
    }
    set count [expr {int(round($count))}]
    set converted {}
    for {set conversion 1} {$conversion <= $count} {incr conversion} {
        lappend converted $conversion
    }
    set short [expr {$count + 1}]

    # Refuse a run whose sequencer paused after a decision or whose codes fall
    if {[entry $schedule pauses_late] != 0} {
        error "[format %g [entry $schedule pauses_late]] of the decisions paused after their time"
    }
    set previous -1
    foreach conversion $converted {
        set code [entry $schedule code_$conversion]
        if {$code <= $previous} {
            error "code [format %g $code] of conversion $conversion does not rise above [format %g $previous] of the one before"
        }
        set previous $code
    }

    # Time the MSB step of each conversion from the 50% point of its control edge
    # The reference gate opens one edge after decision 1.
    set up {}
    set down {}
    set steps {}
    foreach conversion $converted {
        set first [entry $schedule first_$conversion]
        set second [entry $schedule second_$conversion]
        set before [value_at $times $top $first]
        set final [value_at $times $top $second]
        set step [expr {$final - $before}]
        if {abs($step) < $supply / 16.0} {
            error "the MSB step of conversion $conversion moves X by only [format %.4g $step] V"
        }
        set start [expr {$first + 1.5 * $edge}]
        set settle [settle_time $times $top $start $second [expr {abs($step) / (2.0 * $msb_codes)}]]
        lappend steps [expr {abs($step)}]
        if {$step > 0} {
            lappend up $settle
        } else {
            lappend down $settle
        }
    }
    if {[llength $up] == 0 || [llength $down] == 0} {
        error "the timed conversions step the MSB only one way ([llength $up] up, [llength $down] down)"
    }
    set settle_up [tcl::mathfunc::max {*}$up]
    set settle_down [tcl::mathfunc::max {*}$down]
    set step_mean [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]
    set lsb [expr {$step_mean / $msb_codes}]

    # Compare the mid-supply input sampled after full scale with the one sampled long
    set quick [value_at $times $top [entry $schedule first_$short]]
    set settled [value_at $times $top [entry $schedule first_$long]]
    set acquire [expr {abs($quick - $settled) / $lsb}]

    # Add up the energy each reference delivers over each converted input
    set energies {}
    foreach conversion $converted {
        set from [entry $schedule rise_$conversion]
        set to [entry $schedule rise_[expr {$conversion + 1}]]
        set energy 0.0
        foreach {source level} [list i(vrefp) vrefp_level i(vrefn) vrefn_level i(vcm) vcm_level] {
            set charge [integral $times [dict get $waves $source] $from $to]
            set energy [expr {$energy - [entry $schedule $level] * $charge}]
        }
        lappend energies $energy
    }
    set energy_mean [expr {[tcl::mathop::+ {*}$energies] / [llength $energies]}]

    return [list \
        msb_settle_ns [expr {max($settle_up, $settle_down) * 1e9}] \
        msb_settle_up_ns [expr {$settle_up * 1e9}] \
        msb_settle_down_ns [expr {$settle_down * 1e9}] \
        msb_step_v $step_mean \
        acquire_lsb $acquire \
        energy_pj [expr {$energy_mean * 1e12}] \
        energy_least_pj [expr {[tcl::mathfunc::min {*}$energies] * 1e12}] \
        energy_greatest_pj [expr {[tcl::mathfunc::max {*}$energies] * 1e12}]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
    if {[llength $argv] > 1} {
        puts stderr "convert_post: one run folder at most, not '$argv'"
        exit 1
    }
    if {[catch {convert::figures $folder} figures]} {
        puts stderr "convert_post: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = [format %.5g $value]"
    }
}
