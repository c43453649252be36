# Closed-loop conversions across the main carry, outside CI
# Takes the deck of a convert run that signoff wrote (run.sp beside the extracted
# cells.spice, at one corner), swaps its converted inputs for a sweep of inputs
# about mid-supply, runs it in a folder of its own and maps each raw code with a
# stored S_m word as the trim ROM holds it. It prints each input's codes, the output
# codes that no input gives between the least and the greatest, and the widest of
# the codes between them in LSB of the input (the supply over 2^11), which is one
# sweep step coarse. The long sample first and the short sample last stay as the
# bench has them.
#
#   tclsh benches/carry_sweep.tcl KIT RUN OUT -from MV -to MV -step MV -stored WORD
#
# RUN is a convert run folder of signoff (for example
# build/signoff/alocap_sky130A/spec/convert/ff_hot) and the inputs run from
# vdd/2 + from to vdd/2 + to, in mV.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval carry {
    # The 11-bit output: its LSB is the supply over 2^11
    variable out_bits 11
}

# Offsets of the sweep in mV, from and to both included, by a whole count of steps
proc carry::offsets {from to step} {
    foreach {name value} [list -from $from -to $to -step $step] {
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number of mV"
        }
    }
    if {$step <= 0 || $to <= $from} {
        error "-step: the sweep from $from to $to mV in steps of $step mV holds fewer than two inputs"
    }
    set count [expr {round(($to - $from) / $step)}]
    if {abs($from + $count * $step - $to) > 1e-9 * max(1.0, abs($to))} {
        error "-step: $step mV does not divide the sweep from $from to $to mV"
    }
    set offsets {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend offsets [expr {$from + $index * $step}]
    }
    return $offsets
}

# The convert deck with its converted inputs swapped for the shares of the sweep
# The deck must hold the bench's share block of five slots and the two lists that
# name its slots and its converted inputs, each once.
proc carry::deck {text shares} {
    set block {let share = vector(5)
let share[0] = 0.5
let share[1] = 0
let share[2] = 6 / 7
let share[3] = 1
let share[4] = 0.5
}
    foreach piece [list $block "foreach c 0 1 2 3 4\n" "foreach c 1 2 3\n"] {
        set count [regexp -all ***=$piece $text]
        if {$count != 1} {
            error "the convert deck holds '[lindex [split $piece \n] 0]' $count times, not once"
        }
    }
    set slots [expr {[llength $shares] + 2}]
    set lines [list "let share = vector($slots)" "let share\[0\] = 0.5"]
    set index 0
    foreach share $shares {
        incr index
        lappend lines "let share\[$index\] = $share"
    }
    lappend lines "let share\[[expr {$slots - 1}]\] = 0.5"
    set all {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend all $slot
    }
    set converted [lrange $all 1 end-1]
    return [string map [list $block "[join $lines \n]\n" "foreach c 0 1 2 3 4\n" "foreach c $all\n" \
        "foreach c 1 2 3\n" "foreach c $converted\n"] $text]
}

# Supply of a deck from its .param vdd line
proc carry::supply {text} {
    if {![regexp -line {^\.param vdd=(\S+)\s*$} $text -> value] || ![string is double -strict $value] || $value <= 0} {
        error "the convert deck has no '.param vdd=' line with a positive supply"
    }
    return $value
}

# Raw codes of the converted inputs from the run's schedule
proc carry::codes {schedule count} {
    if {[waves::entry $schedule pauses_late] != 0} {
        error "[waves::entry $schedule pauses_late] pauses came after their decision"
    }
    if {[waves::entry $schedule conversions] != $count} {
        error "the schedule holds [waves::entry $schedule conversions] conversions, not $count"
    }
    set codes {}
    for {set index 1} {$index <= $count} {incr index} {
        set code [waves::entry $schedule code_$index]
        if {$code != round($code) || $code < 0 || $code > 4095} {
            error "code_$index is $code, not a raw code of 0 to 4095"
        }
        lappend codes [expr {round($code)}]
    }
    return $codes
}

# Missing output codes and the widest code between the least and the greatest
# outputs holds one output per input of the rising sweep, step is the input step and
# lsb the input LSB, both in mV. The codes at either end may be cut by the sweep, so
# only the codes between them are counted. A code that comes back after another has
# come counts each of its inputs.
proc carry::figures {outputs step lsb} {
    if {[llength $outputs] < 3} {
        error "the sweep gives [llength $outputs] outputs, fewer than three"
    }
    set least [tcl::mathfunc::min {*}$outputs]
    set greatest [tcl::mathfunc::max {*}$outputs]
    set counts {}
    foreach output $outputs {
        dict incr counts $output
    }
    set missing {}
    set widest {}
    set width 0
    for {set code [expr {$least + 1}]} {$code < $greatest} {incr code} {
        if {![dict exists $counts $code]} {
            lappend missing $code
        } elseif {[dict get $counts $code] > $width} {
            set width [dict get $counts $code]
            set widest $code
        }
    }
    return [dict create least $least greatest $greatest missing $missing widest $widest \
        widest_lsb [expr {$width * $step / $lsb}]]
}

proc carry::main {arguments} {
    variable out_bits
    if {[llength $arguments] != 11} {
        error "usage: tclsh benches/carry_sweep.tcl KIT RUN OUT -from MV -to MV -step MV -stored WORD"
    }
    lassign $arguments kit run out
    set options [alo::merge_options carry_sweep {-from {} -to {} -step {} -stored {}} [lrange $arguments 3 end]]
    alo::kit_facts $kit
    set stored [alo::integer -stored [dict get $options -stored] 1 65535]
    set offsets [offsets [dict get $options -from] [dict get $options -to] [dict get $options -step]]
    foreach file {run.sp cells.spice} {
        if {![file readable [file join $run $file]]} {
            error "no readable $file in $run"
        }
    }
    set handle [open [file join $run run.sp]]
    set text [read $handle]
    close $handle
    set supply [supply $text]
    set shares [lmap offset $offsets {expr {0.5 + $offset / 1000.0 / $supply}}]

    # Run the sweep beside a copy of the extracted cells, without an earlier schedule
    file mkdir $out
    file delete [file join $out schedule.txt]
    file copy -force [file join $run cells.spice] [file join $out cells.spice]
    set handle [open [file join $out run.sp] w]
    puts -nonewline $handle [deck $text $shares]
    close $handle
    puts stderr [format "carry_sweep: %s, %d inputs from %g to %g mV about vdd/2 = %g V, in %s" $kit [llength $offsets] [lindex $offsets 0] [lindex $offsets end] [expr {$supply / 2.0}] $out]
    bench::ngspice $kit $out run.sp

    # Map and report
    set codes [codes [waves::read_schedule [file join $out schedule.txt]] [llength $offsets]]
    set outputs {}
    puts "offset_mv raw M L D"
    foreach offset $offsets raw $codes {
        set output [alo::cal::output $raw $stored]
        lappend outputs $output
        puts [format "%.3f %d %d %d %d" $offset $raw [expr {$raw >> 6}] [expr {$raw & 63}] $output]
    }
    set lsb [expr {$supply * 1000.0 / (1 << $out_bits)}]
    set figures [figures $outputs [dict get $options -step] $lsb]
    puts "codes = [dict get $figures least] to [dict get $figures greatest]"
    puts "missing = [llength [dict get $figures missing]] ([join [dict get $figures missing] {, }])"
    puts [format "widest = %s, %.2f LSB" [dict get $figures widest] [dict get $figures widest_lsb]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {carry::main $argv} message]} {
        puts stderr "carry_sweep: $message"
        exit 1
    }
}
