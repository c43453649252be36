# HBRM engine and the converter loop
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [test_folder hbrm]
set cases [file join $repository tests cases]

# Weights of the 2+2-bit example, MSB first, for alpha and C_PB/C_LS
proc example_weights {alpha cpb_ratio} {
    set ca [expr {$alpha * [alo::dac::ca_ideal 1.0 2]}]
    return [alo::cal::bridge_weights {2.0 1.0} {2.0 1.0} 1.0 $ca [expr {4.0 * $cpb_ratio}]]
}

# Raw codes of a loop along a fine rising ramp from low to high
proc ramp_codes {loop weights low high points} {
    set codes {}
    set step [expr {($high - $low) / $points}]
    for {set point 0} {$point < $points} {incr point} {
        lappend codes [$loop $weights [expr {$low + ($point + 0.5) * $step}]]
    }
    return $codes
}

# Weights of the 6+5-bit converter for a given Q, in LSB-array units
proc converter_weights {q} {
    set weights {}
    foreach units {32 16 8 4 2 1} {
        lappend weights [expr {$units * $q}]
    }
    return [concat $weights {16.0 8.0 4.0 2.0 1.0}]
}

# Raw codes of a loop for a uniform random input from low to high, fixed seed
proc random_codes {loop weights low high count} {
    expr {srand(7)}
    set codes {}
    for {set draw 0} {$draw < $count} {incr draw} {
        lappend codes [$loop $weights [expr {$low + rand() * ($high - $low)}]]
    }
    return $codes
}

# Count the hits of each code in a list
proc histogram {codes} {
    set counts {}
    foreach code $codes {
        dict incr counts $code
    }
    return $counts
}

# Build the raw-code stream of an iteration with given hits per window code
proc stream {start hits} {
    set codes {}
    set code $start
    foreach count $hits {
        lappend codes {*}[lrepeat $count $code]
        incr code
    }
    return $codes
}

# The 2+2-bit example of the reference paper
puts "hbrm: 2+2-bit example, conventional switching"
test example-1.1 {alpha 1 and C_PB of 20% of C_LS give a 4.6:1 step ratio, alpha 1.2 gives 4:1} -body {
    set ratios {}
    foreach alpha {1.0 1.2} {
        set weights [example_weights $alpha 0.2]
        lappend ratios [format %.3f [expr {[lindex $weights 1] / [lindex $weights 3]}]]
    }
    set ratios
} -result {4.600 4.000}

test example-1.2 {alpha 1.8 leaves codes 0011, 0111 and 1011 missing} -body {
    set weights [example_weights 1.8 0.2]
    set full [expr {[tcl::mathop::+ {*}$weights] + [lindex $weights end]}]
    set counts [histogram [ramp_codes alo::cal::sar_conventional $weights 0.0 $full 20000]]
    set missing {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $counts $code]} {
            lappend missing [format %04b $code]
        }
    }
    set missing
} -result {0011 0111 1011}

test example-1.3 {HBRM at offset 2 measures S_m = 3, so beta is 4/3} -body {
    set codes [random_codes alo::cal::sar_conventional $weights 0.0 $full 4000]
    set result [alo::cal::hbrm $codes -bits 4 -lsb 2 -offset 2 -hits 20 -iterations 5]
    list [dict get $result window] [dict get $result s] [dict get $result s_m] [format %.6f [dict get $result beta]]
} -result {{10 14} 1536 3.0 1.333333}

test example-1.4 {the paper's normalization with S_m = 3 leaves no code missing from 0 to 12} -body {
    set outputs {}
    foreach code [ramp_codes alo::cal::sar_conventional $weights 0.0 $full 20000] {
        lappend outputs [alo::cal::output_paper $code 1536]
    }
    set present [lsort -integer -unique $outputs]
    list [lindex $present 0] [lindex $present end] [llength $present]
} -result {0 12 13}

test example-1.5 {alpha 1.45 gives a DNL of about -0.5 LSB at each carry in the paper's convention} -body {
    set weights [example_weights 1.45 0.2]
    set full [tcl::mathop::+ {*}$weights]
    set points 40000
    set counts [histogram [ramp_codes alo::cal::sar_conventional $weights 0.0 $full $points]]

    # Measure each code width against one LSB-array step
    set step [expr {[lindex $weights 3] * $points / $full}]
    set result {}
    foreach code {3 7 11} {
        lappend result [format %.2f [expr {[dict get $counts $code] / $step - 1.0}]]
    }
    foreach code {1 2 5 9 13} {
        if {abs([dict get $counts $code] / $step - 1.0) > 0.01} {
            error "code $code is not one LSB-array step wide"
        }
    }
    set result
} -result {-0.52 -0.52 -0.52}

# Window checks
puts "hbrm: window and stream checks"
test window-1.1 {the default window runs from 2058 to 2121 and straddles the carry to M = 33} -body {
    alo::cal::window 12 6 10
} -result {2058 2122}

test window-1.2 {offset 10 puts the 4-bit window outside its 16 codes} -body {
    alo::cal::hbrm [stream 10 {20 20 20 20}] -bits 4 -lsb 2 -offset 10
} -returnCodes error -result {-offset: the window 18 to 21 lies outside the codes 0 to 15}

test window-1.3 {offset 3 still fits the 4-bit codes, offset 5 runs past the end} -body {
    list [alo::cal::window 4 2 3] [catch {alo::cal::window 4 2 5} message] $message
} -result {{11 15} 1 {-offset: the window 13 to 16 lies outside the codes 0 to 15}}

test window-1.4 {an aligned window straddles no carry and fails} -body {
    alo::cal::window 12 6 0
} -returnCodes error -result {-offset: the window 2048 to 2111 straddles 0 carries of the LSB part, not exactly one}

test window-1.5 {a window from code 1 fits, one from code -1 fails} -body {
    list [alo::cal::window 12 6 -2047] [catch {alo::cal::window 12 6 -2049} message] $message
} -result {{1 65} 1 {-offset: the window -1 to 62 lies outside the codes 0 to 4095}}

test stream-1.1 {a stream with no code in the window fails as empty} -body {
    alo::cal::hbrm [lrepeat 500 3] -bits 4 -lsb 2 -offset 2
} -returnCodes error -result {hbrm: the window 10 to 13 is empty, no code of the 500 given falls in it}

test stream-1.2 {a stream one code short of five iterations fails} -body {
    set codes [concat {*}[lrepeat 5 [stream 10 {20 20 20 20}]]]
    alo::cal::hbrm [lrange $codes 0 end-1] -bits 4 -lsb 2 -offset 2
} -returnCodes error -result {hbrm: iteration 5 collected 79 codes in the window, fewer than m 2^i = 80}

test stream-1.3 {the same stream with its last code runs} -body {
    dict get [alo::cal::hbrm $codes -bits 4 -lsb 2 -offset 2] s
} -result 2048

test stream-1.4 {fewer than five iterations are refused} -body {
    alo::cal::hbrm $codes -bits 4 -lsb 2 -offset 2 -iterations 4
} -returnCodes error -result {-iterations: '4' must be a whole number from 5 to 1000}

test stream-1.5 {a garbled code in the stream fails} -body {
    alo::cal::hbrm [linsert $codes 7 1x1] -bits 4 -lsb 2 -offset 2
} -returnCodes error -result {hbrm: code 8 of the stream is '1x1', not a whole number}

# S_m from histograms built code by code
puts "hbrm: S_m against hand calculations"
test hand-1.1 {hits 25, 9, 26, 20 with m = 20 give S_m = 1 + 9/20 + 1 + 1 = 3.45} -body {
    set codes [concat {*}[lrepeat 5 [stream 10 {25 9 26 20}]]]
    set result [alo::cal::hbrm $codes -bits 4 -lsb 2 -offset 2]

    # Round 3.45 x 512 = 1766.4 down to 1766
    list [dict get $result numerator] [dict get $result denominator] [dict get $result s]
} -result {345 100 1766}

test hand-1.2 {a code with exactly m/2 hits counts whole, one hit fewer counts N/m} -body {
    set whole [alo::cal::hbrm [concat {*}[lrepeat 5 [stream 10 {30 10 20 20}]]] -bits 4 -lsb 2 -offset 2]
    set part [alo::cal::hbrm [concat {*}[lrepeat 5 [stream 10 {31 9 20 20}]]] -bits 4 -lsb 2 -offset 2]
    list [dict get $whole numerator] [dict get $part numerator]
} -result {400 345}

test hand-1.3 {with odd m = 21, 11 hits count whole and 10 hits count 10/21} -body {
    set whole [alo::cal::hbrm [concat {*}[lrepeat 5 [stream 10 {31 11 21 21}]]] -bits 4 -lsb 2 -offset 2 -hits 21]
    set part [alo::cal::hbrm [concat {*}[lrepeat 5 [stream 10 {32 10 21 21}]]] -bits 4 -lsb 2 -offset 2 -hits 21]
    list [dict get $whole numerator] [dict get $part numerator] [dict get $part denominator]
} -result {420 365 105}

test hand-1.4 {the mean of unequal iterations is the ratio of their sums} -body {
    set codes [concat [stream 10 {25 9 26 20}] [stream 10 {20 20 20 20}] [stream 10 {21 19 20 20}] \
        [stream 10 {22 18 20 20}] [stream 10 {30 2 28 20}]]
    set result [alo::cal::hbrm $codes -bits 4 -lsb 2 -offset 2]

    # K = 69, 80, 80, 80, 62, so S_m = 371/100 and s = round(1899.52) = 1900
    list [dict get $result sums] [dict get $result numerator] [dict get $result s]
} -result {{69 80 80 80 62} 371 1900}

test q79-1.1 {Q7.9 rounds half up and keeps an integer S_m exact} -body {
    list [alo::cal::q79 50 1] [expr {[alo::cal::q79 50 1] / 512.0}] [alo::cal::q79 1 1024] [alo::cal::q79 1 1025]
} -result {25600 50.0 1 0}

test q79-1.2 {S_m of 128 does not fit Q7.9} -body {
    alo::cal::q79 128 1
} -returnCodes error -result {q79: S_m = 128/1 is over 127.998, the largest Q7.9 value}

test q79-1.3 {the largest Q7.9 value fits} -body {
    alo::cal::q79 65535 512
} -result 65535

# The 12-decision loop
puts "hbrm: 12-decision loop"
test loop-1.1 {input 60.2 on Q = 25.5 weights, worked through decision by decision} -body {
    set weights [converter_weights 25.5]

    # Residue after each move: 60.2 -755.8 -347.8 -143.8 -41.8 9.2 -16.3 -0.3 7.7 3.7 1.7 0.7
    # Decisions 1 0 0 0 0 1, 0 0 1 1 1 and a last 1: M = 33, L = 15
    set raw [alo::cal::sar_vcm $weights 60.2]

    # S_m = 51 as Q7.9 is 26112; c = 512 (30 - 63) = -16896, inside +-26112;
    # 16 c / s = -10.35 rounds down to -11, so D = 32 x 33 + 16 - 11 = 1061
    list $raw [expr {$raw >> 6}] [expr {$raw & 63}] [alo::cal::output $raw 26112]
} -result {2127 33 15 1061}

test loop-1.2 {input 100.3 on ideal weights gives raw code 2148 and D = 1074} -body {
    set raw [alo::cal::sar_vcm [converter_weights 32.0] 100.3]
    list $raw [alo::cal::output $raw 32768]
} -result {2148 1074}

test loop-1.3 {ideal binary weights give every raw code on the ramp in order} -body {
    set runs [alo::cal::ramp [converter_weights 32.0]]
    set codes [lmap {code count} $runs {set code}]
    expr {$codes eq [lsearch -all [lrepeat 4096 x] x]}
} -result 1

test loop-1.4 {ideal binary weights with S_m = 64 give D = raw code / 2} -body {
    set wrong 0
    foreach {code count} $runs {
        if {[alo::cal::output $code 32768] != $code >> 1} {
            incr wrong
        }
    }
    set figures [alo::cal::static_figures [alo::cal::map_runs $runs {alo::cal::output_at 32768 12 6 11}]]
    list $wrong [dict get $figures missing_codes] [dict get $figures dnl_max] [dict get $figures reversals]
} -result {0 0 0.0 0}

test loop-1.5 {HBRM on ideal weights and alpha 1 leaves S_m near 64} -body {
    set result [alo::cal::evaluate [converter_weights 32.0]]
    list [expr {abs([dict get $result s_m] - 64.0) < 0.2}] [dict get $result missing_codes] [dict get $result reversals]
} -result {1 0 0}

test loop-1.6 {the output LSB is one 32nd of two MSB-unit steps} -body {
    alo::cal::code_width [converter_weights 25.0] 6
} -result 1.5625

test loop-2.1 {a larger step to vrefn of the first bit raises the code of -1.5 from 6 to 7} -body {
    # Symmetric: 0 (2.5) 1 (0.5) 1 (-0.5) 0; with the first step down 5: 0 (3.5) 1 (1.5) 1 (0.5) 1
    list [alo::cal::sar_vcm {4 2 1} -1.5] [alo::cal::sar_vcm {4 2 1} -1.5 {5 2 1}]
} -result {6 7}

test loop-2.2 {a larger step to vrefp of the first bit lowers the code of 1.5 from 9 to 8} -body {
    # Symmetric: 1 (-2.5) 0 (-0.5) 0 (0.5) 1; with the first step up 5: 1 (-3.5) 0 (-1.5) 0 (-0.5) 0
    list [alo::cal::sar_vcm {4 2 1} 1.5] [alo::cal::sar_vcm {5 2 1} 1.5 {4 2 1}]
} -result {9 8}

test loop-2.3 {steps down of another count than the steps up fail} -body {
    alo::cal::sar_vcm {4 2 1} 1.5 {4 2}
} -returnCodes error -result {sar_vcm: 3 steps up against 2 steps down}

test loop-2.4 {a flip's weight is the mean of the steps up and down} -body {
    list [alo::cal::flip_weights {1 2} {3 4}] [catch {alo::cal::flip_weights {1 2} {3}} message] $message
} -result {{2.0 3.0} 1 {flip_weights: 2 steps up against 1 steps down}}

# Partial end codes and the two mappings
puts "hbrm: partial end codes"
foreach {index fraction plain} {1 0.1 yes 2 0.5 no 3 0.9 no} {
    test partial-1.$index "frac(Q) $fraction: the clamped mapping never steps down" -body {
        set result [alo::cal::evaluate [converter_weights [expr {25.0 + $fraction}]]]
        list [dict get $result reversals] [dict get $result missing_codes] [format %.1f [dict get $result frac_q]]
    } -result [list 0 0 $fraction]
}

test partial-2.1 {frac(Q) 0.1: the plain mapping steps down at the carries, and reversals counts it} -body {
    set result [alo::cal::evaluate [converter_weights 25.1] -mapping plain]
    expr {[dict get $result reversals] >= 60}
} -result 1

test partial-2.2 {frac(Q) 0.9: the plain mapping does not step down} -body {
    dict get [alo::cal::evaluate [converter_weights 25.9] -mapping plain] reversals
} -result 0

test integer-1.1 {Q = 25 gives S_m = 50 exactly, s = 25600, and no missing code} -body {
    set result [alo::cal::evaluate [converter_weights 25.0]]
    list [dict get $result s] [dict get $result s_m] [dict get $result missing_codes] [dict get $result reversals]
} -result {25600 50.0 0 0}

test integer-1.2 {with S_m = 50 every full code of a segment maps to one output code or two} -body {
    set outputs {}
    for {set lower 7} {$lower <= 56} {incr lower} {
        lappend outputs [alo::cal::output [expr {32 * 64 + $lower}] 25600]
    }
    list [lindex $outputs 0] [lindex $outputs end] [llength [lsort -unique $outputs]]
} -result {1024 1055 32}

test mapping-1.1 {an unknown mapping fails} -body {
    alo::cal::evaluate [converter_weights 25.5] -mapping linear
} -returnCodes error -result {-mapping: 'linear' is not a mapping (known: clamped, plain)}

# Static figures
puts "hbrm: static figures"
test static-1.1 {DNL -0.6 before +0.4 gives 0.6, and INL its largest magnitude} -body {
    set figures [alo::cal::static_figures {0 100 1 100 2 40 3 140 4 120 5 100} 0]
    list [dict get $figures dnl_max] [format %.1f [dict get $figures inl_max]] [dict get $figures missing_codes]
} -result {0.6 0.6 0}

test static-1.2 {+0.4 before -0.6 gives the same} -body {
    set figures [alo::cal::static_figures {0 100 1 120 2 140 3 40 4 100 5 100} 0]
    list [dict get $figures dnl_max] [format %.1f [dict get $figures inl_max]]
} -result {0.6 0.6}

test static-1.3 {a larger positive DNL wins over a smaller negative one in either order} -body {
    set first [alo::cal::static_figures {0 100 1 170 2 70 3 60 4 100 5 100} 0]
    set second [alo::cal::static_figures {0 100 1 60 2 70 3 170 4 100 5 100} 0]
    list [format %.1f [dict get $first dnl_max]] [format %.1f [dict get $second dnl_max]]
} -result {0.7 0.7}

test static-1.4 {a code that never occurs between the ends is missing} -body {
    set figures [alo::cal::static_figures {0 100 1 100 3 200 4 100 5 100} 0]
    list [dict get $figures missing_codes] [dict get $figures dnl_max]
} -result {1 1.0}

test static-1.5 {one downward step counts one reversal} -body {
    dict get [alo::cal::static_figures {0 70 2 70 1 70 3 70 4 70} 0] reversals
} -result 1

test static-1.6 {64 points a code pass the density check, 63.75 fail} -body {
    set good [alo::cal::static_figures {0 64 1 64 2 64 3 64 4 64 5 64}]
    list [dict get $good points] [catch {alo::cal::static_figures {0 64 1 64 2 64 3 64 4 63 5 64}} message] $message
} -result {64.0 1 {static_figures: the ramp gives 63.8 points per code, fewer than 64}}

test static-1.7 {a ramp of two codes fails} -body {
    alo::cal::static_figures {0 100 1 100} 0
} -returnCodes error -result {static_figures: the ramp gives fewer than three codes}

# Weights file and the post script
puts "hbrm: weights file and post script"
set good [file join $cases weights_tt.txt]
set handle [open $good]
set text [read $handle]
close $handle

# Write a changed copy of the good weights file
proc variant {name from to} {
    global folder text
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line $from $text $to]
    close $handle
    return $path
}

test weights-1.1 {the bench's file gives eleven weights, bit 10 first, and both carry codes} -body {
    set measured [alo::cal::read_weights $good]
    list [llength [dict get $measured weights]] [lindex [dict get $measured weights] 0] [dict get $measured carry_high]
} -result {11 4.6820033333e-01 1.7088222222e-02}

test weights-1.2 {a missing file fails} -body {
    alo::cal::read_weights [file join $folder none.txt]
} -returnCodes error -match glob -result {weights: no readable file at *none.txt}

test weights-1.3 {a garbled number fails} -body {
    alo::cal::read_weights [variant garbled.txt {^weight_3 = .*$} {weight_3 = 4.66.2e-03}]
} -returnCodes error -match glob -result {weights: line 9 of *garbled.txt is not 'name = number': 'weight_3 = 4.66.2e-03'}

test weights-1.4 {a file without weight_3 fails} -body {
    alo::cal::read_weights [variant short.txt {^weight_3 = .*\n} {}]
} -returnCodes error -match glob -result {weights: *short.txt lacks weight_3}

test weights-1.5 {a file without the carry codes fails} -body {
    alo::cal::read_weights [variant carry.txt {^carry_high = .*\n} {}]
} -returnCodes error -match glob -result {weights: *carry.txt lacks carry_high}

test weights-1.6 {a negative weight fails} -body {
    alo::cal::read_weights [variant negative.txt {^weight_5 = } {weight_5 = -}]
} -returnCodes error -match glob -result {weights: weight_5 in *negative.txt is -1.4738777778e-02, not positive}

test weights-1.7 {a weight given twice fails} -body {
    alo::cal::read_weights [variant twice.txt {^(weight_0 = .*)$} "\\1\n\\1"]
} -returnCodes error -match glob -result {weights: weight_0 is given twice in *twice.txt}

# The bench's file with each bit's steps up and down, at tt and at ff_hot
set steps_tt [file join $cases weights_steps_tt.txt]
set steps_ff [file join $cases weights_steps_ff_hot.txt]
set handle [open $steps_tt]
set steps_text [read $handle]
close $handle

# Write a changed copy of the tt file with steps
proc steps_variant {name from to} {
    global folder steps_text
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line $from $steps_text $to]
    close $handle
    return $path
}

test weights-2.1 {the steps of the file at ff_hot are eleven each way, and bit 10's step up is the smaller} -body {
    set measured [alo::cal::read_weights $steps_ff]
    set up [dict get $measured up]
    set down [dict get $measured down]
    list [llength $up] [llength $down] [expr {[lindex $up 0] < [lindex $down 0]}] [format %.4f [lindex $up 0]]
} -result {11 11 1 0.4618}

test weights-2.5 {bit 10's step up over its step down at ff_hot agrees within 0.05% with its plate's levels in the same run} -body {
    # The plate reaches 1.972549 V at vrefp and 0.000772 V at vrefn, with vcm at 0.99 V
    set plate [expr {(1.972549 - 0.99) / (0.99 - 0.000772)}]
    set ratio [expr {[lindex $up 0] / [lindex $down 0]}]
    list [format %.5f $plate] [format %.5f $ratio] [expr {abs($ratio - $plate) < 5e-4}]
} -result {0.99325 0.99310 1}

test weights-2.2 {a file with steps but without up_3 fails} -body {
    alo::cal::read_weights [steps_variant no_up.txt {^up_3 = .*\n} {}]
} -returnCodes error -match glob -result {weights: *no_up.txt holds steps but lacks up_3}

test weights-2.3 {a negative step down fails} -body {
    alo::cal::read_weights [steps_variant negative_down.txt {^down_0 = } {down_0 = -}]
} -returnCodes error -match glob -result {weights: down_0 in *negative_down.txt is -*, not positive}

test weights-2.4 {a step of a bit the DAC does not have fails} -body {
    alo::cal::read_weights [steps_variant extra.txt {^(up_0 = .*)$} "\\1\nup_11 = 0.9"]
} -returnCodes error -match glob -result {weights: *extra.txt holds steps of bits other than 11 to 0}

# Run the post script in a folder of its own
proc post {path} {
    global folder repository
    set run [file join $folder run_[file rootname [file tail $path]]]
    file mkdir $run
    file copy -force $path [file join $run weights.txt]
    return [exec tclsh [file join $repository benches linearity_post.tcl] $run 2>@1]
}

test post-1.1 {the post script prints each figure once} -body {
    set output [post $steps_tt]
    puts $output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value] && [string is double -strict $value]} {
            lappend names $name
        }
    }
    lsort $names
} -result {carry_lsb carry_step_lsb dnl_max frac_q inl_max missing_codes reversals s_m}

test post-1.2 {the post script fails on a garbled weights file} -body {
    post [file join $folder garbled.txt]
} -returnCodes error -match glob -result {linearity_post: weights: line 9 of *}

test post-1.3 {the post script fails on a short weights file} -body {
    post [file join $folder short.txt]
} -returnCodes error -match glob -result {linearity_post: weights: * lacks weight_3*}

test post-1.4 {the post script fails where the bench wrote no weights file} -body {
    set run [file join $folder run_empty]
    file mkdir $run
    exec tclsh [file join $repository benches linearity_post.tcl] $run 2>@1
} -returnCodes error -match glob -result {linearity_post: weights: no readable file at *}

test post-1.5 {a stored S_m replaces the die's HBRM} -body {
    set output [exec tclsh [file join $repository benches linearity_post.tcl] [file join $folder run_weights_steps_tt] -stored 26624 2>@1]
    regexp -line {^s_m = (.*)$} $output -> value
    set value
} -result 52.000000

test post-1.6 {an unknown option of the post script fails} -body {
    exec tclsh [file join $repository benches linearity_post.tcl] [file join $folder run_weights_steps_tt] -store 26624 2>@1
} -returnCodes error -match glob -result {linearity_post: unknown option -store (known: -stored)*}

test post-1.7 {the post script fails on a weights file without the steps} -body {
    post $good
} -returnCodes error -match glob -result {linearity_post: weights: * holds no steps up_K and down_K*}

test post-2.1 {at ff_hot the steps up and down miss codes where the flips of the same run miss none} -body {
    set output [post $steps_ff]
    regexp -line {^missing_codes = (\d+)$} $output -> missing
    regexp -line {^dnl_max = (\S+)$} $output -> dnl
    set flips [alo::cal::evaluate [dict get [alo::cal::read_weights $steps_ff] weights]]
    list [expr {$missing > 0}] [expr {$dnl > 0.9}] [dict get $flips missing_codes] [expr {[dict get $flips dnl_max] < 0.9}]
} -result {1 1 0 1}

test post-2.2 {the steps of the tt file give the figures of its flips within 0.05 LSB} -body {
    set measured [alo::cal::read_weights $steps_tt]
    set steps [alo::cal::evaluate [dict get $measured up] -down [dict get $measured down]]
    set flips [alo::cal::evaluate [dict get $measured weights]]
    list [dict get $steps missing_codes] [expr {abs([dict get $steps dnl_max] - [dict get $flips dnl_max]) < 0.05}] \
        [expr {abs([dict get $steps inl_max] - [dict get $flips inl_max]) < 0.05}]
} -result {0 1 1}

test stored-1.1 {a stored word of 1 to 65535 is taken, 0 and 65536 are refused} -body {
    set weights [converter_weights 25.0]
    list [dict get [alo::cal::evaluate $weights -stored 25600] s] \
        [catch {alo::cal::evaluate $weights -stored 0} message] $message \
        [catch {alo::cal::evaluate $weights -stored 65536} message] $message
} -result {25600 1 {-stored: '0' must be a whole number from 1 to 65535} 1 {-stored: '65536' must be a whole number from 1 to 65535}}

# Carry step against its hand value
test carry-1.1 {a measured carry 0.3 LSB short of the weights' prediction reads 0.3} -body {
    set weights [converter_weights 25.0]

    # Two MSB-unit steps of 25 give 50 raw codes, and the output LSB is 50/32 = 1.5625
    set predicted [expr {2.0 * (800.0 - 400.0 - 200.0 - 100.0 - 50.0 - 25.0)}]
    set carry [alo::cal::carry_step $weights -30.0 [expr {-30.0 + $predicted - 0.3 * 1.5625}]]
    list [format %.4f [dict get $carry predicted]] [format %.4f [dict get $carry measured]] [format %.4f [dict get $carry error]]
} -result {32.0000 31.7000 0.3000}

test carry-1.2 {a carry that is too large reads the same magnitude} -body {
    set carry [alo::cal::carry_step $weights -30.0 [expr {-30.0 + $predicted + 0.3 * 1.5625}]]
    format %.4f [dict get $carry error]
} -result 0.3000

file delete -force $folder
cleanupTests
