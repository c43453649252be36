# The Liberty's clk-to-q delay against the read bench's access time
#
#   tclsh benches/lib_vs_read.tcl LIB READ_FOLDER [SLEW_NS LOAD_PF]
#
# The read bench drives clk with 100 ps edges (60 ps from 20 to 80%) into a
# 10 fF load on each q, and its access_ns is from the rising clk to the last
# q bit that changes, over the worst read. The Liberty's figure is the
# greatest clk-to-q delay over the bits and edges at that slew and load,
# interpolated in its tables as a timer does. The two must agree within 10%.
source [file join [file dirname [file normalize [info script]]] waves.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap

namespace eval lib_vs_read {
    namespace import ::waves::*
    variable tolerance 0.10
}

# Index lists and the delay tables of every q bit and edge of a Liberty file
proc lib_vs_read::tables {path} {
    lassign [alo::views::lib_delay_tables $path] index_1 index_2 tables
    return [list $index_1 $index_2 [concat {*}[dict values $tables]]]
}

# Linear interpolation, and extrapolation past the ends, in one index
proc lib_vs_read::segment {index value} {
    set last [expr {[llength $index] - 2}]
    set at 0
    while {$at < $last && $value > [lindex $index $at+1]} {
        incr at
    }
    set low [lindex $index $at]
    set high [lindex $index $at+1]
    return [list $at [expr {($value - $low) / double($high - $low)}]]
}

# Greatest delay of the tables at a slew and a load
proc lib_vs_read::greatest {tables slew load} {
    lassign $tables index_1 index_2 found
    lassign [segment $index_1 $slew] i fx
    lassign [segment $index_2 $load] j fy
    set greatest {}
    foreach table $found {
        set a [expr {[lindex $table $i $j] + ([lindex $table $i $j+1] - [lindex $table $i $j]) * $fy}]
        set b [expr {[lindex $table $i+1 $j] + ([lindex $table $i+1 $j+1] - [lindex $table $i+1 $j]) * $fy}]
        set value [expr {$a + ($b - $a) * $fx}]
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    return $greatest
}

# Compare, and return the lines to print; an error past the tolerance
proc lib_vs_read::compare {lib folder slew load} {
    variable tolerance
    set post [file join $folder post.log]
    set figures [read_schedule $post]
    set access [entry $figures access_ns]
    if {$access <= 0} {
        error "$post gives an access time of $access ns"
    }
    set delay [greatest [tables $lib] $slew $load]
    set deviation [expr {($delay - $access) / $access}]
    set lines [list [format "liberty clk-to-q at %g ns, %g pF: %.3f ns" $slew $load $delay] \
        [format "read bench access_ns: %.3f ns" $access] \
        [format "deviation: %+.1f%% (tolerance %.0f%%)" [expr {100 * $deviation}] [expr {100 * $tolerance}]]]
    if {abs($deviation) > $tolerance} {
        error "[join $lines \n]\nthe Liberty's delay is [format %.1f%% [expr {100 * abs($deviation)}]] from the read bench's access time"
    }
    return $lines
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] ni {2 4}} {
        puts stderr "lib_vs_read: give the Liberty file and the read run folder, and optionally the slew (ns) and load (pF)"
        exit 1
    }
    lassign [concat $argv 0.06 0.01] lib folder slew load
    if {[catch {lib_vs_read::compare $lib $folder $slew $load} lines]} {
        puts stderr "lib_vs_read: $lines"
        exit 1
    }
    puts [join $lines \n]
}
