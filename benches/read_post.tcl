# Read post script
source [file join [file dirname [file normalize [info script]]] waves.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap

namespace eval read {
    namespace import ::waves::*
}

# Times at which a wave crosses a level between two times, either way or only falling
proc read::crossings {times values level from to {sense any}} {
    set found {}
    set first [expr {[index_at $times $from] + 1}]
    set last [index_at $times $to]
    set previous [value_at $times $values $from]
    set previous_time $from
    for {set index $first} {$index <= $last + 1 && $index < [llength $times]} {incr index} {
        set now [lindex $times $index]
        set value [lindex $values $index]
        if {$now > $to} {
            set value [value_at $times $values $to]
            set now $to
        }
        if {($sense ne "fall" || $value < $previous) && (($previous - $level) * ($value - $level) < 0 || ($value == $level && $previous != $level))} {
            lappend found [expr {$previous_time + ($now - $previous_time) * ($level - $previous) / double($value - $previous)}]
        }
        set previous $value
        set previous_time $now
        if {$now >= $to} {
            break
        }
    }
    return $found
}

# Lowest value of a wave between two times
proc read::lowest {times values from to} {
    set low [expr {min([value_at $times $values $from], [value_at $times $values $to])}]
    set first [expr {[index_at $times $from] + 1}]
    for {set index $first} {$index < [llength $times] && [lindex $times $index] < $to} {incr index} {
        set low [expr {min($low, [lindex $values $index])}]
    }
    return $low
}

# Figures of one run folder against the content the ROM was built from
proc read::figures {folder content} {
    set schedule [read_schedule [file join $folder schedule.txt]]
    set supply [entry $schedule supply_level]
    set edge [entry $schedule edge_time]
    set window [entry $schedule window_time]
    set reads [expr {int([entry $schedule read_count])}]
    if {$reads < 1} {
        error "the schedule holds no read"
    }

    # Name the q and bitline columns of a ROM of the schedule's width
    set bits [expr {int([entry $schedule bit_count])}]
    set words [expr {int([entry $schedule word_count])}]
    if {$bits < 1 || $words < 1} {
        error "the schedule gives $bits bits and $words words"
    }
    set path [file join $folder read.dat]
    set q_names {}
    set bl_names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend q_names "\"q\[$bit\]\""
    }
    for {set column 0} {$column < 2 * $bits} {incr column} {
        lappend bl_names "\"xdut.bl\[$column\]\""
    }
    set waves [read_waves $path [list clk {*}$q_names {*}$bl_names xdut.strobe]]
    set times [dict get $waves time]
    set values [alo::rom::read_code $content $words $bits]

    # Judge each read: q at the window's end, q just before the next read, and any move between
    set level [expr {$supply / 2.0}]
    set stop [lindex $times end]
    set errors_window 0
    set errors_late 0
    set errors_moved 0
    set access {}
    set bitline {}
    set open_lows {}
    set opens {}
    set closes {}
    set halves {}
    set ratios {}
    for {set k 0} {$k < $reads} {incr k} {
        set rise [entry $schedule rise_$k]
        set word [expr {int([entry $schedule word_$k])}]
        if {$word >= [llength $values]} {
            error "read $k asks for word $word, beyond the [llength $values] words of $content"
        }
        set expected [lindex $values $word]
        set next [expr {$k + 1 < $reads ? [entry $schedule rise_[expr {$k + 1}]] - $edge : $stop}]
        if {$next <= $rise || $next > $stop} {
            error "read $k has no room before the next read"
        }

        # Judge a read that the next one follows within the window just before the next rising clk
        set end [expr {min($rise + $window, $next)}]

        # Time the sense strobe's pulse from the rising clk
        set edges [crossings $times [dict get $waves xdut.strobe] $level $rise $next]
        if {[llength $edges] < 2} {
            error "the sense strobe gives no whole pulse in read $k"
        }
        lassign $edges open close
        lappend opens [expr {$open - $rise}]
        lappend closes [expr {$close - $rise}]
        set slowest_half {}
        for {set bit 0} {$bit < $bits} {incr bit} {
            set wave [dict get $waves "\"q\[$bit\]\""]
            set want [expr {($expected >> $bit) & 1}]
            set at_end [expr {[value_at $times $wave $end] > $level}]
            set before [expr {[value_at $times $wave [expr {$rise - $edge}]] > $level}]
            set moves [crossings $times $wave $level $end $next]
            if {$at_end != $want} {
                incr errors_window
            }
            if {[expr {[value_at $times $wave $next] > $level}] != $want} {
                incr errors_late
            }
            if {[llength $moves]} {
                incr errors_moved
            }

            # Time the bit that changes, to its last crossing in the window or its late arrival
            if {$before != $want} {
                set inside [crossings $times $wave $level $rise $end]
                if {$at_end == $want && [llength $inside]} {
                    lappend access [list [expr {[lindex $inside end] - $rise}] $word $bit]
                } elseif {$at_end != $want && [llength $moves]} {
                    lappend access [list [expr {[lindex $moves 0] - $rise}] $word $bit]
                }
            }

            # Measure the bitline of every bit that reads 1 at the window's end and while the
            # latch is open, and time the fall of every bitline that reads 0 to half the supply
            set column [expr {2 * $bit + ($word % 2)}]
            set line [dict get $waves "\"xdut.bl\[$column\]\""]
            if {$want} {
                lappend bitline [list [expr {100.0 * [value_at $times $line $end] / $supply}] $word $column]
                lappend open_lows [list [expr {100.0 * [lowest $times $line $open $close] / $supply}] $word $column]
            } else {
                set falls [crossings $times $line $level $rise $end fall]
                set half [expr {[llength $falls] ? [lindex $falls 0] - $rise : $end - $rise}]
                lappend halves [list $half $word $column]
                if {$slowest_half eq "" || $half > $slowest_half} {
                    set slowest_half $half
                }
            }
        }
        if {$slowest_half ne ""} {
            lappend ratios [list [expr {($open - $rise) / $slowest_half}] $word]
        }
    }
    if {![llength $access]} {
        error "no q bit changed in any read, so no access time can be taken"
    }
    if {![llength $bitline]} {
        error "no read has a bit of 1, so no bitline can be measured"
    }
    if {![llength $halves]} {
        error "no read has a bit of 0, so no bitline fall can be timed"
    }
    lassign [lindex [lsort -real -decreasing -index 0 $access] 0] slowest access_word access_bit
    lassign [lindex [lsort -real -decreasing -index 0 $halves] 0] slowest_half half_word half_column
    lassign [lindex [lsort -real -increasing -index 0 $ratios] 0] least_ratio ratio_word
    lassign [lindex [lsort -real -increasing -index 0 $bitline] 0] lowest bitline_word bitline_column
    lassign [lindex [lsort -real -increasing -index 0 $open_lows] 0] lowest_open open_word open_column
    return [dict create \
        errors [expr {$errors_window + $errors_late + $errors_moved}] \
        access_ns [expr {$slowest * 1e9}] bl_one_pct $lowest \
        errors_window $errors_window errors_late $errors_late errors_moved $errors_moved \
        access_word $access_word access_bit $access_bit \
        strobe_open_ns [expr {[tcl::mathfunc::min {*}$opens] * 1e9}] \
        strobe_close_ns [expr {[tcl::mathfunc::max {*}$closes] * 1e9}] \
        bl_one_word $bitline_word bl_one_column $bitline_column \
        bl_open_pct $lowest_open bl_open_word $open_word bl_open_column $open_column \
        bl_half_ns [expr {$slowest_half * 1e9}] bl_half_word $half_word bl_half_column $half_column \
        strobe_ratio $least_ratio strobe_ratio_word $ratio_word]
}

# Words as q holds them at the end of each word's first read window
proc read::words {folder} {
    set schedule [read_schedule [file join $folder schedule.txt]]
    set supply [entry $schedule supply_level]
    set window [entry $schedule window_time]
    set bits [expr {int([entry $schedule bit_count])}]
    set names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names "\"q\[$bit\]\""
    }
    set waves [read_waves [file join $folder read.dat] $names]
    set times [dict get $waves time]
    set words {}
    for {set k 0} {$k < int([entry $schedule read_count])} {incr k} {
        set word [expr {int([entry $schedule word_$k])}]
        if {[dict exists $words $word]} {
            continue
        }
        set end [expr {[entry $schedule rise_$k] + $window}]
        if {$k + 1 < int([entry $schedule read_count])} {
            set end [expr {min($end, [entry $schedule rise_[expr {$k + 1}]] - [entry $schedule edge_time])}]
        }
        set value 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {[value_at $times [dict get $waves "\"q\[$bit\]\""] $end] > $supply / 2.0} {
                set value [expr {$value | (1 << $bit)}]
            }
        }
        dict set words $word $value
    }
    return $words
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "read_post: give the content file and at most one run folder, not '$argv'"
        exit 1
    }
    set content [lindex $argv 0]
    set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
    if {[catch {read::figures $folder $content} figures]} {
        puts stderr "read_post: $figures"
        exit 1
    }
    foreach {name format} {
        errors %d access_ns %.3f bl_one_pct %.2f strobe_open_ns %.3f strobe_close_ns %.3f
        errors_window %d errors_late %d errors_moved %d
        access_word %d access_bit %d bl_one_word %d bl_one_column %d
        bl_open_pct %.2f bl_open_word %d bl_open_column %d
        bl_half_ns %.3f bl_half_word %d bl_half_column %d strobe_ratio %.3f strobe_ratio_word %d
    } {
        puts "$name = [format $format [dict get $figures $name]]"
    }
}
