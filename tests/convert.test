# Convert post script
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository benches convert_post.tcl]
source [file join $repository benches convert_hand.tcl]
set folder [test_folder convert]
set script [file join $repository benches convert_post.tcl]

# Write a run folder of converted inputs with exponential MSB steps
# Slot c starts at c * 100 ns, takes decision 1 at 30 ns and decision 2 15 ns
# later. Steps are given as {size tau} for the converted slots 1 to count, X
# sits at 0.9 V before each step, and vrefp delivers a constant current from
# 40 ns to 41 ns of each slot. Slot 0 is the long sample and count + 1 the short one.
proc synthetic {name args} {
    global folder
    set options [dict merge {
        -steps {} -short 0.9 -long 0.9 -spacing 0.5e-9 -current -2e-3 -vcm_current 0.0 -late 0 -codes {}
        -count 8 -conversions {}
    } $args]
    set count [dict get $options -count]
    set last [expr {$count + 1}]
    set run [file join $folder $name]
    file mkdir $run
    set edge 100e-12
    set steps [dict get $options -steps]
    if {[llength $steps] == 0} {
        for {set conversion 1} {$conversion <= $count} {incr conversion} {
            lappend steps [list [expr {$conversion % 2 ? 0.4 : -0.4}] 0.4e-9]
        }
    }

    # Schedule
    set schedule [open [file join $run schedule.txt] w]
    puts $schedule "edge_time = $edge"
    puts $schedule "vrefp_level = 1.8"
    puts $schedule "vrefn_level = 0"
    puts $schedule "vcm_level = 0.9"
    puts $schedule "pauses_late = [dict get $options -late]"
    if {[dict get $options -conversions] ne "none"} {
        set written [expr {[dict get $options -conversions] eq "" ? $count : [dict get $options -conversions]}]
        puts $schedule "conversions = $written"
    }
    for {set conversion 0} {$conversion <= $last} {incr conversion} {
        set rise [expr {$conversion * 100e-9}]
        puts $schedule "share_$conversion = 0.5"
        puts $schedule "rise_$conversion = $rise"
        puts $schedule "first_$conversion = [expr {$rise + 30e-9}]"
        puts $schedule "second_$conversion = [expr {$rise + 45e-9}]"
        set code [expr {[llength [dict get $options -codes]] ? [lindex [dict get $options -codes] $conversion] : 256 * $conversion}]
        puts $schedule "code_$conversion = $code"
    }
    close $schedule

    # Waveforms, with a point at each step's start so the exponential starts exactly
    set data [open [file join $run convert.dat] w]
    puts $data " time v(top) i(vrefp) i(vrefn) i(vcm)"
    set spacing [dict get $options -spacing]
    set times {}
    for {set time 0.0} {$time <= ($last + 1) * 100e-9 + 1e-15} {set time [expr {$time + $spacing}]} {
        lappend times $time
    }
    for {set conversion 0} {$conversion <= $last} {incr conversion} {
        lappend times [expr {$conversion * 100e-9 + 30e-9 + 1.5 * $edge}]
    }
    foreach time [lsort -real -unique $times] {
        set conversion [expr {min($last, int($time / 100e-9 + 1e-9))}]
        set local [expr {$time - $conversion * 100e-9}]
        set top 0.9
        if {$conversion == 0 && $local >= 30e-9 - 1e-15} {
            set top [dict get $options -long]
        } elseif {$conversion == $last && $local >= 30e-9 - 1e-15} {
            set top [dict get $options -short]
        }
        if {$conversion >= 1 && $conversion <= $count && $local >= 30e-9 + 1.5 * $edge && $local <= 60e-9} {
            lassign [lindex $steps [expr {$conversion - 1}]] size tau
            set top [expr {0.9 + $size * (1.0 - exp(-($local - 30e-9 - 1.5 * $edge) / $tau))}]
        }
        set current [expr {$local >= 40e-9 && $local <= 41e-9 ? [dict get $options -current] : 0.0}]
        set returned [expr {$local >= 40e-9 && $local <= 41e-9 ? [dict get $options -vcm_current] : 0.0}]
        puts $data [format " %.12e %.12e %.6e %.6e %.6e" $time $top $current 0.0 $returned]
    }
    close $data
    return $run
}

# Run the script on a folder and return its exit code and first line
proc run {args} {
    global script
    set code [catch {exec tclsh $script {*}$args} output]
    return [list $code [lindex [split $output \n] 0]]
}

puts "convert: MSB settling"
test settle-1.1 {the slower direction sets the figure when it steps down} -body {
    set steps {}
    foreach conversion {1 2 3 4 5 6 7 8} {
        lappend steps [expr {$conversion % 2 ? {0.4 0.4e-9} : {-0.4 0.5e-9}}]
    }
    set figures [convert::figures [synthetic down -steps $steps]]
    lmap name {msb_settle_ns msb_settle_up_ns msb_settle_down_ns} {format %.4f [dict get $figures $name]}
} -result [list [format %.4f [expr {0.5 * log(1024)}]] [format %.4f [expr {0.4 * log(1024)}]] [format %.4f [expr {0.5 * log(1024)}]]]

test settle-1.2 {the slower direction sets the figure when it steps up} -body {
    set steps {}
    foreach conversion {1 2 3 4 5 6 7 8} {
        lappend steps [expr {$conversion % 2 ? {0.4 0.5e-9} : {-0.4 0.4e-9}}]
    }
    set figures [convert::figures [synthetic up -steps $steps]]
    lmap name {msb_settle_ns msb_settle_up_ns msb_settle_down_ns} {format %.4f [dict get $figures $name]}
} -result [list [format %.4f [expr {0.5 * log(1024)}]] [format %.4f [expr {0.5 * log(1024)}]] [format %.4f [expr {0.4 * log(1024)}]]]

test settle-1.3 {the slowest step of one direction counts, wherever it comes} -body {
    set steps {}
    foreach conversion {1 2 3 4 5 6 7 8} {
        lappend steps [list [expr {$conversion % 2 ? 0.4 : -0.4}] [expr {$conversion == 7 ? 0.6e-9 : 0.3e-9}]]
    }
    format %.4f [dict get [convert::figures [synthetic slowest -steps $steps]] msb_settle_up_ns]
} -result [format %.4f [expr {0.6 * log(1024)}]]

test settle-1.4 {a fine and a coarse time step give the same figure} -body {
    set fine [dict get [convert::figures [synthetic fine -spacing 0.05e-9]] msb_settle_ns]
    set coarse [dict get [convert::figures [synthetic coarse -spacing 1e-9]] msb_settle_ns]
    expr {abs($fine - $coarse) < 0.01}
} -result 1

test settle-1.5 {a step that hardly moves X fails} -body {
    set steps {}
    foreach conversion {1 2 3 4 5 6 7 8} {
        lappend steps [list [expr {$conversion == 4 ? 0.01 : ($conversion % 2 ? 0.4 : -0.4)}] 0.4e-9]
    }
    convert::figures [synthetic small -steps $steps]
} -returnCodes error -match glob -result {the MSB step of conversion 4 moves X by only *}

test settle-1.6 {steps all one way fail} -body {
    set steps [lrepeat 8 {0.4 0.4e-9}]
    convert::figures [synthetic oneway -steps $steps]
} -returnCodes error -result {the timed conversions step the MSB only one way (8 up, 0 down)}

test settle-1.7 {a decision that paused late fails the run} -body {
    convert::figures [synthetic late -late 2]
} -returnCodes error -result {2 of the decisions paused after their time}

test settle-1.8 {codes that do not rise with the input fail the run} -body {
    convert::figures [synthetic codes -codes {0 30 604 1179 1536 0 0 0 0 0}]
} -returnCodes error -result {code 0 of conversion 5 does not rise above 1536 of the one before}

puts "convert: acquisition and energy"
test acquire-2.1 {the short sample's error is counted in LSB of the MSB step over 512} -body {
    set lsb [expr {0.4 / 512}]
    set figures [convert::figures [synthetic acquire -short [expr {0.9 + 0.3 * $lsb}]]]
    format %.3f [dict get $figures acquire_lsb]
} -result 0.300

test acquire-2.2 {an error of either sign counts} -body {
    set lsb [expr {0.4 / 512}]
    set figures [convert::figures [synthetic acquire_low -short [expr {0.9 - 0.6 * $lsb}]]]
    format %.3f [dict get $figures acquire_lsb]
} -result 0.600

test energy-2.3 {current out of vrefp is energy drawn: 1.8 V, 2 mA, 1 ns} -body {
    set figures [convert::figures [synthetic energy]]
    format %.4f [dict get $figures energy_pj]
} -result 3.6000

test energy-2.4 {charge returned into vcm is taken off} -body {
    set figures [convert::figures [synthetic returned -vcm_current 1e-3]]
    format %.4f [dict get $figures energy_pj]
} -result 2.7000

test energy-2.5 {the post script prints every figure} -body {
    set run [synthetic printed]
    lindex [run $run] 0
} -result 0

test count-2.6 {three converted inputs: the slowest step of each direction and the sample after the third count} -body {
    set lsb [expr {0.4 / 512}]
    set run [synthetic three -count 3 -steps {{0.4 0.4e-9} {-0.4 0.5e-9} {0.4 0.6e-9}} -short [expr {0.9 + 0.3 * $lsb}]]
    set figures [convert::figures $run]
    lmap name {msb_settle_up_ns msb_settle_down_ns acquire_lsb energy_pj} {format %.3f [dict get $figures $name]}
} -result [list [format %.3f [expr {0.6 * log(1024)}]] [format %.3f [expr {0.5 * log(1024)}]] 0.300 3.600]

test count-2.7 {a slot after the last converted input is not timed} -body {
    set run [synthetic beyond -count 3 -steps {{0.4 0.4e-9} {-0.4 0.4e-9} {0.4 0.4e-9}}]
    set figures [convert::figures $run]
    format %.3f [dict get $figures msb_settle_ns]
} -result [format %.3f [expr {0.4 * log(1024)}]]

puts "convert: missing and garbled inputs"
test input-3.1 {a folder without a schedule fails} -body {
    set run [synthetic noschedule]
    file delete [file join $run schedule.txt]
    run $run
} -match glob -result {1 {convert_post: no readable schedule at *}}

test input-3.2 {a folder without waveforms fails} -body {
    set run [synthetic nowaves]
    file delete [file join $run convert.dat]
    run $run
} -match glob -result {1 {convert_post: no readable waveform file at *}}

test input-3.3 {a garbled schedule line fails} -body {
    set run [synthetic garbled]
    set handle [open [file join $run schedule.txt] a]
    puts $handle "rise_12 = soon"
    close $handle
    run $run
} -match glob -result {1 {convert_post: line * is not 'name = number': 'rise_12 = soon'}}

test input-3.4 {a schedule that lacks a time fails} -body {
    set run [synthetic short]
    set handle [open [file join $run schedule.txt]]
    set text [read $handle]
    close $handle
    set handle [open [file join $run schedule.txt] w]
    puts -nonewline $handle [regsub -line {^second_5 = .*$} $text ""]
    close $handle
    run $run
} -result {1 {convert_post: the schedule lacks second_5}}

test input-3.5 {a waveform file without a current column fails} -body {
    set run [synthetic nocurrent]
    set path [file join $run convert.dat]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map {i(vcm) i(vdd)} $text]
    close $handle
    run $run
} -match glob -result {1 {convert_post: * has no column i(vcm) *}}

test input-3.6 {a garbled waveform value fails} -body {
    set run [synthetic nan]
    set path [file join $run convert.dat]
    set handle [open $path a]
    puts $handle " 1.1e-06 nan 0 0 0"
    close $handle
    run $run
} -match glob -result {1 {convert_post: line * holds 'nan' in column v(top)}}

test input-3.7 {time that runs backwards fails} -body {
    set run [synthetic backwards]
    set path [file join $run convert.dat]
    set handle [open $path a]
    puts $handle " 0.9e-06 0.9 0 0 0"
    close $handle
    run $run
} -match glob -result {1 {convert_post: time runs backwards at line *}}

test input-3.8 {a waveform that ends before the schedule fails} -body {
    set run [synthetic cut]
    set path [file join $run convert.dat]
    set handle [open $path]
    set lines [lrange [split [read $handle] \n] 0 1000]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    lindex [run $run] 0
} -result 1

test input-3.9 {a schedule without the count of conversions fails} -body {
    run [synthetic uncounted -conversions none]
} -result {1 {convert_post: the schedule lacks conversions}}

test input-3.10 {a count of one conversion, or one that is not whole, fails} -body {
    list [run [synthetic single -conversions 1]] [run [synthetic fraction -conversions 2.5]]
} -result {{1 {convert_post: the schedule's conversions = 1 is not a whole number of 2 or more}} {1 {convert_post: the schedule's conversions = 2.5 is not a whole number of 2 or more}}}

puts "convert: hand figures"
test hand-4.1 {sky130A at -40 C with bit 10's own plate load: both switch kinds share 0.4 ns} -body {
    set figures [hand::settle sky130A 20e-15 -40 0.475]
    lmap name {tau_up_ns settle_ns} {format %.3f [dict get $figures $name]}
} -result {0.400 2.772}

test hand-4.2 {the plate's own parasitic adds to the reference switch's share} -body {
    set bare [dict get [hand::settle sky130A 20e-15 -40] tau_up_ns]
    set loaded [dict get [hand::settle sky130A 20e-15 -40 1.0] tau_up_ns]
    set pmos [dict get [alo::dac::switch_sizes sky130A 20e-15 32] vrefp]
    set vrefp [expr {4730.0 / ([alo::dac::total_width $pmos] / 32.0) * 20e-15 * 1e9}]
    expr {abs($loaded - $bare - $vrefp) < 1e-6}
} -result 1

test hand-4.6 {ihp-sg13g2 at -40 C: the sample of bit 10 and X settles with 2.0 ns and leaves 0.046 LSB} -body {
    set tau [expr {33300 / (5 * 15.96 / 32) * 60e-15 + 33300 / (7 * 15.2) * 64 * 60e-15}]
    set figures [hand::acquire ihp-sg13g2 60e-15 -40]
    list [format %.3f [dict get $figures tau_sample_ns]] [format %.3f [expr {$tau * 1e9}]] \
        [format %.4f [dict get $figures acquire_lsb]] [format %.4f [expr {1008 * exp(-20e-9 / $tau)}]]
} -result {2.003 2.003 0.0465 0.0465}

test hand-4.7 {the hotter R x W of sky130A's gates leaves a far smaller acquisition error} -body {
    set cold [dict get [hand::acquire sky130A 20e-15 -40] acquire_lsb]
    set hot [dict get [hand::acquire sky130A 20e-15 125] acquire_lsb]
    list [expr {$hot < $cold / 100}] [catch {hand::acquire sky130A 20e-15 27} message] $message
} -result {1 1 {-kit: sky130A has no R x W of mid_gate at 27 C (it has -40, 125)}}

test hand-4.3 {a temperature the kit has no resistance for fails} -body {
    hand::settle sky130A 20e-15 27
} -returnCodes error -result {-kit: sky130A has no R x W of vrefp at 27 C (it has -40, 125)}

test hand-4.4 {one plate stepped to vrefp against a floating node draws V C C2 / (C + C2) dV} -body {
    set pairs {{p x 2e-12} {x ground 1e-12}}
    set voltages {p 0.9 x 0.9 ground 0.0}
    set state {p {vrefp 1.8} x float ground {ground 0.0}}
    lassign [hand::move $pairs $voltages $state {}] voltages energy
    list [format %.4f [dict get $voltages x]] [format %.4f [expr {[dict get $energy vrefp] * 1e12}]]
} -result [list 1.5000 [format %.4f [expr {1.8 * 2.0 * 1.0 / 3.0 * 0.9}]]]

test hand-4.5 {vrefn at 0 V draws nothing, and charge pushed back into vcm counts against it} -body {
    set pairs {{p x 2e-12} {q x 1e-12}}
    set voltages {p 0.9 q 0.9 x 0.9}
    lassign [hand::move $pairs $voltages {p {vrefn 0.0} q {vcm 0.9} x float} {}] low lowered
    lassign [hand::move $pairs $voltages {p {vrefp 1.8} q {vcm 0.9} x float} {}] high raised
    list [format %.4f [dict get $lowered vrefn]] [expr {[dict get $lowered vcm] > 0}] [expr {[dict get $raised vcm] < 0}]
} -result {0.0000 1 1}

cleanupTests
