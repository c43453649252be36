# Read post script
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository benches read_post.tcl]
set folder [test_folder read_post]
set script [file join $repository benches read_post.tcl]

# Sample a piecewise-linear wave of sorted {time value} points at rising times
proc sample {points times} {
    set result {}
    set index 0
    set last [expr {[llength $points] - 1}]
    foreach time $times {
        while {$index < $last && [lindex $points $index+1 0] <= $time} {
            incr index
        }
        lassign [lindex $points $index] t0 v0
        if {$index == $last} {
            lappend result $v0
            continue
        }
        lassign [lindex $points $index+1] t1 v1
        lappend result [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Write a run folder from a compact description of its reads
# Reads are listed by word, one every 20 ns from 10 ns with clk high for 10 ns (at most
# half the period), and the last holds clk high for 100 ns. Times are in ns after a
# read's rising clk, and each option lists its reads:
#   -periods {read time}                  time from the read before
#   -highs {read width}                   clk high time
#   -access {read bit time}               moves a changing q bit from 2 ns
#   -flips {read bit time}                toggles a q bit
#   -wrong {read hex}                     settles q to this value instead of the word
#   -bitlines {read column fraction}      sets the level a bitline falls to
#   -falls {read column time}             moves a bitline's fall from 2 ns
#   -dips {read column fraction from to}  holds a bitline at a level between two times
#   -strobe {read {open close}}           replaces the 1 ns to 6 ns pulse (empty for none)
# The option -drop leaves columns out of the waveform file.
proc synthetic {name args} {
    global folder
    set options [dict merge {
        -reads {0 15} -periods {} -highs {} -access {} -flips {} -wrong {}
        -bitlines {} -falls {} -dips {} -strobe {} -drop {}
        -content {01 03 07 0F 1F 3F 7F FF FE FC F8 F0 E0 C0 80 00}
    } $args]
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set ns 1e-9
    set supply 1.8
    set edge [expr {0.1 * $ns}]
    set high [expr {10 * $ns}]
    set window [expr {10 * $ns}]
    set hold [expr {100 * $ns}]
    set period [expr {20 * $ns}]
    set reads [dict get $options -reads]
    set count [llength $reads]

    # Content
    set handle [open [file join $run content.hex] w]
    puts $handle "# Synthetic content, word 0 first"
    puts $handle [join [dict get $options -content] \n]
    close $handle
    set values [lmap word [dict get $options -content] {expr {"0x$word" + 0}}]

    # Schedule
    set rises {}
    set handle [open [file join $run schedule.txt] w]
    foreach {entry value} [list supply_level $supply edge_time $edge high_time $high \
        window_time $window hold_time $hold read_count $count word_count 16 bit_count 8] {
        puts $handle [format "%s = %.10e" $entry $value]
    }
    set rise [expr {10 * $ns - $period}]
    for {set k 0} {$k < $count} {incr k} {
        set gap [expr {[dict exists [dict get $options -periods] $k] ? [dict get $options -periods $k] * $ns : $period}]
        set rise [expr {$rise + $gap}]
        lappend rises $rise
        puts $handle [format "rise_%d = %.10e" $k $rise]
        puts $handle [format "word_%d = %.10e" $k [lindex $reads $k]]
    }
    close $handle
    set stop [expr {[lindex $rises end] + $hold + $period}]

    # Clock, strobe and bitlines
    set waves [dict create]
    set bitlines [dict create]
    set clk {{0 0}}
    set strobe {{0 0}}
    for {set column 0} {$column < 16} {incr column} {
        dict set bitlines $column [list [list 0 $supply]]
    }
    for {set k 0} {$k < $count} {incr k} {
        set rise [lindex $rises $k]
        set word [lindex $reads $k]
        set following [expr {$k == $count - 1 ? $stop : [lindex $rises $k+1]}]
        set width [expr {$k == $count - 1 ? $hold : min($high, ($following - $rise) / 2)}]
        if {[dict exists [dict get $options -highs] $k]} {
            set width [expr {[dict get $options -highs $k] * $ns}]
        }
        lappend clk [list [expr {$rise - $edge / 2}] 0] [list [expr {$rise + $edge / 2}] $supply] \
            [list [expr {$rise + $width - $edge / 2}] $supply] [list [expr {$rise + $width + $edge / 2}] 0]
        set pulse {1 6}
        if {[dict exists [dict get $options -strobe] $k]} {
            set pulse [dict get $options -strobe $k]
        }
        if {[llength $pulse]} {
            lassign $pulse open close
            lappend strobe [list [expr {$rise + $open * $ns - $edge / 2}] 0] [list [expr {$rise + $open * $ns + $edge / 2}] $supply] \
                [list [expr {$rise + $close * $ns - $edge / 2}] $supply] [list [expr {$rise + $close * $ns + $edge / 2}] 0]
        }

        # Fall through half the supply at the fall time, and return before the next read
        set back [expr {min($rise + $window + $ns, $following - $edge)}]
        for {set column 0} {$column < 16} {incr column} {
            set level 0.95
            if {$column % 2 == $word % 2 && !(([lindex $values $word] >> ($column / 2)) & 1)} {
                set level 0.05
            }
            set fall 2
            foreach {read place fraction} [dict get $options -bitlines] {
                if {$read == $k && $place == $column} {
                    set level $fraction
                }
            }
            foreach {read place at} [dict get $options -falls] {
                if {$read == $k && $place == $column} {
                    set fall $at
                }
            }
            set volts [expr {$level * $supply}]
            set start [expr {$rise + $fall * $ns}]
            set points [list [list [expr {$start - $edge / 2}] $supply] [list [expr {$start + $edge / 2}] $volts] \
                [list [expr {$back - $edge}] $volts] [list $back $supply]]
            if {$volts < $supply / 2} {
                lappend points [list $start [expr {$supply / 2}]]
            }
            foreach {read place fraction from to} [dict get $options -dips] {
                if {$read == $k && $place == $column} {
                    set base [expr {$to < $fall ? $supply : $volts}]
                    set from [expr {$rise + $from * $ns}]
                    set to [expr {$rise + $to * $ns}]
                    set dip [expr {$fraction * $supply}]
                    lappend points [list [expr {$from - $edge}] $base] [list $from $dip] [list $to $dip] [list [expr {$to + $edge}] $base]
                }
            }
            dict lappend bitlines $column {*}$points
        }
    }
    lappend clk [list $stop 0]
    lappend strobe [list $stop 0]
    dict set waves clk $clk
    dict set waves xdut.strobe $strobe

    # Q bits, each event either a read's target or a toggle
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set events {}
        for {set k 0} {$k < $count} {incr k} {
            set rise [lindex $rises $k]
            set target [lindex $values [lindex $reads $k]]
            if {[dict exists [dict get $options -wrong] $k]} {
                set target [expr {"0x[dict get $options -wrong $k]" + 0}]
            }
            set time 2
            foreach {read place at} [dict get $options -access] {
                if {$read == $k && $place == $bit} {
                    set time $at
                }
            }
            lappend events [list [expr {$rise + $time * $ns}] set [expr {($target >> $bit) & 1}]]
            foreach {read place at} [dict get $options -flips] {
                if {$read == $k && $place == $bit} {
                    lappend events [list [expr {$rise + $at * $ns}] toggle 0]
                }
            }
        }
        set now 0
        set points {{0 0}}
        foreach event [lsort -real -index 0 $events] {
            lassign $event time kind target
            set next [expr {$kind eq "set" ? $target : 1 - $now}]
            if {$next != $now} {
                lappend points [list [expr {$time - $edge}] [expr {$now * $supply}]] [list [expr {$time + $edge}] [expr {$next * $supply}]]
                set now $next
            }
        }
        lappend points [list $stop [expr {$now * $supply}]]
        dict set waves "\"q\[$bit\]\"" $points
    }
    for {set column 0} {$column < 16} {incr column} {
        dict lappend bitlines $column [list $stop $supply]
        dict set waves "\"xdut.bl\[$column\]\"" [lsort -real -index 0 [dict get $bitlines $column]]
    }

    # Waveform file on the union of every wave's points
    set names [list clk]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend names "\"q\[$bit\]\""
    }
    for {set column 0} {$column < 16} {incr column} {
        lappend names "\"xdut.bl\[$column\]\""
    }
    lappend names xdut.strobe
    set kept {}
    foreach wave $names {
        if {$wave ni [dict get $options -drop]} {
            lappend kept $wave
        }
    }
    set names $kept
    set times {}
    foreach wave $names {
        lappend times {*}[lmap point [dict get $waves $wave] {lindex $point 0}]
    }
    set times [lsort -real -unique $times]
    set columns [list $times]
    foreach wave $names {
        lappend columns [sample [dict get $waves $wave] $times]
    }
    set handle [open [file join $run read.dat] w]
    puts $handle [join [linsert $names 0 " time"] " "]
    for {set row 0} {$row < [llength $times]} {incr row} {
        puts $handle [join [lmap column $columns {format " %.12e" [lindex $column $row]}] ""]
    }
    close $handle
    return $run
}

# Figures of a folder against its own content file
proc figures {run} {
    read::figures $run [file join $run content.hex]
}

# Pick figures, each with its own format
proc pick {figures args} {
    lmap {name format} $args {format $format [dict get $figures $name]}
}

# Run the script on a folder and return its exit code and first line
proc run {run {content ""}} {
    global script
    if {$content eq ""} {
        set content [file join $run content.hex]
    }
    set code [catch {exec tclsh $script $content $run} output]
    return [list $code [lindex [split $output \n] 0]]
}

# Replace one entry of a run folder's schedule
proc reschedule {run name value} {
    set path [file join $run schedule.txt]
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -line "^$name = .*\$" $text [format "%s = %.10e" $name $value] text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $run
}

puts "read_post: writing synthetic runs into $folder"
puts "read_post: access against the window"
test access-1.1 {a bit that arrives 10.05 ns after the rising clk misses the window} -body {
    set figures [figures [synthetic late -access {0 0 10.05}]]
    list [format %.2f [dict get $figures access_ns]] [expr {[dict get $figures errors] > 0}] [dict get $figures errors_window]
} -result {10.05 1 1}

test access-1.2 {a bit that arrives 9.95 ns after the rising clk passes} -body {
    set figures [figures [synthetic early -access {0 0 9.95}]]
    list [format %.2f [dict get $figures access_ns]] [dict get $figures errors]
} -result {9.95 0}

puts "read_post: bitline of a 1"
test bitline-2.1 {a bitline of a 1 at 69.9% of the supply at the window's end is reported as such} -body {
    format %.2f [dict get [figures [synthetic low -bitlines {0 0 0.699}]] bl_one_pct]
} -result 69.90

test bitline-2.2 {a bitline of a 1 at 70.1% of the supply at the window's end is reported as such} -body {
    format %.2f [dict get [figures [synthetic high -bitlines {0 0 0.701}]] bl_one_pct]
} -result 70.10

test bitline-2.7 {a dip of a 1 to 50% while the latch is open leaves the figure at the window's end alone} -body {
    set figures [figures [synthetic dip_window -dips {0 0 0.50 3 4}]]
    pick $figures bl_one_pct %.2f bl_open_pct %.2f
} -result {95.00 50.00}

test bitline-2.8 {the lower bitline while the latch is open wins in both orders of two reads} -body {
    set first [figures [synthetic open_first -reads {0 1 15} -dips {0 0 0.60 3 4 1 3 0.80 3 4}]]
    set second [figures [synthetic open_second -reads {0 1 15} -dips {0 0 0.80 3 4 1 3 0.60 3 4}]]
    list [pick $first bl_open_pct %.2f bl_open_word %d bl_open_column %d] [pick $second bl_open_pct %.2f bl_open_word %d bl_open_column %d]
} -result {{60.00 0 0} {60.00 1 3}}

test bitline-2.3 {a dip of a 1 to 69.9% inside the latch-open interval counts} -body {
    format %.2f [dict get [figures [synthetic dip_inside -dips {0 0 0.699 3 4}]] bl_open_pct]
} -result 69.90

test bitline-2.4 {a dip of a 1 to 50% that has recovered just before the strobe opens does not count} -body {
    format %.2f [dict get [figures [synthetic dip_before -dips {0 0 0.50 0.5 0.89}]] bl_open_pct]
} -result 95.00

test bitline-2.5 {a dip of a 1 to 50% that starts just after the strobe closes does not count} -body {
    format %.2f [dict get [figures [synthetic dip_after -dips {0 0 0.50 6.11 7}]] bl_open_pct]
} -result 95.00

test bitline-2.6 {a dip of a 1 that ends at 69.9% as the strobe opens counts} -body {
    format %.2f [dict get [figures [synthetic dip_edge -dips {0 0 0.699 0.5 1}]] bl_open_pct]
} -result 69.90

puts "read_post: worst read and worst column"
test worst-3.1 {the slower read wins when it comes second} -body {
    set figures [figures [synthetic slow_second -reads {0 1 15} -access {0 0 3 1 1 5}]]
    pick $figures access_ns %.2f access_word %d access_bit %d
} -result {5.00 1 1}

test worst-3.2 {the slower read wins when it comes first} -body {
    set figures [figures [synthetic slow_first -reads {0 1 15} -access {0 0 5 1 1 3}]]
    pick $figures access_ns %.2f access_word %d access_bit %d
} -result {5.00 0 0}

test worst-3.3 {the lower bitline wins when it comes second} -body {
    set figures [figures [synthetic weak_second -reads {0 1 15} -bitlines {0 0 0.80 1 3 0.75}]]
    pick $figures bl_one_pct %.2f bl_one_word %d bl_one_column %d
} -result {75.00 1 3}

test worst-3.4 {the lower bitline wins when it comes first} -body {
    set figures [figures [synthetic weak_first -reads {0 1 15} -bitlines {0 0 0.75 1 3 0.80}]]
    pick $figures bl_one_pct %.2f bl_one_word %d bl_one_column %d
} -result {75.00 0 0}

puts "read_post: missing and garbled inputs"
test input-4.1 {a folder without waveforms fails} -body {
    set run [synthetic nowaves]
    file delete [file join $run read.dat]
    figures $run
} -returnCodes error -match glob -result {no readable waveform file at *}

test input-4.2 {a folder without a schedule fails} -body {
    set run [synthetic noschedule]
    file delete [file join $run schedule.txt]
    figures $run
} -returnCodes error -match glob -result {no readable schedule at *}

test input-4.3 {a non-numeric waveform value fails} -body {
    set run [synthetic nan]
    set handle [open [file join $run read.dat] a]
    puts $handle " 1e-06 [join [lrepeat 5 0] " "] nan [join [lrepeat 20 0] " "]"
    close $handle
    figures $run
} -returnCodes error -match glob -result {line * holds 'nan' in column "q\[3\]"}

test input-4.4 {a short waveform row fails} -body {
    set run [synthetic short]
    set handle [open [file join $run read.dat] a]
    puts $handle " 1e-06 0 0 0"
    close $handle
    figures $run
} -returnCodes error -match glob -result {line * has 4 fields, not 27}

test input-4.5 {a header without q[3] fails} -body {
    figures [synthetic noq3 -drop {{"q[3]"}}]
} -returnCodes error -match glob -result {* has no column "q\[3\]" *}

test input-4.6 {a header without q[7] fails even when no word sets bit 7} -body {
    figures [synthetic noq7 -drop {{"q[7]"}} -content {01 03 07 0F 1F 3F 7F 7E 7C 78 70 60 40 20 10 00}]
} -returnCodes error -match glob -result {*q\[7\]*}

test input-4.7 {a missing content file fails} -body {
    read::figures [synthetic nocontent] [file join $folder nocontent missing.hex]
} -returnCodes error -match glob -result {-code: no readable content file *}

test input-4.8 {a content file of 15 words fails} -body {
    set run [synthetic fifteen]
    set handle [open [file join $run content.hex] w]
    puts $handle [join {01 03 07 0F 1F 3F 7F FF FE FC F8 F0 E0 C0 80} \n]
    close $handle
    figures $run
} -returnCodes error -match glob -result {-code: * holds 15 words, not the 16 *}

test input-4.9 {the 16-word content is taken when no read asks for word 15} -body {
    dict get [figures [synthetic short_reads -reads {0 1}]] errors
} -result 0

test input-4.10 {a read without a strobe pulse fails} -body {
    figures [synthetic nostrobe -reads {0 1 15} -strobe {1 {}}]
} -returnCodes error -result {the sense strobe gives no whole pulse in read 1}

test input-4.11 {the post script exits with an error on a folder without waveforms} -body {
    set run [synthetic exit]
    file delete [file join $run read.dat]
    run $run
} -match glob -result {1 {read_post: no readable waveform file at *}}

test input-4.12 {a schedule whose rise_1 is not after rise_0 fails} -body {
    figures [reschedule [synthetic same_rise -reads {0 1 15}] rise_1 10e-9]
} -returnCodes error -result {read 0 has no room before the next read}

test input-4.13 {a schedule that runs past the waveforms fails} -body {
    figures [reschedule [synthetic past_end] rise_1 1e-6]
} -returnCodes error -result {read 0 has no room before the next read}

test input-4.14 {a run whose reads hold no 0 bit fails on the bitline fall} -body {
    figures [synthetic all_ones -content [lrepeat 16 FF]]
} -returnCodes error -result {no read has a bit of 0, so no bitline fall can be timed}

puts "read_post: q moving outside the window"
test move-5.1 {a q that dips through half the supply while clk is low counts} -body {
    set figures [figures [synthetic dip -flips {0 3 14 0 3 15}]]
    pick $figures errors %d errors_window %d errors_late %d errors_moved %d
} -result {1 0 0 1}

test move-5.2 {a q that changes while the last read holds clk high counts} -body {
    set figures [figures [synthetic drift -flips {1 2 50}]]
    pick $figures errors %d errors_window %d errors_late %d errors_moved %d
} -result {2 0 1 1}

puts "read_post: clean run"
test clean-6.1 {every word read right, fast and with high bitlines gives no error} -body {
    set figures [figures [synthetic clean -reads {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15}]]
    pick $figures errors %d access_ns %.3f bl_one_pct %.2f strobe_open_ns %.3f strobe_close_ns %.3f \
        bl_half_ns %.3f strobe_ratio %.3f
} -result {0 2.000 95.00 1.000 6.000 2.000 0.500}

test clean-6.2 {the post script prints the clean run's figures} -body {
    run [file join $folder clean]
} -result {0 {errors = 0}}

# Every 0 bit falls at 2 ns in the clean run, so the word and column of a tie are not checked
test clean-6.3 {the post script prints the bitline fall and strobe figures of the clean run} -body {
    set run [file join $folder clean]
    set output [exec tclsh $script [file join $run content.hex] $run]
    lsearch -all -inline -regexp [split $output \n] {^(bl_half|strobe_ratio)}
} -match glob -result {{bl_half_ns = 2.000} {bl_half_word = [0-9]*} {bl_half_column = [0-9]*} {strobe_ratio = 0.500} {strobe_ratio_word = [0-9]*}}

puts "read_post: reads close together"
test close-7.1 {a bit that settles just before the next rising clk 8 ns later passes} -body {
    set figures [figures [synthetic close_early -reads {0 1 15} -periods {1 8} -access {0 0 7.89}]]
    pick $figures errors %d access_ns %.3f
} -result {0 7.890}

test close-7.2 {a bit that settles just after the next rising clk 8 ns later counts} -body {
    set figures [figures [synthetic close_late -reads {0 1 15} -periods {1 8} -access {0 0 7.91}]]
    pick $figures errors %d errors_window %d errors_late %d errors_moved %d
} -result {2 1 1 0}

puts "read_post: reads of the wrong value"
test wrong-8.1 {a short clk pulse that reads 0xFF for word 3 counts its four 0 bits} -body {
    set figures [figures [synthetic short_pulse -reads {3 15} -highs {0 1} -wrong {0 FF}]]
    pick $figures errors %d errors_window %d errors_late %d errors_moved %d
} -result {8 4 4 0}

test wrong-8.2 {an address change that reads word 8 for word 7 counts bit 0} -body {
    set figures [figures [synthetic address_change -reads {7 15} -wrong {0 FE}]]
    pick $figures errors %d errors_window %d errors_late %d errors_moved %d
} -result {2 1 1 0}

test wrong-8.3 {the short pulse read, then the address change read} -body {
    set figures [figures [synthetic pulse_first -reads {3 7 15} -highs {0 1} -wrong {0 FF 1 FE}]]
    pick $figures errors %d errors_window %d errors_late %d errors_moved %d
} -result {10 5 5 0}

test wrong-8.4 {the address change read, then the short pulse read} -body {
    set figures [figures [synthetic change_first -reads {7 3 15} -highs {1 1} -wrong {0 FE 1 FF}]]
    pick $figures errors %d errors_window %d errors_late %d errors_moved %d
} -result {10 5 5 0}

puts "read_post: bitline fall of a 0"
test half-9.1 {the slower fall wins when it comes second} -body {
    set figures [figures [synthetic fall_second -reads {8 6 7} -falls {0 0 2.5 1 14 3.5}]]
    pick $figures bl_half_ns %.3f bl_half_word %d bl_half_column %d
} -result {3.500 6 14}

test half-9.2 {the slower fall wins when it comes first} -body {
    set figures [figures [synthetic fall_first -reads {8 6 7} -falls {0 0 3.5 1 14 2.5}]]
    pick $figures bl_half_ns %.3f bl_half_word %d bl_half_column %d
} -result {3.500 8 0}

test half-9.3 {a bitline of a 0 that never falls gives the whole window} -body {
    set figures [figures [synthetic no_fall -reads {8 7} -bitlines {0 0 1.0}]]
    pick $figures bl_half_ns %.3f bl_half_word %d bl_half_column %d
} -result {10.000 8 0}

test half-9.4 {a bitline of a 0 that never falls before a read 8 ns later gives the time to that read} -body {
    set figures [figures [synthetic no_fall_close -reads {8 7} -periods {1 8} -bitlines {0 0 1.0}]]
    pick $figures bl_half_ns %.3f bl_half_word %d bl_half_column %d
} -result {7.900 8 0}

# Hold the bitline low until 1 ns after the rising clk, as a late precharge would
# Its rise through half the supply is not a fall and must not be timed.
test half-9.5 {a bitline of a 0 still low at the rising clk is timed at its fall} -body {
    set figures [figures [synthetic late_precharge -reads {8 7} -dips {0 0 0.05 -1 1}]]
    pick $figures bl_half_ns %.3f bl_half_word %d bl_half_column %d
} -result {2.000 8 0}

puts "read_post: strobe against the bitline fall"
test ratio-10.1 {a strobe open at 3 ns against a slowest fall of 1.5 ns gives 2} -body {
    set figures [figures [synthetic ratio_hand -reads {9 7} -strobe {0 {3 6}} -falls {0 1 1.0 0 3 1.5}]]
    pick $figures strobe_ratio %.3f strobe_ratio_word %d
} -result {2.000 9}

test ratio-10.2 {the least ratio wins when it comes second} -body {
    set figures [figures [synthetic ratio_second -reads {8 6 7} -strobe {0 {3 6} 1 {3 6}} -falls {0 0 1.5 1 14 2.5}]]
    pick $figures strobe_ratio %.3f strobe_ratio_word %d
} -result {1.200 6}

test ratio-10.3 {the least ratio wins when it comes first} -body {
    set figures [figures [synthetic ratio_first -reads {6 8 7} -strobe {0 {3 6} 1 {3 6}} -falls {0 14 2.5 1 0 1.5}]]
    pick $figures strobe_ratio %.3f strobe_ratio_word %d
} -result {1.200 6}

cleanupTests
